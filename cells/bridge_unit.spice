* H-bridge slice, one of the repeated units of a leg

.subckt bridge_unit hs_gate ls_gate out vddh vss

* Fingers of 25 um keep both the total and the finger width in the kit's widest bin
* (20 um to 1010 um); narrower fingers leave the bin and the model extrapolates badly.

* W 750/0.5, nf 30: 9.0 ohm at tt, 11.25 mm and 0.60 ohm for a leg of 15
xp out hs_gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=750 l=0.5 nf=30
+ ad=108.75 as=116 pd=758.7 ps=809.3

* W 400/0.5, nf 16: 5.5 ohm at tt, 6.0 mm and 0.37 ohm for a leg of 15
xn out ls_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=16
+ ad=58 as=65.25 pd=404.6 ps=455.2

.ends bridge_unit
