Summer: comparator thresholds against the feedback step, and the weights of y2 and x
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
* y2 at VDDH/(24*0.66), x at VDDH/(24*0.25). Settings, in steps of y1, one period each and
* decided at the next strobe:
*   1 zero   2 y1 +0.5   3 y1 -0.5   4 y2 ideal   5 x ideal
*   6 y1 +0.45   7 y1 +0.55   8 y1 -0.55   9 y1 -0.45
* Settings 10 to 17 put y1 and y2 at +-1.5 V and x at +-1.2 V differential, as saturated
* integrators and a full input would, in the signs (y1 y2 x) +++ --- +-+ +-- -++ -+- ++- --+.
* P must give 1 in the even settings and N in the odd ones, where S takes the sign of y1 and
* y2. In settings 12 and 15 the y1 and y2 terms almost cancel and S is within 0.01 of Vth (in
* 0.5 pF units times volts), so their decisions are not judged, only their input range.
* The divider taps sit at 0 V behind their own resistance.
vy1p y1ps 0 pwl(0 0.9 981.2n 0.9 982.2n {0.9+0.25*vddh/12/0.55} 1371.8n {0.9+0.25*vddh/12/0.55}
+ 1372.8n {0.9-0.25*vddh/12/0.55} 1762.4n {0.9-0.25*vddh/12/0.55} 1763.4n 0.9 2543.6n 0.9
+ 2544.6n {0.9+0.225*vddh/12/0.55} 2934.2n {0.9+0.225*vddh/12/0.55} 2935.2n {0.9+0.275*vddh/12/0.55}
+ 3324.8n {0.9+0.275*vddh/12/0.55} 3325.8n {0.9-0.275*vddh/12/0.55} 3715.4n {0.9-0.275*vddh/12/0.55}
+ 3716.4n {0.9-0.225*vddh/12/0.55}
+ 4106.0n {0.9-0.225*vddh/12/0.55} 4107.0n 1.65 4496.6n 1.65 4497.6n 0.15
+ 4887.2n 0.15 4888.2n 1.65 5277.8n 1.65 5278.8n 1.65 5668.4n 1.65 5669.4n 0.15
+ 6059.0n 0.15 6060.0n 0.15 6449.6n 0.15 6450.6n 1.65 6840.2n 1.65 6841.2n 0.15)
vy1n y1ns 0 pwl(0 0.9 981.2n 0.9 982.2n {0.9-0.25*vddh/12/0.55} 1371.8n {0.9-0.25*vddh/12/0.55}
+ 1372.8n {0.9+0.25*vddh/12/0.55} 1762.4n {0.9+0.25*vddh/12/0.55} 1763.4n 0.9 2543.6n 0.9
+ 2544.6n {0.9-0.225*vddh/12/0.55} 2934.2n {0.9-0.225*vddh/12/0.55} 2935.2n {0.9-0.275*vddh/12/0.55}
+ 3324.8n {0.9-0.275*vddh/12/0.55} 3325.8n {0.9+0.275*vddh/12/0.55} 3715.4n {0.9+0.275*vddh/12/0.55}
+ 3716.4n {0.9+0.225*vddh/12/0.55}
+ 4106.0n {0.9+0.225*vddh/12/0.55} 4107.0n 0.15 4496.6n 0.15 4497.6n 1.65
+ 4887.2n 1.65 4888.2n 0.15 5277.8n 0.15 5278.8n 0.15 5668.4n 0.15 5669.4n 1.65
+ 6059.0n 1.65 6060.0n 1.65 6449.6n 1.65 6450.6n 0.15 6840.2n 0.15 6841.2n 1.65)
vy2p y2ps 0 pwl(0 0.9 1762.4n 0.9 1763.4n {0.9+0.5*vddh/24/0.66} 2153.0n {0.9+0.5*vddh/24/0.66} 2154.0n 0.9
+ 4106.0n 0.9 4107.0n 1.65 4496.6n 1.65 4497.6n 0.15 4887.2n 0.15 4888.2n 0.15
+ 5277.8n 0.15 5278.8n 0.15 5668.4n 0.15 5669.4n 1.65 6059.0n 1.65 6060.0n 1.65
+ 6449.6n 1.65 6450.6n 1.65 6840.2n 1.65 6841.2n 0.15)
vy2n y2ns 0 pwl(0 0.9 1762.4n 0.9 1763.4n {0.9-0.5*vddh/24/0.66} 2153.0n {0.9-0.5*vddh/24/0.66} 2154.0n 0.9
+ 4106.0n 0.9 4107.0n 0.15 4496.6n 0.15 4497.6n 1.65 4887.2n 1.65 4888.2n 1.65
+ 5277.8n 1.65 5278.8n 1.65 5668.4n 1.65 5669.4n 0.15 6059.0n 0.15 6060.0n 0.15
+ 6449.6n 0.15 6450.6n 0.15 6840.2n 0.15 6841.2n 1.65)
vxp xps 0 pwl(0 0.9 2153.0n 0.9 2154.0n {0.9+0.5*vddh/24/0.25} 2543.6n {0.9+0.5*vddh/24/0.25} 2544.6n 0.9
+ 4106.0n 0.9 4107.0n 1.5 4496.6n 1.5 4497.6n 0.3 4887.2n 0.3 4888.2n 1.5
+ 5277.8n 1.5 5278.8n 0.3 5668.4n 0.3 5669.4n 1.5 6059.0n 1.5 6060.0n 0.3
+ 6449.6n 0.3 6450.6n 0.3 6840.2n 0.3 6841.2n 1.5)
vxn xns 0 pwl(0 0.9 2153.0n 0.9 2154.0n {0.9-0.5*vddh/24/0.25} 2543.6n {0.9-0.5*vddh/24/0.25} 2544.6n 0.9
+ 4106.0n 0.9 4107.0n 0.3 4496.6n 0.3 4497.6n 1.5 4887.2n 1.5 4888.2n 0.3
+ 5277.8n 0.3 5278.8n 1.5 5668.4n 1.5 5669.4n 0.3 6059.0n 0.3 6060.0n 1.5
+ 6449.6n 1.5 6450.6n 1.5 6840.2n 1.5 6841.2n 0.3)
ry1p y1ps y1p 1k
ry1n y1ns y1n 1k
ry2p y2ps y2p 1k
ry2n y2ns y2n 1k
rxp xps xp 1k
rxn xns xn 1k
vtap stap 0 0
rfbp stap fbp 5.6k
rfbn stap fbn 5.6k

