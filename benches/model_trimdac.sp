model bench: trim DAC code-0 current and each bit's steered current, summing nodes held
.include ../cells/bias.spice
.include ../cells/trimdac.spice

vvdd vdd 0 {vdd}
iibias vdd ibias 10u
xbias ibias ib1 ib2 ibdac vcm_ota vcm_in vdd 0 bias
xml1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* summing nodes held at vcm_ota through 100 ohm, the current read in each source
bvgp vgps 0 v = v(vcm_ota)
bvgn vgns 0 v = v(vcm_ota)
vvgp vgps hold_p 0
vvgn vgns hold_n 0
rvgp hold_p vgp 100
rvgn hold_n vgn 100
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
xdac c0 c1 c2 c3 c4 c5 vgp vgn ibdac vdd 0 trimdac

.control
* each op makes a plot of its own, so the reference values are kept as variables
op
let high = v(vdd)
let zero = vvgp#branch - vvgn#branch
set high = "$&high"
set zero = "$&zero"
echo "code0 = $zero"
foreach bit 0 1 2 3 4 5
  alter vc$bit dc = $high
  op
  let change = (vvgp#branch - vvgn#branch - $zero)/2
  echo "bit$bit = $&change"
  alter vc$bit dc = 0
end
.endc
.end
