bordrive in-band output noise, an estimate from .noise
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/int1.spice
.include ../cells/divider.spice

.param vdd=1.8 vddh=3.3

* ngspice has no periodic noise analysis, so the clocked loop's noise is estimated from
* three parts: OTA1 noise with int1 held in p2, kT/C of Cin and Cfb, and the divider taps.

* supplies and bias current
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
iibias vdd ibias 10u
xbias ibias ib1 ib2 ibdac vcm_ota vcm_in vdd 0 bias
xml2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xml3 ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phases held in p2
vp1 p1s 0 0
vp1d p1ds 0 0
vp1dh p1dhs 0 0
vp2 p2s 0 {vdd}
vp2d p2ds 0 {vdd}
vp2dh p2dhs 0 {vddh}
rp1 p1s p1 100
rp1d p1ds p1d 100
rp1dh p1dhs p1dh 100
rp2 p2s p2 100
rp2d p2ds p2d 100
rp2dh p2dhs p2dh 100

* input and taps, both disconnected in p2
vin sin 0 0.9
rinp sin inp 1k
rinn sin inn 1k
vtap stap 0 0.4
rfbp stap fbp 5.6k
rfbn stap fbn 5.6k

* first integrator and OTA
* The noise input sits in series with the OTA's positive input, so inoise is the noise
* referred to the OTA input. The inductors give the summing nodes and cmc their DC only.
xint1 inp inn fbp fbn vgp vgn outp outn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh 0 vdd vddh 0 int1
vnoise vgp ginp dc 0 ac 1
xota ginp vgn outp outn p1 p2 p1dh p2dh ib1 vcm_in vdd vddh 0 ota1
lsump vgp vcm_ota 1e9
lsumn vgn vcm_ota 1e9
lcm xota.cmc cmset 1e9
vcmset cmset 0 0.6

* summer branch Ca1 as the p2 load
* Its fully-on thick-oxide switch is left out because the kit gives such a device negative
* thermal noise. int2 is off y1 in p2.
xcap outp vcm_ota sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcan outn vcm_ota sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* estimated wire loads
cwop outp 0 30f
cwon outn 0 30f
cwsp vgp 0 30f
cwsn vgn 0 30f

* divider alone, bridge nodes grounded
vbridgep bridgep 0 dc 0 ac 1
vbridgen bridgen 0 dc 0
xdivider bridgep bridgen tapp tapn 0 divider

* one MIM unit, measured for the corner's Cin and Cfb
icap 0 cunit dc 0 ac 1
rcap cunit 0 1e12
xcunit cunit 0 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

.control
* KLU gives wrong .noise results
option sparse

* output common mode to vcm_in by the CMFB node
set lo = 0.2
set hi = 1.4
repeat 28
  let mid = ($lo + $hi) / 2
  alter vcmset = $&mid
  op
  let mid = ($lo + $hi) / 2
  if (v(outp) + v(outn)) / 2 > v(vcm_in)
    set lo = "$&mid"
  else
    set hi = "$&mid"
  end
  destroy
end
op
let outcm = (v(outp) + v(outn)) / 2
let incm = v(vgp)
set outcm = "$&outcm"
set incm = "$&incm"
destroy

* unit capacitance and temperature
ac lin 1 1meg 1meg
let unit = 1 / (2 * pi * 1e6 * mag(v(cunit)))
let kelvin = @rcap[temp] + 273.15
set unit = "$&unit"
set kelvin = "$&kelvin"
destroy

* OTA noise at its input, in band
noise v(outp, outn) vnoise dec 20 20 20k
let vin_band = inoise_total
set vin_band = "$&vin_band"
destroy all

* OTA noise at the integrator output, sampled over its whole bandwidth
noise v(outp, outn) vnoise dec 20 20 1g
let vout_wide = onoise_total
set vout_wide = "$&vout_wide"
destroy all

* spot noise of one tap and the tap difference over the whole band
noise v(tapp) vbridgep lin 1 1k 1k
let tap_spot = onoise_spectrum
set tap_spot = "$&tap_spot"
destroy all
noise v(tapp, tapn) vbridgep dec 20 20 1g
let tap_wide = onoise_total
set tap_wide = "$&tap_wide"
destroy all

* noise budget
* Noise gain in p2 is 1 + (Cin + Cfb)/Cint1 = 1 + 7/12 units. An OTA input voltage
* reaches the bridge output times (Cin + Cfb)/(k_eff Cfb) = 7, kT/C of the input
* network times the gain of 3.
let osr = 64
let keff = 0.25
let cin = 3 * $unit
let cfb = 4 * $unit
let boltzmann = 1.380649e-23
let noise_gain = 1 + 7 / 12
let ota_gain = 7 / (keff * 4)
let vn_band = $vin_band
let vn_sampled = $vout_wide / noise_gain
let ktc_in = sqrt(4 * boltzmann * $kelvin * (cin + cfb) / (cin * cin * osr))
let ktc_out = 3 * ktc_in
let ota_band = ota_gain * vn_band
let ota_folded = ota_gain * vn_sampled / sqrt(osr)
let divider_out = $tap_wide / sqrt(osr) / keff
let total = sqrt(ktc_out^2 + ota_band^2 + ota_folded^2 + divider_out^2)

* An analysis that lost its noise leaves zero or nan: no figures then.
let tap_nv = 1e9 * $tap_spot
let ok = (tap_nv gt 2) & (tap_nv lt 50) & (vn_band gt 1e-8) & (vn_band lt 1e-3) & (vn_sampled gt 1e-7) & (vn_sampled lt 1e-2)
if ok
  let vout_uv = 1e6 * total
  let ktc_uv = 1e6 * ktc_out
  let band_uv = 1e6 * ota_band
  let folded_uv = 1e6 * ota_folded
  let divider_uv = 1e6 * divider_out
  let input_uv = 1e6 * vn_band
  let sampled_uv = 1e6 * vn_sampled
  let unit_pf = 1e12 * $unit
  let celsius = $kelvin - 273.15
  echo "vout_uvrms = $&vout_uv"
  echo "ktc_uvrms = $&ktc_uv"
  echo "ota_inband_uvrms = $&band_uv"
  echo "ota_folded_uvrms = $&folded_uv"
  echo "divider_uvrms = $&divider_uv"
  echo "ota_input_inband_uvrms = $&input_uv"
  echo "ota_input_sampled_uvrms = $&sampled_uv"
  echo "divider_tap_nv_rthz = $&tap_nv"
  echo "mim_unit_pf = $&unit_pf"
  echo "temp_c = $&celsius"
  echo "outcm_v = $outcm"
  echo "incm_v = $incm"
else
  echo "noise check failed: tap $&tap_nv nV/rtHz, OTA input $&vn_band V, sampled $&vn_sampled V"
  let fail = noise_check_failed
end
.endc
.end
