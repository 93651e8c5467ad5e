StrongARM comparator: decision time, sign at +-1 mV, kickback, input common-mode range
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

* Common-mode range on a second instance with a 50 ns strobe: common modes -0.1, 0.1, 0.3,
* 0.5 and 0.7 V, each with +1 mV, -1 mV, +1 V and -1 V, so q toggles at every strobe. The
* inputs move 8 ns after each strobe edge and settle (tau 3.5 ns) well before the next one.
vclk2 clk2raw 0 pulse(0 {vdd} 30n 1n 1n 24n 50n)
rclk2 clk2raw clk2src 1k
xcc1n clk2mid clk2src vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc1p clk2mid clk2src vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc2n clk2 clk2mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc2p clk2 clk2mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vin2p src2p 0 pwl(0 0.295 38n 0.295 38.5n -0.0995 88n -0.0995 88.5n -0.1005
+ 138n -0.1005 138.5n 0.4 188n 0.4 188.5n -0.6 238n -0.6 238.5n 0.1005 288n 0.1005 288.5n 0.0995
+ 338n 0.0995 338.5n 0.6 388n 0.6 388.5n -0.4 438n -0.4 438.5n 0.3005 488n 0.3005 488.5n 0.2995
+ 538n 0.2995 538.5n 0.8 588n 0.8 588.5n -0.2 638n -0.2 638.5n 0.5005 688n 0.5005 688.5n 0.4995
+ 738n 0.4995 738.5n 1 788n 1 788.5n 0 838n 0 838.5n 0.7005 888n 0.7005 888.5n 0.6995
+ 938n 0.6995 938.5n 1.2 988n 1.2 988.5n 0.2 1038n 0.2 1038.5n 0.305)
vin2n src2n 0 pwl(0 0.305 38n 0.305 38.5n -0.1005 88n -0.1005 88.5n -0.0995
+ 138n -0.0995 138.5n -0.6 188n -0.6 188.5n 0.4 238n 0.4 238.5n 0.0995 288n 0.0995 288.5n 0.1005
+ 338n 0.1005 338.5n -0.4 388n -0.4 388.5n 0.6 438n 0.6 438.5n 0.2995 488n 0.2995 488.5n 0.3005
+ 538n 0.3005 538.5n -0.2 588n -0.2 588.5n 0.8 638n 0.8 638.5n 0.4995 688n 0.4995 688.5n 0.5005
+ 738n 0.5005 738.5n 0 788n 0 788.5n 1 838n 1 838.5n 0.6995 888n 0.6995 888.5n 0.7005
+ 938n 0.7005 938.5n 0.2 988n 0.2 988.5n 1.2 1038n 1.2 1038.5n 0.295)
rin2p src2p in2p 5k
rin2n src2n in2n 5k
xcin2p in2p vss sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xcin2n in2n vss sky130_fd_pr__cap_mim_m3_1 w=18.5 l=18.5
xdut2 in2p in2n clk2 q2 q2b vdd vss strongarm
xlr1n q2l q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr1p q2l q2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr2n q2bl q2b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlr2p q2bl q2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwq2 q2 vss 10f
cwq2b q2b vss 10f

.save v(clk) v(q) v(inp) v(inn) v(vdd) v(clk2) v(q2)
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

* common-mode range: q2 must be right 5 ns after every strobe; cm_decide_ns is the slowest
* strobe-to-q delay over the twenty cases
let cmok = 1
let cmdec = 0
let j = 0
while j < 20
  let k = j + 2
  meas tran tc when v(clk2)=$&th rise=$&k
  let tchk = tc + 5n
  meas tran qc find v(q2) at=$&tchk
  meas tran tqc when v(q2)=$&th cross=1 td=$&tc
  let want = 1 - (j - 2*floor(j/2))
  if want > 0.5
    if qc < th
      let cmok = 0
    end
  else
    if qc > th
      let cmok = 0
    end
  end
  let dly = 1e9*(tqc - tc)
  if dly > cmdec
    let cmdec = dly
  end
  let j = j + 1
end

echo "decide_ns = $&decide"
echo "q_pos = $&qpos"
echo "q_neg = $&qneg"
echo "kick_mv = $&kick"
echo "kick_diff_mv = $&kickd"
echo "cm_range_ok = $&cmok"
echo "cm_decide_ns = $&cmdec"
.endc
.end
