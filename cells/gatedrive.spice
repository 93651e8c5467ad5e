* Level-shifting gate driver with break-before-make and VDD-absent hold

.subckt gatedrive in other run hs_gate ls_gate out vdd vddh vss lockout
+ sense_length=2 turn_off_scale=1 clamp_scale=1

* The defaults suit the 15-unit leg of the 8 ohm part. run comes from the chip's one clockwatch.

* out is kept as a port for a later node sense and is not used inside

* input gate on VDD: in AND NOT other AND run
* A pair of quantizer outputs both high, or a lost clock, gives this leg's low state.
xother_n other_b other vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xother_p other_b other vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_na in_b in in_x vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_nb in_x other_b in_y vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_nc in_y run vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_pa in_b in vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_pb in_b other_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_pc in_b run vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
xin_tn in_t in_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_tp in_t in_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* level shifter to VDDH
* pull-downs 8 times the pfets, so the shifter flips with VDD at 1.62 V and -40 C
xls_n1 shift_b in_t vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xls_n2 shift in_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
xls_p1 shift_b shift vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xls_p2 shift shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* undervoltage lockout hold
* lockout comes from the uvlo cell. The shifter still works at these VDD levels, so besides
* holding shift low we lift shift_b against its pull-down, which VDD may still drive high.
* 8/0.5 as xls_hold
xuv_hold shift lockout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xuv_inv_n lockout_b lockout vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xuv_inv_p lockout_b lockout vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16/0.5 beats the 16/0.5 shifter pull-down with its gate at the lockout's release level
xuv_lift shift_b lockout_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5
+ ad=4.64 as=4.64 pd=32.58 ps=32.58

* VDD-absent hold
* detect follows VDDH through the resistor until VDD is above about one nfet threshold.
* We pull up with a resistor because it acts from zero volts. A pfet pull-up starts only near
* VDDH = 1 V, and a shifter left in the wrong state can drive its leg high before that.
* 4 x 0.35/200 res_high_po: about 0.8 Mohm, 4 uA from VDDH while VDD is present
xdet_r1 vddh detect_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xdet_r2 detect_1 detect_2 vss sky130_fd_pr__res_high_po_0p35 l=200
xdet_r3 detect_2 detect_3 vss sky130_fd_pr__res_high_po_0p35 l=200
xdet_r4 detect_3 detect vss sky130_fd_pr__res_high_po_0p35 l=200
* The detector sees VDD through 2 Mohm and 1.5 pF (3 us), so the hold lets go only once VDD has
* been up for a few microseconds. Released at the threshold itself, the loop could fire a pulse
* into the load while VDD was still on its way to 90%.
xdly_r1 vdd vdd_1 vss sky130_fd_pr__res_high_po_0p35 l=400
xdly_r2 vdd_1 vdd_2 vss sky130_fd_pr__res_high_po_0p35 l=400
xdly_r3 vdd_2 vdd_3 vss sky130_fd_pr__res_high_po_0p35 l=400
xdly_r4 vdd_3 vdd_4 vss sky130_fd_pr__res_high_po_0p35 l=400
xdly_r5 vdd_4 vdd_late vss sky130_fd_pr__res_high_po_0p35 l=400
xdly_c vdd_late vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* 4/1 sinks the resistor current with VDD just above threshold, also at ss_cold
xdet_n detect vdd_late detect_s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* VDD itself in series, so the hold asserts as soon as VDD falls and does not wait for vdd_late
xdet_now detect_s vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* 8/0.5 holds shift low against a 2 um shifter pfet
xls_hold shift detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* partner sense
* ls_off rises only once ls_gate is below about one nfet threshold (strong n, weak p)
xsense_ln ls_off ls_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* 1 um pull-up of sense_length (2 um, 6 um for the 30-unit leg): ls_off rises slowly, about 1 ns
* of the dead time at ff_cold
xsense_lp ls_off ls_gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l={sense_length}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* hs_on falls only once hs_gate is within about one pfet threshold of VDDH (strong p, weak n)
xsense_hn hs_on hs_gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l={sense_length}
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_hp hs_on hs_gate vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xsense_on hs_off hs_on vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak pull-up, as on ls_off
xsense_op hs_off hs_on vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l={sense_length}
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* slow edges
* When one device switches a leg whose node sits on the other device's body diode, the node
* swings 4.5 V and couples through Cgd into the gate that must stay off. The final turn-on
* devices are weak, so the Miller plateau holds the node to about 5 V/ns at tt and the coupled
* glitch near 0.2 V of drive.
* Turn-off is slewed too. A device turning off against the load current sits on its plateau
* while that current moves the node, so the turn-off current sets the node's slew. A 200 or
* 600 um turn-off slewed it at 20 V/ns, pushed the partner's gate 0.7 V past its rail through
* Cgd and stalled the Gear integrator. The strong clamp joins only once the partner sense sees
* the gate below threshold, which is before the partner can turn on.

