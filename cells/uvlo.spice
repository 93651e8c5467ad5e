* VDD undervoltage lockout on VDDH: lockout high while VDD is below its trip level
.subckt uvlo vdd vddh vss lockout

* sense: VDD on a thick nfet gate against a resistor from VDDH
* The nfet is the same device as the gate driver's shifter pull-downs, so the trip follows their
* threshold over the corners, and at 0.4 V or so of overdrive it moves little with temperature.
* The resistor sees only the detector pfet's gate voltage at the trip, not VDDH, so the trip
* current, about 1 uA, and the trip level hardly move with VDDH.
* 5 x 0.35/200 res_high_po: about 1 Mohm
xload_r1 vddh load_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xload_r2 load_1 load_2 vss sky130_fd_pr__res_high_po_0p35 l=200
xload_r3 load_2 load_3 vss sky130_fd_pr__res_high_po_0p35 l=200
xload_r4 load_3 load_4 vss sky130_fd_pr__res_high_po_0p35 l=200
xload_r5 load_4 sense vss sky130_fd_pr__res_high_po_0p35 l=200
* 0.42/6 puts the trip near 1.4 V
xsense sense vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector: on once sense is one pfet threshold below VDDH
xdet_p detect sense vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 4 x 0.35/400 res_high_po: about 1.6 Mohm, detect low while VDD is low, from VDDH = 0 up
xdet_r1 detect detect_1 vss sky130_fd_pr__res_high_po_0p35 l=400
xdet_r2 detect_1 detect_2 vss sky130_fd_pr__res_high_po_0p35 l=400
xdet_r3 detect_2 detect_3 vss sky130_fd_pr__res_high_po_0p35 l=400
xdet_r4 detect_3 vss vss sky130_fd_pr__res_high_po_0p35 l=400

* hysteresis
* While locked out a second resistor feeds sense, so the release needs more current from the
* sense nfet and sits higher than the trip.
* 8 x 0.35/400 res_high_po: about 3.2 Mohm, 30% more current at the trip
xhys_p hys_0 detect vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhys_r1 hys_0 hys_1 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r2 hys_1 hys_2 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r3 hys_2 hys_3 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r4 hys_3 hys_4 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r5 hys_4 hys_5 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r6 hys_5 hys_6 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r7 hys_6 hys_7 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r8 hys_7 hys_8 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r9 hys_8 hys_9 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r10 hys_9 hys_10 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r11 hys_10 hys_11 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r12 hys_11 sense vss sky130_fd_pr__res_high_po_0p35 l=400

* output on VDDH
* 1/0.5 and 2/0.5 drive the two gate drivers' lockout inputs within a few ns
xout_n lockout detect vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p lockout detect vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends uvlo
