* Clock-loss detector, one for the chip: run falls when the clock stops at either level

.subckt clockwatch clk run vdd vss

* Each clock level discharges its own capacitor and the other level lets it charge through
* 0.4 Mohm. A clock stopped at either level lets one capacitor reach the NOR threshold, 0.5 to
* 1 us from the last edge over the corners, and run falls. A running clock at 2.56 MHz charges
* each one for 195 ns only.
xwatch_in1n clk_b clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xwatch_in1p clk_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xwatch_in2n clk_t clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xwatch_in2p clk_t clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xwatch_rl1 vdd wait_low_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xwatch_rl2 wait_low_1 wait_low vss sky130_fd_pr__res_high_po_0p35 l=200
xwatch_cl wait_low vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xwatch_nl wait_low clk_t vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xwatch_rh1 vdd wait_high_1 vss sky130_fd_pr__res_high_po_0p35 l=200
xwatch_rh2 wait_high_1 wait_high vss sky130_fd_pr__res_high_po_0p35 l=200
xwatch_ch wait_high vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xwatch_nh wait_high clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* NOR of the two ramps, then a buffer
xwatch_na run_n wait_low vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xwatch_nb run_n wait_high vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xwatch_pa run_n wait_low watch_p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xwatch_pb watch_p wait_high vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xwatch_bn run_b run_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xwatch_bp run_b run_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xwatch_on run run_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xwatch_op run run_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends clockwatch
