* ----------------------------------------------------------------------------
* noise_twins.spice    thermal noise of the poly resistors, for .noise only
* ----------------------------------------------------------------------------

* The kit's res_xhigh_po body is a behavioural resistor, and it is silent
* in ngspice's .noise: a bench run here showed only its two end heads making
* noise. Each resistor of the filter therefore gets a twin across the same
* two nets: a plain resistor of the body's value, which makes the thermal
* noise, and a noiseless transconductance of minus its conductance, which
* takes its current back out, so that the operating point and the transfer
* functions are unchanged. The body value follows the kit's own equation,
* so it moves with the resistor corner. Voltage coefficients are left out.

.func rxhp(w, l) {sw_sky130_fd_pr__res_xhigh_po_rs*(l-0.0592)/(w-0.056+2*sw_polycd-0.0672*max(0.69-w,0))}

* bias tree
rtw02  vdd            xdut.xbias.pla  {rxhp(0.35,270)}
gtw02  vdd            xdut.xbias.pla  vdd            xdut.xbias.pla  {-1/rxhp(0.35,270)}
rtw03  vdd            xdut.xbias.pda  {rxhp(0.35,270)/2}
gtw03  vdd            xdut.xbias.pda  vdd            xdut.xbias.pda  {-2/rxhp(0.35,270)}

* input mirror, two resistors in parallel
rtw04  vdd            xdut.xinput.ba  {rxhp(0.35,270)/2}
gtw04  vdd            xdut.xinput.ba  vdd            xdut.xinput.ba  {-2/rxhp(0.35,270)}

* output mirror, one resistor a unit
rtw05  vdd  xdut.xoutput.xd1.a  {rxhp(0.35,270)}
gtw05  vdd  xdut.xoutput.xd1.a  vdd  xdut.xoutput.xd1.a  {-1/rxhp(0.35,270)}
rtw06  vdd  xdut.xoutput.xd2.a  {rxhp(0.35,270)}
gtw06  vdd  xdut.xoutput.xd2.a  vdd  xdut.xoutput.xd2.a  {-1/rxhp(0.35,270)}
rtw07  vdd  xdut.xoutput.xo1.a  {rxhp(0.35,270)}
gtw07  vdd  xdut.xoutput.xo1.a  vdd  xdut.xoutput.xo1.a  {-1/rxhp(0.35,270)}
rtw08  vdd  xdut.xoutput.xo2.a  {rxhp(0.35,270)}
gtw08  vdd  xdut.xoutput.xo2.a  vdd  xdut.xoutput.xo2.a  {-1/rxhp(0.35,270)}
rtw09  vdd  xdut.xoutput.xa1.a  {rxhp(0.35,270)}
gtw09  vdd  xdut.xoutput.xa1.a  vdd  xdut.xoutput.xa1.a  {-1/rxhp(0.35,270)}
rtw10  vdd  xdut.xoutput.xa2.a  {rxhp(0.35,270)}
gtw10  vdd  xdut.xoutput.xa2.a  vdd  xdut.xoutput.xa2.a  {-1/rxhp(0.35,270)}
rtw11  vdd  xdut.xoutput.xb1.a  {rxhp(0.35,270)}
gtw11  vdd  xdut.xoutput.xb1.a  vdd  xdut.xoutput.xb1.a  {-1/rxhp(0.35,270)}

* The core is drawn, so its nets are named as in its flat extracted netlist
* (xinta_ecap for xinta.ecap). A twin on a name that the netlist lacks would
* hang on a floating node of its own, and its noise would be lost.

* integrator degeneration, A and B, of the same length as in the integrator
.param rdeg = {rxhp(0.35,1068)}
rtw12  xdut.xcore.xinta_ecap  xdut.xcore.xinta_eref  {rdeg}
gtw12  xdut.xcore.xinta_ecap  xdut.xcore.xinta_eref  xdut.xcore.xinta_ecap  xdut.xcore.xinta_eref  {-1/rdeg}
rtw13  xdut.xcore.xintb_ecap  xdut.xcore.xintb_eref  {rdeg}
gtw13  xdut.xcore.xintb_ecap  xdut.xcore.xintb_eref  xdut.xcore.xintb_ecap  xdut.xcore.xintb_eref  {-1/rdeg}

* tuning block: T level and Rf. The resistor heads (about 110 Ohm each)
* and the bench's own tuning resistor are left out.
rtw14  xdut.xcore.xtune_tr  0             {rxhp(0.35,447)}
gtw14  xdut.xcore.xtune_tr  0             xdut.xcore.xtune_tr  0             {-1/rxhp(0.35,447)}
rtw15  xdut.xcore.va        itune         {rxhp(0.35,182)}
gtw15  xdut.xcore.va        itune         xdut.xcore.va        itune         {-1/rxhp(0.35,182)}
