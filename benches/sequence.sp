bordrive power-up sequence: one supply 20 us late, zero input
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/clockgen.spice
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/int1.spice
.include ../cells/int2.spice
.include ../cells/summer.spice
.include ../cells/strongarm.spice
.include ../cells/trimdac.spice
.include ../cells/gatedrive.spice
.include ../cells/bridge_unit.spice
.include ../cells/bridge_leg.spice
.include ../cells/divider.spice
.include ../cells/bordrive.spice

.param vddh=3.3
.param period=390.625n vcm=0.9
* vddh_first = 1 brings VDDH up 20 us before VDD, 0 the reverse
.param vddh_first=1
.param vdd_delay={20u*vddh_first} vddh_delay={20u*(1-vddh_first)}

* supplies, 5 us ramps from zero
vsupply_l supply_l 0 pwl(0 0 {vdd_delay} 0 {vdd_delay+5u} {vdd})
rsupply_l supply_l vdd 0.1
vsupply_h supply_h 0 pwl(0 0 {vddh_delay} 0 {vddh_delay+5u} {vddh})
rsupply_h supply_h vddh 0.05

* clock from a buffer on VDD, as the SoC's clock tree would drive it
vclk clks 0 pulse(0 1.8 0 1n 1n {period/2-1n} {period})
xclkn clkb clks 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclkp clkb clks vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk2n clkd clkb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclk2p clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rclk clkd clk 200
iib 0 ibias 10u

* zero input through 1 kohm on each side
vin ins 0 {vcm}
rinp ins inp 1k
rinn ins inn 1k

* trim at mid-code 32, cal low
rcal cal 0 10k
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 0 10k
rt3 trim3 0 10k
rt4 trim4 0 10k
rt5 trim5 vdd 10k

xdut inp inn clk ibias cal trim0 trim1 trim2 trim3 trim4 trim5 qp qn outp outn vdd vddh 0 bordrive

* speaker
rload outp load_mid 8
lload load_mid load_end 20u
vload load_end outn 0
cqp qp 0 20f
cqn qn 0 20f

* Without VDD each level shifter settles by mismatch, and in about half of power-ups one leg
* would go high and the other low. The two shifters start in opposite states to stand for
* that case.
.ic v(xdut.xdrivea.shift)=0.3 v(xdut.xdrivea.shift_b)=0 v(xdut.xdriveb.shift)=0 v(xdut.xdriveb.shift_b)=0.3

.options klu method=gear
.tran 2n 26u 0 10n
.save v(vdd) v(vddh) i(vload)

.control
run
let load_abs = abs(i(vload))
meas tran peak max load_abs from=0 to=24.5u
let peak_ma = peak * 1000
echo "peak_load_ma = $&peak_ma"
.endc
.end