* high side: hs_gate falls when shift is high and ls_gate is off
* 6/4 NAND: light load on the shifter nodes
xhs_na hs_0 shift hs_x vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xhs_nb hs_x ls_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xhs_pa hs_0 shift vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xhs_pb hs_0 ls_off vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xhs_1n hs_1 hs_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xhs_1p hs_1 hs_0 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xhs_2n hs_2 hs_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xhs_2p hs_2 hs_1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=2
+ ad=6.96 as=13.92 pd=48.58 ps=97.16
xhs_3n hs_3 hs_2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=4
+ ad=11.6 as=17.4 pd=81.16 ps=121.74
xhs_3p hs_3 hs_2 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=160 l=0.5 nf=8
+ ad=23.2 as=29 pd=162.32 ps=202.9
* 60/0.5 turns the leg's pfets on slowly
xhs_4n hs_gate hs_3 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=60 l=0.5 nf=2
+ ad=8.7 as=17.4 pd=60.58 ps=121.16
* weak turn-off: its current into the pfets' Cgd (2.4 pF a leg) sets the node's slew
* Turn-off widths scale with turn_off_scale, 2 for the 30-unit leg.
xhs_4p hs_gate hs_3 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w={60*turn_off_scale} l=0.5 nf={2*turn_off_scale}
+ ad={8.7*turn_off_scale} as={17.4*turn_off_scale} pd={60.58*turn_off_scale} ps={121.16*turn_off_scale}
* replica turn-off: a diode-connected pfet of 1/37 of the leg's pfets, switched in with the weak
* one. It pulls hard while the gate is far from its plateau and mirrors a share of the leg's
* current on it, so the fall to the plateau costs little delay and the node still slews at 3 to
* 7 V/ns over the corners against 250 to 350 mA.
xhs_mirror hs_gate hs_gate hs_m vddh sky130_fd_pr__pfet_g5v0d10v5 w={300*turn_off_scale} l=0.5 nf={12*turn_off_scale}
+ ad={43.5*turn_off_scale} as={50.75*turn_off_scale} pd={303.48*turn_off_scale} ps={354.06*turn_off_scale}
xhs_switch hs_m hs_3 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w={200*turn_off_scale} l=0.5 nf={8*turn_off_scale}
+ ad={29*turn_off_scale} as={36.25*turn_off_scale} pd={202.32*turn_off_scale} ps={252.9*turn_off_scale}

