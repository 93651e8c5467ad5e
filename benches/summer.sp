Summer: comparator thresholds against the feedback step, and the weights of y2 and x
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/summer.spice
.include ../cells/strongarm.spice
.include ../cells/clockgen.spice
.param vdd=1.8
.param vddh=3.3
.param tper=390.6n

* supplies ramp from zero
vvdd vdd 0 pwl(0 0 20n {vdd})
vvddh vddh 0 pwl(0 0 20n {vddh})
vvss vss 0 0

* references as the bias cell would hold them
vvcmo vcmos 0 0.3
vvcmi vcmis 0 0.9
rvcmo vcmos vcm_ota 100
rvcmi vcmis vcm_in 100

* phases from the clock generator
vclk clkraw 0 pulse(0 {vdd} 100n 1.5n 1.5n 193.8n {tper})
rclk clkraw clk 1k
xclk clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh vss clockgen

* Inputs as OTA outputs through 1 kohm, 0.9 V common mode. One step of y1 is VDDH/12 and
* comparator P should flip at a1*y1 = half a step (a1 = 0.55), so the ramps are written in
* units of the ideal flip point of each input alone:
*   0.8 to 24.3 us   y1 from +0.35 to +0.65 steps (comparator P), then -0.35 to -0.65 (N)
*   24.3 to 36.0 us  y2 from 0.7 to 1.3 times VDDH/(24*0.6) (comparator P)
*   36.0 to 47.7 us  x from 0.7 to 1.3 times VDDH/(24*0.25) (comparator P)
vy1p y1ps 0 pwl(0 0.9 731.2n 0.9 781.2n {0.9+0.5*0.35*vddh/12/0.55} 12499.2n {0.9+0.5*0.65*vddh/12/0.55}
+ 12549.2n {0.9-0.5*0.35*vddh/12/0.55} 24217.2n {0.9-0.5*0.65*vddh/12/0.55} 24267.2n 0.9)
vy1n y1ns 0 pwl(0 0.9 731.2n 0.9 781.2n {0.9-0.5*0.35*vddh/12/0.55} 12499.2n {0.9-0.5*0.65*vddh/12/0.55}
+ 12549.2n {0.9+0.5*0.35*vddh/12/0.55} 24217.2n {0.9+0.5*0.65*vddh/12/0.55} 24267.2n 0.9)
vy2p y2ps 0 pwl(0 0.9 24266.2n 0.9 24267.2n {0.9+0.5*0.7*vddh/24/0.6} 35935.2n {0.9+0.5*1.3*vddh/24/0.6} 35985.2n 0.9)
vy2n y2ns 0 pwl(0 0.9 24266.2n 0.9 24267.2n {0.9-0.5*0.7*vddh/24/0.6} 35935.2n {0.9-0.5*1.3*vddh/24/0.6} 35985.2n 0.9)
vxp xps 0 pwl(0 0.9 35984.2n 0.9 35985.2n {0.9+0.5*0.7*vddh/24/0.25} 47653.2n {0.9+0.5*1.3*vddh/24/0.25})
vxn xns 0 pwl(0 0.9 35984.2n 0.9 35985.2n {0.9-0.5*0.7*vddh/24/0.25} 47653.2n {0.9-0.5*1.3*vddh/24/0.25})
ry1p y1ps y1p 1k
ry1n y1ns y1n 1k
ry2p y2ps y2p 1k
ry2n y2ns y2n 1k
rxp xps xp 1k
rxn xns xn 1k

xdut y1p y1n y2p y2n xp xn cpp cpn cnp cnn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh vss summer

* both comparators
xcmpp cpp cpn strobe qp qpb vdd vss strongarm
xcmpn cnp cnn strobe qn qnb vdd vss strongarm

.save v(qp) v(qn) v(y1p) v(y1n) v(y2p) v(y2n) v(xp) v(xn) v(vdd) v(vddh)
.tran 20p 47800n 0 0.1n

.control
run
meas tran vdv find v(vdd) at=500n
meas tran vhv find v(vddh) at=500n
let th = vdv/2
let y1d = v(y1p) - v(y1n)
let y2d = v(y2p) - v(y2n)
let xd = v(xp) - v(xn)

* Each flip is read half a period before q changes, between the last strobe that kept q
* low and the first that set it.
meas tran tfa when v(qp)=$&th rise=1 td=1200n
meas tran tfb when v(qn)=$&th rise=1 td=12900n
meas tran tfc when v(qp)=$&th rise=1 td=24700n
meas tran tfd when v(qp)=$&th rise=1 td=36400n
let tma = tfa - 195.3n
let tmb = tfb - 195.3n
let tmc = tfc - 195.3n
let tmd = tfd - 195.3n
meas tran y1pf find y1d at=$&tma
meas tran y1nf find y1d at=$&tmb
meas tran y2f find y2d at=$&tmc
meas tran xf find xd at=$&tmd

* vth_step_ratio: y1 at the flip of P over one feedback step divided by a1 (ideal 0.5)
* vthn_step_ratio: the same for N with y1 negative (ideal 0.5)
* weight_y2_ratio: (y1 flip / y2 flip) over the ideal 0.6/0.55 (ideal 1)
* weight_x_ratio: (y1 flip / x flip) over the ideal 0.25/0.55 (ideal 1)
let ystep = vhv/12/0.55
let vthp = y1pf/ystep
let vthn = -y1nf/ystep
let wy2 = (y1pf/y2f)/(0.6/0.55)
let wx = (y1pf/xf)/(0.25/0.55)
echo "vth_step_ratio = $&vthp"
echo "vthn_step_ratio = $&vthn"
echo "weight_y2_ratio = $&wy2"
echo "weight_x_ratio = $&wx"
.endc
.end
