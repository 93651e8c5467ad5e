* Passive charge-sharing summer with VDDH-tracking thresholds for the two comparators
.subckt summer y1p y1n y2p y2n xp xn fbp fbn cpp cpn cnp cnn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh vss

* Threshold tap at VDDH/12, 12 x 100 kohm, about 3 uA. It is left undecoupled on purpose:
* the two threshold plates switched onto it settle to about 0.5% in each phase, so they
* sample the unloaded divider value and no switched-capacitor droop enters Vth.
xr0 vtap vss vss sky130_fd_pr__res_high_po_0p35 l=100
xr1 vtap vr1 vss sky130_fd_pr__res_high_po_0p35 l=100
xr2 vr1 vr2 vss sky130_fd_pr__res_high_po_0p35 l=100
xr3 vr2 vr3 vss sky130_fd_pr__res_high_po_0p35 l=100
xr4 vr3 vr4 vss sky130_fd_pr__res_high_po_0p35 l=100
xr5 vr4 vr5 vss sky130_fd_pr__res_high_po_0p35 l=100
xr6 vr5 vr6 vss sky130_fd_pr__res_high_po_0p35 l=100
xr7 vr6 vr7 vss sky130_fd_pr__res_high_po_0p35 l=100
xr8 vr7 vr8 vss sky130_fd_pr__res_high_po_0p35 l=100
xr9 vr8 vr9 vss sky130_fd_pr__res_high_po_0p35 l=100
xr10 vr9 vr10 vss sky130_fd_pr__res_high_po_0p35 l=100
xr11 vr10 vddh vss sky130_fd_pr__res_high_po_0p35 l=100

* Left plates: vcm_in in p1, signal in p2. Each plate node is shared by the two
* comparator inputs that see the same signal.
xma1 la1p p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ passes 0.6 to 1.2 V at VDDH 2.7
xmb1 la1p p2dh y1p vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma2 la1n p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 la1n p2dh y1n vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma3 la2p p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb3 la2p p2dh y2p vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma4 la2n p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb4 la2n p2dh y2n vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xma5 lxp p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ smaller plates
xmb5 lxp p2dh xp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma6 lxn p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb6 lxn p2dh xn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Divider taps, the direct path. The tap filter carries part of each feedback step into the
* next period, which acts as excess loop delay. Taking the taps straight into the summer
* with the opposite sign takes that delayed part back out of the next decision.
xma9 lfp p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ taps 0 to 1.3 V
xmb9 lfp p2dh fbp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma10 lfn p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb10 lfn p2dh fbn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold plates: tha takes the tap in p1, thb in p2
xma7 tha p1dh vtap vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb7 tha p2dh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xma8 thb p1dh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb8 thb p2dh vtap vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* comparator P inputs: cpp - cpn follows S - Vth
* Unit 0.5 pF, Ca1 0.55, Ca2 0.66, Cx 0.25, all at l = 15.66. The threshold plates are Cx
* made 2% wider to make up for what the tap and the plate switches lose. Ctap is 53 fF, 0.3
* of a feedback step taken off per step at the taps, and lets a2 rise to 0.165. A larger a2
* shapes harder in band but makes the zero-input loop leave the zero state more often.
xc1 la1p cpp sky130_fd_pr__cap_mim_m3_1 w=8.55 l=15.66
xc2 la2p cpp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=15.66
xc3 lxp cpp sky130_fd_pr__cap_mim_m3_1 w=3.8 l=15.66
xc4 tha cpp sky130_fd_pr__cap_mim_m3_1 w=3.88 l=15.66
xc5 la1n cpn sky130_fd_pr__cap_mim_m3_1 w=8.55 l=15.66
xc6 la2n cpn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=15.66
xc7 lxn cpn sky130_fd_pr__cap_mim_m3_1 w=3.8 l=15.66
xc8 thb cpn sky130_fd_pr__cap_mim_m3_1 w=3.88 l=15.66
xc17 lfn cpp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc18 lfp cpn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* comparator N inputs: cnp - cnn follows -(S + Vth)
xc9 la1n cnp sky130_fd_pr__cap_mim_m3_1 w=8.55 l=15.66
xc10 la2n cnp sky130_fd_pr__cap_mim_m3_1 w=10.27 l=15.66
xc11 lxn cnp sky130_fd_pr__cap_mim_m3_1 w=3.8 l=15.66
xc12 tha cnp sky130_fd_pr__cap_mim_m3_1 w=3.88 l=15.66
xc13 la1p cnn sky130_fd_pr__cap_mim_m3_1 w=8.55 l=15.66
xc14 la2p cnn sky130_fd_pr__cap_mim_m3_1 w=10.27 l=15.66
xc15 lxp cnn sky130_fd_pr__cap_mim_m3_1 w=3.8 l=15.66
xc16 thb cnn sky130_fd_pr__cap_mim_m3_1 w=3.88 l=15.66
xc19 lfp cnp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xc20 lfn cnn sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* right plates reset to vcm_ota in p1
xmr1 cpp p1 vcm_ota vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ opens before the left plates
xmr2 cpn p1 vcm_ota vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr3 cnp p1 vcm_ota vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmr4 cnn p1 vcm_ota vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input loads to ground, 1.5 U each. Once p2dh falls, the plates and the comparator
* inputs float together with almost nothing to ground, and the p2dh switch charge and the
* comparator kickback would move their common mode by about 0.25 V. The loads also scale
* S and Vth alike and keep each comparator input within about 0.35 V of vcm_ota with y1 and
* y2 at 1.5 V and x at 1.2 V differential.
xcg1 cpp vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcg2 cpn vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcg3 cnp vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2
xcg4 cnn vss sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* estimated wire loads on the comparator inputs
cw1 cpp vss 10f
cw2 cpn vss 10f
cw3 cnp vss 10f
cw4 cnn vss 10f

.ends summer
