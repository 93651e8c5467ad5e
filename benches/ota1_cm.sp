OTA1 common-mode settling after a charge step at its outputs, clocked chain from power-up
.include ../cells/bias.spice
.include ../cells/clockgen.spice
.include ../cells/int1.spice
.include ../cells/ota1.spice
.include ../cells/int2.spice
.include ../cells/ota2.spice
.include ../cells/summer.spice
.include ../cells/strongarm.spice

.param vdd=1.8 vddh=3.3
.param tper=390.6n
* the step falls 50 ns into p1 of period 38
.param tstep={100n + 38*tper + 50n}
.csparam tstep={tstep}

* supplies from zero, bias current
vvdd vdd 0 pwl(0 0 2u {vdd})
vvddh vddh 0 pwl(0 0 2u {vddh})
iibias vdd ibias 10u

* clock through 1 kohm
vclk clkraw 0 pulse(0 {vdd} 100n 1.5n 1.5n 193.8n {tper})
rclk clkraw clk 1k
xclk clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh 0 clockgen
xbias ibias ib1 ib2 ibdac vcm_ota vcm_in vdd 0 bias
xml3 ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input at its common mode through 1 kohm, idle taps through the divider's Thevenin resistance
vin sin 0 0.9
rinp sin inp 1k
rinn sin inn 1k
vtap stap 0 0
rfbp stap fbp 5.6k
rfbn stap fbn 5.6k

* integrators, summer and comparators as in the top cell
* The trim DAC is left out: its common-mode current only moves the OTA1 summing nodes.
xint1 inp inn fbp fbn vgp vgn y1p y1n vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh 0 vdd vddh 0 int1
xota1 vgp vgn y1p y1n p1 p2 p1dh p2dh ib1 vcm_in vdd vddh 0 ota1
xint2 y1p y1n v2p v2n y2p y2n vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh 0 int2
xota2 v2p v2n y2p y2n p1 p2 p1dh p2dh ib2 vcm_in vdd vddh 0 ota2
xsum y1n y1p y2n y2p inp inn fbp fbn cpp cpn cnp cnn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh 0 summer
xcmpp cpp cpn strobe qp qpb vdd 0 strongarm
xcmpn cnp cnn strobe qn qnb vdd 0 strongarm

* estimated wire loads
cwgp vgp 0 15f
cwgn vgn 0 15f
cwy1p y1p 0 40f
cwy1n y1n 0 40f
cwy2p y2p 0 30f
cwy2n y2n 0 30f
cwqp qp 0 20f
cwqn qn 0 20f

* common-mode charge step: 1 V edge through 100 fF into each output
vinj injs 0 pwl(0 0 {tstep} 0 {tstep+1n} 1)
rinj injs inj 100
cinjp inj y1p 100f
cinjn inj y1n 100f

.save v(y1p) v(y1n) v(vgp) v(vgn) v(vcm_ota)
.options acct
.tran 0.1n 19.63u 0 2n

.control
run
rusage totiter traniter accept rejected trantime
linearize v(y1p) v(y1n) v(vgp) v(vgn) v(vcm_ota)
let dt = time[1] - time[0]
let np = floor(390.6e-9 / dt + 0.5)
let is = floor(tstep / dt + 0.5)
let j1 = floor(135e-9 / dt + 0.5)
let j2 = floor(330e-9 / dt + 0.5)
let npost = floor((length(time) - is) / np)
if npost < 10
  echo "error: fewer than 10 periods after the step"
  quit 1
end
let cm = (v(y1p) + v(y1n)) / 2
let incm = (v(vgp) + v(vgn)) / 2

* The period before the step is the reference. Switching edges kick the common mode by tens
* of mV with the comparator decisions, so after the step's own p1 we compare only the
* settled ends of p1 and p2.
let ref = cm[is - np, is - 1]
let seg = cm[is, is + j1] - ref[0, j1]
let dmax = vecmax(seg)
let dmin = vecmin(seg)
let sgn = 1
let d0 = dmax
if abs(dmin) > abs(dmax)
  let sgn = -1
  let d0 = dmin
end
* Settled means within 3 mV, about 2% of the step. The references are still creeping by up to
* 2 mV over the periods after the step at ss_cold, so 1% would time the start-up, not the step.
let tol = 0.003
if abs(d0) < 10 * tol
  echo "error: the charge step moved the common mode by under 30 mV"
  quit 1
end
let over = vecmax(-sgn * seg)
if over < 0
  let over = 0
end

* last point out of tolerance, then the first point after it
let tlast = -1
let j = j1
while j >= 0
  if abs(seg[j]) > tol
    let tlast = j
    let tnext = j + 1
    break
  end
  let j = j - 1
end
let k = 0
while k < npost
  let a = is + k * np
  if k > 0
    let e1 = cm[a + j1] - ref[j1]
    if abs(e1) > tol
      let tlast = k * np + j1
      let tnext = k * np + j2
    end
    if -sgn * e1 > over
      let over = -sgn * e1
    end
  end
  let e2 = cm[a + j2] - ref[j2]
  if abs(e2) > tol
    let tlast = k * np + j2
    let tnext = (k + 1) * np + j1
  end
  if -sgn * e2 > over
    let over = -sgn * e2
  end
  let k = k + 1
end
if tlast > (npost - 3) * np
  echo "error: the common mode is not settled 3 periods before the end"
  quit 1
end
let settle = 0
if tlast >= 0
  let settle = 1e9 * tnext * dt
end

* OTA1 input common mode over the period before the step, and its drift per period
let inmean = mean(incm[is - np, is - 1])
let inprev = mean(incm[is - 6 * np, is - 5 * np - 1])
let vcmo = mean(v(vcm_ota)[is - np, is - 1])
let inoff = 1000 * (inmean - vcmo)
let indrift = 1000 * (inmean - inprev) / 5
let stepmv = 1000 * abs(d0)
let overpct = 100 * over / abs(d0)
let outcm = mean(ref)
echo "cm_step_mv = $&stepmv"
echo "cm_settle_ns = $&settle"
echo "cm_overshoot_pct = $&overpct"
echo "output_cm_v = $&outcm"
echo "ota1_input_cm_v = $&inmean"
echo "ota1_input_cm_offset_mv = $&inoff"
echo "ota1_input_cm_drift_mv = $&indrift"
.endc
.end
