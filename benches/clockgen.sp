Clock generator: phase order, non-overlap gaps and supply current
.include ../cells/clockgen.spice
.include ../cells/strongarm.spice
.param vdd=1.8
.param vddh=3.3
.param tper=390.6n

* supplies ramp from zero
vvdd vdd 0 pwl(0 0 20n {vdd})
vvddh vddh 0 pwl(0 0 20n {vddh})
vvss vss 0 0

* 2.56 MHz clock through 1 kohm
vclk clkraw 0 pulse(0 {vdd} 50n 1.5n 1.5n 193.8n {tper})
rclk clkraw clk 1k

xdut clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh vss clockgen

* strobe load: both comparators
vcm cm 0 0.3
xcmpp cm cm strobe qp qpb vdd vss strongarm
xcmpn cm cm strobe qn qnb vdd vss strongarm

* lumped switch gate loads of int1, int2 and the summer
cp1 p1 vss 0.3p
cp2 p2 vss 0.3p
cp1d p1d vss 0.2p
cp2d p2d vss 0.2p
cp1dh p1dh vss 0.8p
cp2dh p2dh vss 0.8p

.save v(strobe) v(p1) v(p1d) v(p2) v(p2d) v(p1dh) v(p2dh) v(vdd) v(vddh) i(vvdd) i(vvddh)
.tran 10p 1250n 0 50p

.control
run
meas tran vdv find v(vdd) at=100n
meas tran vhv find v(vddh) at=100n
let th = vdv/2
let thh = vhv/2

* clk falls near 636 ns: p1 family falls, p2 family rises
meas tran fa1 when v(p1)=$&th fall=1 td=600n
meas tran fa2 when v(p1d)=$&th fall=1 td=600n
meas tran fa3 when v(p1dh)=$&thh fall=1 td=600n
meas tran ra1 when v(p2)=$&th rise=1 td=600n
meas tran ra2 when v(p2d)=$&th rise=1 td=600n
meas tran ra3 when v(p2dh)=$&thh rise=1 td=600n

* clk rises near 831 ns: p2 family falls, strobe and then the p1 family rise
meas tran fb1 when v(p2)=$&th fall=1 td=800n
meas tran fb2 when v(p2d)=$&th fall=1 td=800n
meas tran fb3 when v(p2dh)=$&thh fall=1 td=800n
meas tran ts when v(strobe)=$&th rise=1 td=800n
meas tran rb1 when v(p1)=$&th rise=1 td=800n
meas tran rb2 when v(p1d)=$&th rise=1 td=800n
meas tran rb3 when v(p1dh)=$&thh rise=1 td=800n
meas tran fc1 when v(p1)=$&th fall=1 td=900n

let p1last = max(max(fa1, fa2), fa3)
let p2first = min(min(ra1, ra2), ra3)
let p2last = max(max(fb1, fb2), fb3)
let p1first = min(min(rb1, rb2), rb3)
let gap = 1e9*min(p2first - p1last, p1first - p2last)
let s2p1 = 1e9*(rb1 - ts)
let p2s = 1e9*(ts - p2last)
let width = 1e9*(fc1 - rb1)

* supply current over one period
meas tran ivdd avg i(vvdd) from=800n to=1190.6n
meas tran ivddh avg i(vvddh) from=800n to=1190.6n
let idd = -1e6*ivdd
let iddh = -1e6*ivddh

echo "gap_min_ns = $&gap"
echo "strobe_to_p1_ns = $&s2p1"
echo "p2_to_strobe_ns = $&p2s"
echo "p1_width_ns = $&width"
echo "idd_ua = $&idd"
echo "iddh_ua = $&iddh"
.endc
.end
