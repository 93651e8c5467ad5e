bordrive power-up sequence, each supply 20 us late in turn
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gatedrive.spice
.include ../cells/bridge_unit.spice
.include ../cells/bridge_leg.spice
.include ../cells/divider.spice
.param vdd=1.8
.param vddh=3.3
.param vdd_delay=20u
.param vddh_delay=0

* supplies, 5 us ramps from zero
vsupply_l supply_l 0 pwl(0 0 {vdd_delay} 0 {vdd_delay+5u} {vdd})
rsupply_l supply_l vdd 0.1
vsupply_h supply_h 0 pwl(0 0 {vddh_delay} 0 {vddh_delay+5u} {vddh})
rsupply_h supply_h vddh 0.05

* latch outputs on VDD, both asking for the leg high
xlatch_an in_a 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_ap in_a 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_bn in_b 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_bp in_b 0 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drivers, legs, load and divider
xgate_a in_a hs_a ls_a outp vdd vddh 0 gatedrive
xgate_b in_b hs_b ls_b outn vdd vddh 0 gatedrive
xleg_a hs_a ls_a outp vddh 0 bridge_leg
xleg_b hs_b ls_b outn vddh 0 bridge_leg
rload outp load_mid 8
lload load_mid load_end 20u
vload load_end outn 0
xdivider outp outn fbp fbn 0 divider

* Without VDD both shifters are left to settle by mismatch, and in about half of power-ups
* one leg goes high and the other low. The two shifters start in opposite states to stand
* for that case.
.ic v(xgate_a.shift)=0.3 v(xgate_a.shift_b)=0 v(xgate_b.shift)=0 v(xgate_b.shift_b)=0.3

.tran 2n 26u 0 20n
.save v(vdd) v(vddh) i(vload)

.control
* VDDH first
run
let load_abs = abs(i(vload))
meas tran peak_vddh_first max load_abs from=0 to=24.5u
let first_h = peak_vddh_first * 1000
echo "peak_vddh_first_ma = $&first_h"
* VDD first
alterparam vdd_delay=0
alterparam vddh_delay=20u
reset
run
let load_abs = abs(i(vload))
meas tran peak_vdd_first max load_abs from=0 to=24.5u
let first_l = peak_vdd_first * 1000
echo "peak_vdd_first_ma = $&first_l"
let peak = max(tran1.first_h, first_l)
echo "peak_load_ma = $&peak"
.endc
.end
