* ----------------------------------------------------------------------------
* capacitors.spice    integrating capacitors CA and CB, MIM unit arrays
* ----------------------------------------------------------------------------

.subckt capacitors ca cb vss

* CA, 44 units of 30 um by 30 um
xca00  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30   ; generator's largest unit, 1.82 pF
xca01  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca02  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca03  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca04  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca05  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca06  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca07  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca08  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca09  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca10  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca11  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca12  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca13  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca14  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca15  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca16  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca17  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca18  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca19  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca20  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca21  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca22  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca23  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca24  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca25  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca26  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca27  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca28  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca29  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca30  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca31  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca32  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca33  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca34  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca35  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca36  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca37  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca38  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca39  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca40  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca41  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca42  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xca43  ca  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

* CB, 44 units of 30 um by 30 um
xcb00  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30   ; generator's largest unit, 1.82 pF
xcb01  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb02  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb03  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb04  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb05  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb06  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb07  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb08  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb09  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb10  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb11  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb12  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb13  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb14  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb15  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb16  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb17  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb18  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb19  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb20  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb21  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb22  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb23  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb24  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb25  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb26  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb27  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb28  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb29  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb30  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb31  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb32  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb33  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb34  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb35  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb36  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb37  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb38  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb39  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb40  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb41  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb42  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30
xcb43  cb  vss  sky130_fd_pr__cap_mim_m3_1  w=30  l=30

.ends capacitors