* high-side clamp: on while hs_0 asks for off and hs_off sees the gate near VDDH
* It lets go in step with the turn-on path, stage for stage. The 1 um inputs keep the sense node
* light, because its slow rise is part of the dead time.
xhc_na hc_0 hs_0 hc_x vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xhc_nb hc_x hs_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xhc_pa hc_0 hs_0 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xhc_pb hc_0 hs_off vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xhc_1n hc_1 hc_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xhc_1p hc_1 hc_0 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
* The high-side clamp and its last stage scale with clamp_scale, 1.5 for the 30-unit leg, whose
* gate load is twice the 15-unit leg's.
xhc_2n hs_clamp hc_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={80*clamp_scale} l=0.5 nf={4*clamp_scale}
+ ad={11.6*clamp_scale} as={17.4*clamp_scale} pd={81.16*clamp_scale} ps={121.74*clamp_scale}
xhc_2p hs_clamp hc_1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w={160*clamp_scale} l=0.5 nf={8*clamp_scale}
+ ad={23.2*clamp_scale} as={29*clamp_scale} pd={162.32*clamp_scale} ps={202.9*clamp_scale}
* 1000/0.5 holds about 13 pF of gate against Cgd when the partner pulls the node down, and
* keeps the gate within 0.2 V of VDDH while the node slews up past VDDH (600 um left 0.28 V)
xhs_5p hs_gate hs_clamp vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w={1000*clamp_scale} l=0.5 nf={40*clamp_scale}
+ ad={145*clamp_scale} as={152.25*clamp_scale} pd={1011.6*clamp_scale} ps={1062.18*clamp_scale}

* low side: ls_gate rises when shift_b is high and hs_gate is off
xls_na ls_0 shift_b ls_x vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xls_nb ls_x hs_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xls_pa ls_0 shift_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xls_pb ls_0 hs_off vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xls_1n ls_1 ls_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xls_1p ls_1 ls_0 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=12 l=0.5
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
xls_2n ls_2 ls_1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=30 l=0.5
+ ad=8.7 as=8.7 pd=60.58 ps=60.58
xls_2p ls_2 ls_1 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=3
+ ad=11.6 as=11.6 pd=81.16 ps=81.16
* weak turn-off: its current into the nfets' Cgd (1.7 pF a leg) sets the node's slew
xls_3n ls_gate ls_2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={24*turn_off_scale} l=0.5
+ ad={6.96*turn_off_scale} as={6.96*turn_off_scale} pd={48.58*turn_off_scale} ps={48.58*turn_off_scale}
* replica turn-off: a diode-connected nfet of 1/40 of the leg's nfets, as on the high side
xls_mirror ls_gate ls_gate ls_m vss sky130_fd_pr__nfet_g5v0d10v5 w={150*turn_off_scale} l=0.5 nf={6*turn_off_scale}
+ ad={21.75*turn_off_scale} as={29*turn_off_scale} pd={151.74*turn_off_scale} ps={202.32*turn_off_scale}
xls_switch ls_m ls_2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w={100*turn_off_scale} l=0.5 nf={4*turn_off_scale}
+ ad={14.5*turn_off_scale} as={21.75*turn_off_scale} pd={101.16*turn_off_scale} ps={151.74*turn_off_scale}
* 60/0.5 turns them on slowly
xls_3p ls_gate ls_2 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 nf=2
+ ad=8.7 as=17.4 pd=60.58 ps=121.16

* low-side clamp: on while ls_0 asks for off and ls_off sees the gate below threshold
xlc_na lc_0 ls_0 lc_x vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc_nb lc_x ls_off vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc_pa lc_0 ls_0 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc_pb lc_0 ls_off vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xlc_1n ls_clamp lc_0 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=24 l=0.5
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xlc_1p ls_clamp lc_0 vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 nf=2
+ ad=6.96 as=13.92 pd=48.58 ps=97.16
* 200/0.5 holds about 8.5 pF of gate against Cgd when the partner pulls the node up. It does not
* scale with the leg: with 1.5 times this clamp and its driver, a gate that should stay off rose
* 1.17 V with both legs switching at once in the 30-unit part (gatedrive bench at tt).
xls_4n ls_gate ls_clamp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=8
+ ad=29 as=36.25 pd=202.32 ps=252.9

.ends gatedrive
