* Power-on reset of the trim logic: RC delay from VDD into a Schmitt trigger, por_b low until the cap is past its threshold
.subckt por vdd vss por_b lockout

* Delay resistor, 15 x 130 um of res_high_po_0p35, about 2.2 Mohm at tt. With the 3.6 pF below
* it gives about 8 us, so a 5 us ramp is over before the cap reaches the trigger's threshold.
xr1 vdd r1 vss sky130_fd_pr__res_high_po_0p35 l=130
xr2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=130
xr3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=130
xr4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=130
xr5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=130
xr6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=130
xr7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=130
xr8 r7 r8 vss sky130_fd_pr__res_high_po_0p35 l=130
xr9 r8 r9 vss sky130_fd_pr__res_high_po_0p35 l=130
xr10 r9 r10 vss sky130_fd_pr__res_high_po_0p35 l=130
xr11 r10 r11 vss sky130_fd_pr__res_high_po_0p35 l=130
xr12 r11 r12 vss sky130_fd_pr__res_high_po_0p35 l=130
xr13 r12 r13 vss sky130_fd_pr__res_high_po_0p35 l=130
xr14 r13 r14 vss sky130_fd_pr__res_high_po_0p35 l=130
xr15 r14 hold vss sky130_fd_pr__res_high_po_0p35 l=130

* delay capacitor, 2 x 30 x 30 um MIM
xc1 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 hold vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* Empties the cap into VDD when VDD falls, so a quick supply dip still gives a full reset.
* The well stays on VDD: on the cap node it forward-biased the source junction during the ramp.
xmdis hold vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Empties the cap while the undervoltage lockout holds the bridge, so the trim logic starts again
* from reset when VDD returns. 0.42/4 still empties it within a few microseconds at VDDH 2.7 V, and
* stays nearly off at the 1 V or so that lockout reaches while VDDH ramps up under a present VDD.
xmlock hold lockout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Schmitt trigger, long channels for little crowbar current on the slow input
xmn1 sn hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn2 trig hold sn vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnf vdd trig sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmp1 sp hold vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 trig hold sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak, so the trigger leaves power-up in the trig-high state
xmpf vss trig sp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Ties trig to VDD while the supply is too low for the trigger to decide (ss_hot held por_b at
* 45% of VDD near 0.75 V without it).
xct trig vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output inverter: por_b low while trig is high
xmon por_b trig vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmop por_b trig vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends por