xdut y1p y1n y2p y2n xp xn fbp fbn cpp cpn cnp cnn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh vss summer

* both comparators
xcmpp cpp cpn strobe qp qpb vdd vss strongarm
xcmpn cnp cnn strobe qn qnb vdd vss strongarm

.save v(qp) v(qn) v(cpp) v(cpn) v(cnp) v(cnn) v(strobe) v(vdd)
* Tight reltol: the comparator inputs float and 1 mV matters.
.option reltol=1e-4
.tran 20p 7300n 0 50p

.control
run
meas tran vdv find v(vdd) at=500n
let th = vdv/2
let vp = v(cpp) - v(cpn)
let vn = v(cnp) - v(cnn)

* comparator inputs just before each strobe, and the decisions after it
let cmmin = 10
let cmmax = -10
let inmin = 10
let inmax = -10
let rangeok = 1
let j = 1
while j < 18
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
  meas tran v1 find v(cpp) at=$&tsm
  meas tran v2 find v(cpn) at=$&tsm
  meas tran v3 find v(cnp) at=$&tsm
  meas tran v4 find v(cnn) at=$&tsm
  let cmp = (v1 + v2)/2
  let cmn = (v3 + v4)/2
  let cmlo = cmp
  let cmhi = cmn
  if cmn < cmp
    let cmlo = cmn
    let cmhi = cmp
  end
  if cmlo < cmmin
    let cmmin = cmlo
  end
  if cmhi > cmmax
    let cmmax = cmhi
  end
  let lo = v1
  let hi = v1
  if v2 < lo
    let lo = v2
  end
  if v3 < lo
    let lo = v3
  end
  if v4 < lo
    let lo = v4
  end
  if v2 > hi
    let hi = v2
  end
  if v3 > hi
    let hi = v3
  end
  if v4 > hi
    let hi = v4
  end
  if lo < inmin
    let inmin = lo
  end
  if hi > inmax
    let inmax = hi
  end
  if j > 9
    let pwant = 1 - (j - 2*floor(j/2))
    let nwant = 1 - pwant
    let judged = 1
    if abs(j - 12) < 0.5 | abs(j - 15) < 0.5
      let judged = 0
    end
    let pgot = 0
    if qps > th
      let pgot = 1
    end
    let ngot = 0
    if qns > th
      let ngot = 1
    end
    if judged * abs(pgot - pwant) > 0.5
      let rangeok = 0
    end
    if judged * abs(ngot - nwant) > 0.5
      let rangeok = 0
    end
  end
  let j = j + 1
end

* vth_step_ratio: y1 at which the input of P crosses zero, in feedback steps (ideal 0.5)
* vthn_step_ratio: the same for N with y1 negative (ideal 0.5)
* weight_y2_ratio, weight_x_ratio: response of P to y2 and x applied at their ideal flip
* points, over its response to y1 at half a step, so the ratio of the weights to their
* ideal values 0.66/0.55 and 0.25/0.55 (ideal 1)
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
echo "range_ok = $&rangeok"
echo "cm_min_v = $&cmmin"
echo "cm_max_v = $&cmmax"
echo "in_min_v = $&inmin"
echo "in_max_v = $&inmax"
.endc
.end
