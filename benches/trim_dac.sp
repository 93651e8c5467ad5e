Trim DAC: bit currents, output-referred span and mid-code step
.include ../cells/trimdac.spice
.include ../cells/bias.spice
.param vdd=1.8

.include trim_dac_dc.inc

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
