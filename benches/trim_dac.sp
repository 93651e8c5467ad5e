Trim DAC: unit current, output-referred span and mid-code DNL
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/trimdac.spice
.param vdd=1.8
.param vddh=3.3

vvdd vdd 0 {vdd}
vvss vss 0 0

* ib_dac: 1 uA sunk through an nfet mirror, standing in for the bias cell
iref vdd nref 1u
rref nref nbias 10k
xmb1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2 ib nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* summing nodes held at vcm_ota through 100 ohm, current read in the sources
vvgp vgps 0 0.3
vvgn vgns 0 0.3
rvgp vgp vgps 100
rvgn vgn vgns 100

* code inputs through 1 kohm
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

xdut c0 c1 c2 c3 c4 c5 vgp vgn ib vdd vss trimdac

.control
op
let vsup = v(vdd)
set vd = $&vsup

* code 0
let idiff = vvgn#branch - vvgp#branch
set i0 = $&idiff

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
* current puts on int1, with T = 390.6 ns, k_eff = 0.25 and Cfb = 2.0 pF.
let kout = 390.6e-9/(0.25*2.0e-12)
let lsb = ($i63 - $i0)/63
let ilsb = 1e9*lsb
let iunit = 1e9*lsb/2
let spos = 1e3*kout*$i63
let sneg = 1e3*kout*$i0
let lsbmv = 1e3*kout*lsb
let dnl = ($i32 - $i31)/lsb - 1
let itot = 1e9*$icm
echo "i_lsb_na = $&ilsb"
echo "i_unit_na = $&iunit"
echo "lsb_mv = $&lsbmv"
echo "span_pos_mv = $&spos"
echo "span_neg_mv = $&sneg"
echo "dnl_mid_lsb = $&dnl"
echo "i_total_na = $&itot"
.endc
.end
