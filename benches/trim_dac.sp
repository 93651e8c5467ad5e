Trim DAC: bit currents, output-referred span and mid-code step
.include ../cells/trimdac.spice
.include ../cells/bias.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
vvss vss 0 0

* summing nodes held at vcm_ota through 100 ohm, the current read in the sources
vvgp vgps 0 0.3
vvgn vgns 0 0.3
rvgp vgp vgps 100
rvgn vgn vgns 100

* code inputs through 1 kohm, their levels set by alter
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
vc5 c5s 0 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k

* reference from the bias cell, the OTA currents into diodes as their mirrors take them
iib 0 ibias 10u
xbias ibias ib_ota1 ib_ota2 ib_dac vcm_ota vcm_in vdd vss bias
xmota1 ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmota2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdut c0 c1 c2 c3 c4 c5 vgp vgn ib_dac vdd vss trimdac

* Cfb units as drawn in int1, for the span
vcfb cfa 0 dc 0 ac 1
xcfb1 cfa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfb2 cfa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfb3 cfa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfb4 cfa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

.options acct
.control
* Cfb of this corner: the four int1 units read by a small-signal source at 1 MHz
ac lin 1 1e6 1e6
let cfb = abs(imag(vcfb#branch))/(2*pi*1e6)
set cfb = $&cfb

op
let vsup = v(vdd)
set vd = $&vsup

* code 0
let idiff = vvgn#branch - vvgp#branch
set i0 = $&idiff

* each bit alone, as half the change it makes
alter vc0 dc = $vd
op
let ibit = 1e9*(vvgn#branch - vvgp#branch - $i0)/2
set bit0 = $&ibit
alter vc0 dc = 0
alter vc1 dc = $vd
op
let ibit = 1e9*(vvgn#branch - vvgp#branch - $i0)/2
set bit1 = $&ibit
alter vc1 dc = 0
alter vc2 dc = $vd
op
let ibit = 1e9*(vvgn#branch - vvgp#branch - $i0)/2
set bit2 = $&ibit
alter vc2 dc = 0
alter vc3 dc = $vd
op
let ibit = 1e9*(vvgn#branch - vvgp#branch - $i0)/2
set bit3 = $&ibit
alter vc3 dc = 0
alter vc4 dc = $vd
op
let ibit = 1e9*(vvgn#branch - vvgp#branch - $i0)/2
set bit4 = $&ibit
alter vc4 dc = 0
alter vc5 dc = $vd
op
let ibit = 1e9*(vvgn#branch - vvgp#branch - $i0)/2
set bit5 = $&ibit
alter vc5 dc = 0

* code 31
alter vc0 dc = $vd
alter vc1 dc = $vd
alter vc2 dc = $vd
alter vc3 dc = $vd
alter vc4 dc = $vd
op
let idiff = vvgn#branch - vvgp#branch
set i31 = $&idiff

* code 63
alter vc5 dc = $vd
op
let idiff = vvgn#branch - vvgp#branch
set i63 = $&idiff
let isum = vvgn#branch + vvgp#branch
set icm = $&isum

* code 32
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
op
let idiff = vvgn#branch - vvgp#branch
set i32 = $&idiff

* Output-referred span is (I_vgn - I_vgp) * T / (k_eff * Cfb), the charge one period of DAC
* current puts on int1, with T = 390.6 ns and k_eff = 0.25, the divider ratio less the tap
* loading. Cfb is this corner's, and the current is the DAC's own from the bias cell.
let kout = 390.6e-9/(0.25*$cfb)
let lsb = ($i63 - $i0)/63
let ilsb = 1e9*lsb
let iunit = 1e9*lsb/2
let spos = 1e3*kout*$i63
let sneg = 1e3*kout*$i0
let lsbmv = 1e3*kout*lsb
let step = ($i32 - $i31)/lsb
let dnl = step - 1
let itot = 1e9*$icm
let cfbpf = 1e12*$cfb
let ioff = 1e9*($i63 + $i0)/2
echo "cfb_pf = $&cfbpf"
echo "i_lsb_na = $&ilsb"
echo "i_unit_na = $&iunit"
echo "lsb_mv = $&lsbmv"
echo "span_pos_mv = $&spos"
echo "span_neg_mv = $&sneg"
echo "step_mid_lsb = $&step"
echo "dnl_mid_lsb = $&dnl"
echo "i_cm_na = $&itot"
echo "i_offset_na = $&ioff"
echo "i_bit0_na = $bit0"
echo "i_bit1_na = $bit1"
echo "i_bit2_na = $bit2"
echo "i_bit3_na = $bit3"
echo "i_bit4_na = $bit4"
echo "i_bit5_na = $bit5"
.endc
.end
