bordrive one bridge leg switched against the speaker current each way
.include ../cells/clockwatch.spice
.include ../cells/gatedrive.spice
.include ../cells/gatedrive_4ohm.spice
.include ../cells/bridge_leg.spice
.include ../cells/bridge_leg_4ohm.spice
.param vdd=1.8
.param vddh=3.3

* event times
* The VDD-absent hold lets go about 3 us after VDD, so current starts to build at 4 us.
* case up: speaker to a VDDH-level source, leg low, so current builds into the node. At turn_off
* the nfets turn off against it and the node rises onto the pfets' body diode; at turn_back the
* pfets turn off with that current still flowing in, and the nfets pull the node down.
* case down: speaker to vss, leg high, so current builds out of the node. At turn_off the pfets
* turn off against it and the node falls onto the nfets' body diode; at turn_back the nfets turn
* off and the pfets pull the node up.
* 4 us of build gives about 300 mA at tt, 240 mA at ss_hot and 340 mA at ff_cold.
.param build_start=4u build=4u hold=200n
.param turn_off={build_start+build} turn_back={turn_off+hold} stop={turn_back+hold}

* supplies from zero, one VDDH path a case
vsupply_l supply_l 0 pwl(0 0 0.5u {vdd})
rsupply_l supply_l vdd 0.1
vsupply_h supply_h 0 pwl(0 0 0.5u {vddh})
rsupply_up supply_h vddh_up 0.05
rsupply_down supply_h vddh_down 0.05

* running 2.56 MHz clock for the clock-loss hold
vclk clks 0 pulse(0 {vdd} 0.2u 1n 1n 194.3n 390.6n)
rclk clks clk 200
xwatch clk run vdd 0 clockwatch

* latch outputs through kit inverters, so the patterns are inverted
vpattern_up pattern_up 0 pwl(0 {vdd} {turn_off} {vdd} {turn_off+1n} 0 {turn_back} 0 {turn_back+1n} {vdd})
vpattern_down pattern_down 0 pwl(0 {vdd} {build_start} {vdd} {build_start+1n} 0 {turn_off} 0
+ {turn_off+1n} {vdd} {turn_back} {vdd} {turn_back+1n} 0)
xlatch_upn in_up pattern_up 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_upp in_up pattern_up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_downn in_down pattern_down 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_downp in_down pattern_down vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* one driver and leg a case, partner input low
xgate_up in_up 0 run hs_up ls_up out_up vdd vddh_up 0 0 part_gatedrive
xleg_up hs_up ls_up out_up vddh_up 0 part_leg
xgate_down in_down 0 run hs_down ls_down out_down vdd vddh_down 0 0 part_gatedrive
xleg_down hs_down ls_down out_down vddh_down 0 part_leg

* speakers
* The up case's far end steps to VDDH at build_start, while its leg is low and the current is 0.
vfar_up far_up 0 pwl(0 0 {build_start} 0 {build_start+10n} {vddh})
lspeaker_up out_up speaker_up 20u
rspeaker_up speaker_up far_up {speaker_ohm}
lspeaker_down out_down speaker_down 20u
rspeaker_down speaker_down 0 {speaker_ohm}

.options acct klu method=gear
.tran 1n {stop} 0 10n
.save v(vdd) v(vddh_up) v(vddh_down) v(in_up) v(out_up) v(hs_up) v(ls_up) v(in_down) v(out_down)
+ v(hs_down) v(ls_down) i(lspeaker_up) i(lspeaker_down)

.control
set wr_singlescale
set wr_vecnames
run
wrdata leg.txt v(vdd) v(vddh_up) v(vddh_down) v(in_up) v(out_up) v(hs_up) v(ls_up) i(lspeaker_up) v(in_down) v(out_down) v(hs_down) v(ls_down) i(lspeaker_down)
rusage totiter traniter tranpoints accept rejected trantime loadtime
.endc
.end
