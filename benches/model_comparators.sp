model bench: StrongARM input offsets from a ramp of 2 mV a strobe over +-80 mV at vcm_ota
.include ../cells/bias.spice
.include ../cells/strongarm.spice
.param period=390.625n first={2*period} strobes=81 step=2m
.csparam period={period}
.csparam first={first}
.csparam strobes={strobes}

vvdd vdd 0 {vdd}
iibias vdd ibias 10u
xbias ibias ib1 ib2 ibdac vcm_ota vcm_in vdd 0 bias
xml1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The strobe is a source with the clock generator's edge (0.11 ns from 10 to 90% at tt), not the
* generator itself: its delay chains set most of the time points, and the source's corners are
* breakpoints, so the step is small exactly where the comparators decide.
vstrobe strobe 0 pulse(0 {vdd} {first - period} 0.15n 0.15n {period/2 - 3n} {period})

* One strobe before the first level sets the SR latches. The input ramps by a step a period and
* moves by 5 uV during a decision.
vramp ramp 0 pwl(0 {-80m - step*first/period} {first + strobes*period} {-80m + step*strobes})
bpp pp 0 v = v(vcm_ota) + v(ramp)/2
bpn pn 0 v = v(vcm_ota) - v(ramp)/2
xcmpp pp pn strobe qp qpb vdd 0 strongarm
xcmpn pp pn strobe qn qnb vdd 0 strongarm
cqp qp 0 20f
cqn qn 0 20f

* reltol 3e-4: at the default 1e-3 a decision at 80 mV of input could come out wrong (ss_hot)
.options method=gear reltol=3e-4 acct
.save v(ramp) v(qp) v(qn) v(vdd)
.tran 1n {first + strobes*period} 0 5n

.control
run
rusage totiter accept rejected trantime
* A failed measure keeps its old value, so each is cleared first: a failure then leaves no line.
unlet supply
meas tran supply find v(vdd) at=$&first
echo "supply = $&supply"
* Each level is the mean of the ramp 1 ns either side of its strobe, and each decision is read
* half a period after it, away from the strobe's breakpoints, where ngspice can take steps of a
* few fs.
let k = 0
while k < strobes
  unlet before after high_p high_n
  let at = first + k*period - 1n
  meas tran before find v(ramp) at=$&at
  let at = at + 2n
  meas tran after find v(ramp) at=$&at
  let level = (before + after)/2
  let at = at - 1n + period/2
  meas tran high_p find v(qp) at=$&at
  meas tran high_n find v(qn) at=$&at
  echo "level_$&k = $&level"
  echo "qp_$&k = $&high_p"
  echo "qn_$&k = $&high_n"
  let k = k + 1
end
.endc
.end
