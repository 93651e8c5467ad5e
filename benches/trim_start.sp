Trim DAC start-up: full-scale current after the supplies and the bias current ramp from zero
.include ../cells/trimdac.spice
.include ../cells/bias.spice
.param ramp=5u

* supply and bias current ramp together, as in the loop benches
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
iib 0 ibias pwl(0 0 {ramp} 10u)
xbias ibias ib_ota1 ib_ota2 ib_dac vcm_ota vcm_in vdd 0 bias
xmota1 ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmota2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* summing nodes held near vcm_ota, the current read in the sources; code 63 from the start
vvgp vgps 0 0.3
vvgn vgns 0 0.3
rvgp vgp vgps 100
rvgn vgn vgns 100
vcode cs 0 pwl(0 0 {ramp} {vdd})
rcode cs code 1k
xdut code code code code code code vgp vgn ib_dac vdd 0 trimdac

.options acct
.control
save vvgp#branch vvgn#branch
tran 10n 40u 0 50n
let idiff = vvgn#branch - vvgp#branch
meas tran ifinal find idiff at=40u
let err = abs(idiff/ifinal - 1)

* last time the current is 1% away from its final value
meas tran tset when err=0.01 cross=last
let settle = 1e6*tset
let ifs = 1e9*ifinal
echo "i_full_scale_na = $&ifs"
echo "settle_us = $&settle"
rusage traniter trantime tranpoints accept rejected
.endc
.end
