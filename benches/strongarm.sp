StrongARM comparator: decision time, sign at +-1 mV, kickback
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/strongarm.spice
.param vdd=1.8
.param vddh=3.3
.param tper=390.6n

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* strobe through a kit inverter pair
vclk clkraw 0 pulse(0 {vdd} 20n 1n 1n 194.3n {tper})
rclk clkraw clksrc 1k
xcb1n clkmid clksrc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcb1p clkmid clksrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2n clk clkmid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcb2p clk clkmid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Inputs: each node carries 0.7 pF of MIM as the summer does, fed through 50 kohm so that it
* floats during the decision and settles (tau 35 ns) within the precharge.
* Sequence of differential inputs: -10 mV (sets q low), +1 mV, -1 mV, +1 mV.
vinp srcp 0 pwl(0 0.295 230n 0.295 231n 0.3005 620n 0.3005 621n 0.2995 1010n 0.2995 1011n 0.3005)
vinn srcn 0 pwl(0 0.305 230n 0.305 231n 0.2995 620n 0.2995 621n 0.3005 1010n 0.3005 1011n 0.2995)
rinp srcp inp 50k
rinn srcn inn 50k
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcinn inn vss sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5

xdut inp inn clk q qb vdd vss strongarm

* next stage: gate driver input inverters
xlq1n ql q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlq1p ql q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlq2n qbl qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlq2p qbl qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* estimated wire load
cwq q vss 10f
cwqb qb vss 10f

.save v(clk) v(q) v(inp) v(inn) v(vdd)
.tran 5p 1400n 0 20p

.control
run
meas tran vdv find v(vdd) at=1n
let th = vdv/2
meas tran ts1 when v(clk)=$&th rise=2
meas tran tq1 when v(q)=$&th rise=1 td=300n
meas tran ts2 when v(clk)=$&th rise=3
meas tran tq2 when v(q)=$&th fall=1 td=700n
meas tran ts3 when v(clk)=$&th rise=4
meas tran tq3 when v(q)=$&th rise=1 td=1100n
meas tran qv0 find v(q) at=400n
meas tran qv1 find v(q) at=790n
meas tran qv2 find v(q) at=1180n
let decide = 1e9*max(max(tq1-ts1, tq2-ts2), tq3-ts3)
let qpos = 0
let qneg = 0
if qv1 > th
  let qpos = 1
end
if qv2 > th
  let qneg = 1
end
if qv0 > th
  let qpos = 0
end
* kickback in the +1 mV decision, against the value just before the strobe
let tk0 = ts1 - 1n
let tk1 = ts1 + 30n
meas tran vp0 find v(inp) at=$&tk0
meas tran vn0 find v(inn) at=$&tk0
meas tran vpmax max v(inp) from=$&tk0 to=$&tk1
meas tran vpmin min v(inp) from=$&tk0 to=$&tk1
let vd = v(inp)-v(inn)
meas tran dmax max vd from=$&tk0 to=$&tk1
meas tran dmin min vd from=$&tk0 to=$&tk1
let kick = 1e3*max(abs(vpmax-vp0), abs(vpmin-vp0))
let kickd = 1e3*max(abs(dmax-(vp0-vn0)), abs(dmin-(vp0-vn0)))
echo "decide_ns = $&decide"
echo "q_pos = $&qpos"
echo "q_neg = $&qneg"
echo "kick_mv = $&kick"
echo "kick_diff_mv = $&kickd"
.endc
.end
