* ----------------------------------------------------------------------------
* matched_resistor.spice    the kit's resistor of the tuning source
* ----------------------------------------------------------------------------

xrbench  ptat     pm     0  sky130_fd_pr__res_xhigh_po  w={rf_w}  l={rf_l}   ; same size as Rf, so the tuning voltage tracks it
