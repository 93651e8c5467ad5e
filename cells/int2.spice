* int2: second integrator network (Cs2, Cint2 and their switches)
.subckt int2 inp inn vgp vgn outp outn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh vss

* y1 sampling
xmsp ls_p p1dh inp vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsn ls_n p1dh inn vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cs2 left plates back to vcm_in in p2
* This is the only DC common-mode path of the OTA2 summing nodes. Each period Cs2 moves
* Cs2 (vcm_in - y1 cm) onto them, so they settle at vcm_ota when y1 sits at vcm_in.
xmscp ls_p p2dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmscn ls_n p2dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cs2, one unit a side
xccsp ls_p rs_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccsn ls_n rs_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* right plates, crossed so that y2 follows y1 with the same sign
xmrs1 rs_p p1 vcm_ota vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrs2 rs_n p1 vcm_ota vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrs3 rs_p p2 vgn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrs4 rs_n p2 vgp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cint2, 4 units a side
xcintp1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp3 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp4 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn3 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn4 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends int2
