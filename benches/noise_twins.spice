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
rtw02  vdd            xdut.xbias_pla  {rxhp(0.35,270)}
gtw02  vdd            xdut.xbias_pla  vdd            xdut.xbias_pla  {-1/rxhp(0.35,270)}
rtw03  vdd            xdut.xbias_pda  {rxhp(0.35,270)/2}
gtw03  vdd            xdut.xbias_pda  vdd            xdut.xbias_pda  {-2/rxhp(0.35,270)}

* input mirror, two resistors in parallel
rtw04  vdd            xdut.xinput_ba  {rxhp(0.35,270)/2}
gtw04  vdd            xdut.xinput_ba  vdd            xdut.xinput_ba  {-2/rxhp(0.35,270)}

* output mirror, one resistor a unit
rtw05  vdd  xdut.xoutput_xd1_a  {rxhp(0.35,270)}
gtw05  vdd  xdut.xoutput_xd1_a  vdd  xdut.xoutput_xd1_a  {-1/rxhp(0.35,270)}
rtw06  vdd  xdut.xoutput_xd2_a  {rxhp(0.35,270)}
gtw06  vdd  xdut.xoutput_xd2_a  vdd  xdut.xoutput_xd2_a  {-1/rxhp(0.35,270)}
rtw07  vdd  xdut.xoutput_xo1_a  {rxhp(0.35,270)}
gtw07  vdd  xdut.xoutput_xo1_a  vdd  xdut.xoutput_xo1_a  {-1/rxhp(0.35,270)}
rtw08  vdd  xdut.xoutput_xo2_a  {rxhp(0.35,270)}
gtw08  vdd  xdut.xoutput_xo2_a  vdd  xdut.xoutput_xo2_a  {-1/rxhp(0.35,270)}
rtw09  vdd  xdut.xoutput_xa1_a  {rxhp(0.35,270)}
gtw09  vdd  xdut.xoutput_xa1_a  vdd  xdut.xoutput_xa1_a  {-1/rxhp(0.35,270)}
rtw10  vdd  xdut.xoutput_xa2_a  {rxhp(0.35,270)}
gtw10  vdd  xdut.xoutput_xa2_a  vdd  xdut.xoutput_xa2_a  {-1/rxhp(0.35,270)}
rtw11  vdd  xdut.xoutput_xb1_a  {rxhp(0.35,270)}
gtw11  vdd  xdut.xoutput_xb1_a  vdd  xdut.xoutput_xb1_a  {-1/rxhp(0.35,270)}

* The whole filter is drawn, so its nets are named as in its flat extracted
* netlist (xcore_xinta_ecap for xcore.xinta.ecap). A twin on a name that the
* netlist lacks would hang on a floating node of its own, and its noise
* would be lost.

* integrator degeneration, A and B, of the same length as in the integrator
.param rdeg = {rxhp(0.35,1062)}
rtw12  xdut.xcore_xinta_ecap  xdut.xcore_xinta_eref  {rdeg}
gtw12  xdut.xcore_xinta_ecap  xdut.xcore_xinta_eref  xdut.xcore_xinta_ecap  xdut.xcore_xinta_eref  {-1/rdeg}
rtw13  xdut.xcore_xintb_ecap  xdut.xcore_xintb_eref  {rdeg}
gtw13  xdut.xcore_xintb_ecap  xdut.xcore_xintb_eref  xdut.xcore_xintb_ecap  xdut.xcore_xintb_eref  {-1/rdeg}

* tuning block: T level and Rf. The resistor heads (about 110 Ohm each)
* and the bench's own tuning resistor are left out.
rtw14  xdut.xcore_xtune_tr  0             {rxhp(0.35,447)}
gtw14  xdut.xcore_xtune_tr  0             xdut.xcore_xtune_tr  0             {-1/rxhp(0.35,447)}
rtw15  xdut.xcore_va        itune         {rxhp(0.35,182)}
gtw15  xdut.xcore_va        itune         xdut.xcore_va        itune         {-1/rxhp(0.35,182)}
