Trim DAC differential current at each of its 64 codes
.include ../cells/trimdac.spice
.include ../cells/bias.spice
.param vdd=1.8

.include trim_dac_dc.inc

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
