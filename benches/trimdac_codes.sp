Trim DAC differential current at each of its 64 codes
.include ../cells/trimdac.spice
.include ../cells/bias.spice
.param vdd=1.8
.param vddh=3.3

vvdd vdd 0 {vdd}
vvss vss 0 0

* summing nodes held at vcm_ota, the current read in the sources
vvgp vgp 0 0.3
vvgn vgn 0 0.3

* reference from the bias cell, OTA currents into diodes as their mirrors would take them
iib 0 ibias 10u
xbias ibias ib_ota1 ib_ota2 ib_dac vcm_ota vcm_in vdd vss bias
xmota1 ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmota2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0
xdut c0 c1 c2 c3 c4 c5 vgp vgn ib_dac vdd vss trimdac

.control
op
let vsup = v(vdd)
set vd = $&vsup
* Loop counters are shell variables: every op opens a new plot, which hides vectors made by let.
set code = 0
while $code < 64
  set rest = $code
  foreach bit 0 1 2 3 4 5
    let level = ($rest - 2*floor($rest/2))*$vd
    alter vc$bit dc = $&level
    let half = floor($rest/2)
    set rest = "$&half"
  end
  op
  let idiff = 1e9*(vvgn#branch - vvgp#branch)
  echo i_code_{$code}_na = $&idiff
  let next = $code + 1
  set code = "$&next"
end
.endc
.end
