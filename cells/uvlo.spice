* VDD undervoltage lockout on VDDH: lockout high while VDD is below its trip level
.subckt uvlo vdd vddh vss lockout

* sense: VDD on a thick nfet gate against a resistor from VDDH
* The nfet is the same device as the gate driver's shifter pull-downs, so the trip follows their
* threshold over the corners. It sits near one threshold plus 0.4 V, where those pull-downs still
* flip with margin.
* 5 x 0.35/200 res_high_po: about 1 Mohm, 2 to 5 uA from VDDH while VDD is up
xload_r1 vddh load_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xload_r2 load_1 load_2 vss sky130_fd_pr__res_high_po_0p35 l=200
xload_r3 load_2 load_3 vss sky130_fd_pr__res_high_po_0p35 l=200
xload_r4 load_3 load_4 vss sky130_fd_pr__res_high_po_0p35 l=200
xload_r5 load_4 sense vss sky130_fd_pr__res_high_po_0p35 l=200
* 0.8/4 sets the trip between 1.2 and 1.4 V over the corners and VDDH
xsense sense vdd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.8 l=4
+ ad=0.232 as=0.232 pd=2.18 ps=2.18

* hysteresis
* While locked out a second resistor feeds sense, so the release needs more current from the
* sense nfet and sits higher than the trip.
* 8 x 0.35/400 res_high_po: about 3.2 Mohm, 30% more current near the switching point
xhys_p hys_0 sense_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhys_r1 hys_0 hys_1 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r2 hys_1 hys_2 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r3 hys_2 hys_3 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r4 hys_3 hys_4 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r5 hys_4 hys_5 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r6 hys_5 hys_6 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r7 hys_6 hys_7 vss sky130_fd_pr__res_high_po_0p35 l=400
xhys_r8 hys_7 sense vss sky130_fd_pr__res_high_po_0p35 l=400

* output buffer on VDDH
* Long first stage: sense moves slowly, and 0.42/4 devices keep the crowbar current in the
* microamps while it passes the threshold.
xinv1_n sense_b sense vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinv1_p sense_b sense vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 1/0.5 and 2/0.5 drive the two gate drivers' hold inputs within a few ns
xinv2_n lockout sense_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv2_p lockout sense_b vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends uvlo
