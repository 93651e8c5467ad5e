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

* Inputs as OTA outputs through 1 kohm, 0.9 V common mode. One step of y1 is VDDH/12, and
* each input is applied alone at its ideal flip point: y1 at half a step over a1 = 0.55,
* y2 at VDDH/(24*0.6), x at VDDH/(24*0.25). Settings, in steps of y1, one period each and
* decided at the next strobe:
*   1 zero   2 y1 +0.5   3 y1 -0.5   4 y2 ideal   5 x ideal
*   6 y1 +0.45   7 y1 +0.55   8 y1 -0.55   9 y1 -0.45
vy1p y1ps 0 pwl(0 0.9 981.2n 0.9 982.2n {0.9+0.25*vddh/12/0.55} 1371.8n {0.9+0.25*vddh/12/0.55}
+ 1372.8n {0.9-0.25*vddh/12/0.55} 1762.4n {0.9-0.25*vddh/12/0.55} 1763.4n 0.9 2543.6n 0.9
+ 2544.6n {0.9+0.225*vddh/12/0.55} 2934.2n {0.9+0.225*vddh/12/0.55} 2935.2n {0.9+0.275*vddh/12/0.55}
+ 3324.8n {0.9+0.275*vddh/12/0.55} 3325.8n {0.9-0.275*vddh/12/0.55} 3715.4n {0.9-0.275*vddh/12/0.55}
+ 3716.4n {0.9-0.225*vddh/12/0.55})
vy1n y1ns 0 pwl(0 0.9 981.2n 0.9 982.2n {0.9-0.25*vddh/12/0.55} 1371.8n {0.9-0.25*vddh/12/0.55}
+ 1372.8n {0.9+0.25*vddh/12/0.55} 1762.4n {0.9+0.25*vddh/12/0.55} 1763.4n 0.9 2543.6n 0.9
+ 2544.6n {0.9-0.225*vddh/12/0.55} 2934.2n {0.9-0.225*vddh/12/0.55} 2935.2n {0.9-0.275*vddh/12/0.55}
+ 3324.8n {0.9-0.275*vddh/12/0.55} 3325.8n {0.9+0.275*vddh/12/0.55} 3715.4n {0.9+0.275*vddh/12/0.55}
+ 3716.4n {0.9+0.225*vddh/12/0.55})
vy2p y2ps 0 pwl(0 0.9 1762.4n 0.9 1763.4n {0.9+0.5*vddh/24/0.6} 2153.0n {0.9+0.5*vddh/24/0.6} 2154.0n 0.9)
vy2n y2ns 0 pwl(0 0.9 1762.4n 0.9 1763.4n {0.9-0.5*vddh/24/0.6} 2153.0n {0.9-0.5*vddh/24/0.6} 2154.0n 0.9)
vxp xps 0 pwl(0 0.9 2153.0n 0.9 2154.0n {0.9+0.5*vddh/24/0.25} 2543.6n {0.9+0.5*vddh/24/0.25} 2544.6n 0.9)
vxn xns 0 pwl(0 0.9 2153.0n 0.9 2154.0n {0.9-0.5*vddh/24/0.25} 2543.6n {0.9-0.5*vddh/24/0.25} 2544.6n 0.9)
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

.save v(qp) v(qn) v(cpp) v(cpn) v(cnp) v(cnn) v(strobe) v(vdd)
* Tight reltol: the comparator inputs float and 1 mV matters.
.option reltol=1e-4
.tran 20p 4300n 0 50p

.control
run
meas tran vdv find v(vdd) at=500n
let th = vdv/2
let vp = v(cpp) - v(cpn)
let vn = v(cnp) - v(cnn)

* comparator inputs just before each strobe, and the decisions after it
let j = 1
while j < 10
  let tw = 100n + (j + 1)*390.6n - 2n
  meas tran ts when v(strobe)=$&th rise=1 td=$&tw
  let tsm = ts - 0.2n
  let tq = ts + 100n
  meas tran vps find vp at=$&tsm
  meas tran vns find vn at=$&tsm
  meas tran qps find v(qp) at=$&tq
  meas tran qns find v(qn) at=$&tq
  set vp$&j = $&vps
  set vn$&j = $&vns
  set qp$&j = $&qps
  set qn$&j = $&qns
  let j = j + 1
end

* vth_step_ratio: y1 at which the input of P crosses zero, in feedback steps (ideal 0.5)
* vthn_step_ratio: the same for N with y1 negative (ideal 0.5)
* weight_y2_ratio, weight_x_ratio: response of P to y2 and x applied at their ideal flip
* points, over its response to y1 at half a step, so the ratio of the weights to their
* ideal values 0.6/0.55 and 0.25/0.55 (ideal 1)
let vthp = 0.5*(-$vp1)/($vp2 - $vp1)
let vthn = 0.5*(-$vn1)/($vn3 - $vn1)
let wy2 = ($vp4 - $vp1)/($vp2 - $vp1)
let wx = ($vp5 - $vp1)/($vp2 - $vp1)
let vthmv = -1e3*$vp1

* decisions at 0.45 and 0.55 steps: P and N must flip between them
let flips = 0
if $qp6 < th
  if $qp7 > th
    if $qn8 > th
      if $qn9 < th
        let flips = 1
      end
    end
  end
end
echo "vth_step_ratio = $&vthp"
echo "vthn_step_ratio = $&vthn"
echo "weight_y2_ratio = $&wy2"
echo "weight_x_ratio = $&wx"
echo "vth_input_mv = $&vthmv"
echo "flips_ok = $&flips"
.endc
.end
