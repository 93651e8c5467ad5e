* One leg of the H-bridge: an array of identical power devices between VDDH and vss

.subckt bridge_leg hs_gate ls_gate out vddh vss units=15

* Each device is one array of units copies made with m. The copies share one mismatch draw, which
* is fine here: the units are identical power devices in parallel and their mismatch bears on no
* row. ngspice multiplies by m alone, and the kit's mult only scales the mismatch draw to the
* array's area, so both are given.
* Fingers of 25 um keep both the total and the finger width in the kit's widest bin
* (20 um to 1010 um); narrower fingers leave the bin and the model extrapolates badly.

* W 750/0.5, nf 30 a unit: 9.0 ohm at tt, 11.25 mm and 0.60 ohm for a leg of 15
xp out hs_gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=750 l=0.5 nf=30 mult={units} m={units}
+ ad=108.75 as=116 pd=758.7 ps=809.3

* W 400/0.5, nf 16 a unit: 5.5 ohm at tt, 6.0 mm and 0.37 ohm for a leg of 15
xn out ls_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=400 l=0.5 nf=16 mult={units} m={units}
+ ad=58 as=65.25 pd=404.6 ps=455.2

.ends bridge_leg
