bordrive loop: 0.5 V DC input, supplies ramped from zero, 300 periods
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
.param period=390.625n ramp=5u vin=0.5 vcm=0.9

* supplies ramped from zero
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddh vddh 0 pwl(0 0 {ramp} {vddh})

* clock and bias from the bench, started once the supplies are up
vclk clks 0 pulse(0 {vdd} {13*period} 1n 1n {period/2-1n} {period})
rclk clks clk 200
iib 0 ibias pwl(0 0 {ramp} 10u)

* 0.5 V differential DC input through 1 kohm on each side
vinp ins 0 {vcm+vin/2}
vinn inns 0 {vcm-vin/2}
rinp ins inp 1k
rinn inns inn 1k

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
lspk outp spk 20u
rspk spk outn 8
cqp qp 0 20f
cqn qn 0 20f

* KLU is about 1.4 times faster here than the default solver. Gear integration, because the
* trapezoidal rule rings through the comparators' regeneration and scrambles their decisions.
.options klu method=gear
.tran 1n {300*period} 0 10n
.save v(outp) v(outn) v(spk) v(vdd) v(vddh) i(vvdd) i(vvddh) v(xdut.strobe)
+ v(xdut.hsa) v(xdut.lsa) v(xdut.hsb) v(xdut.lsb) v(xdut.vgp) v(xdut.vgn)

.control
set wr_singlescale
set wr_vecnames
run
let vload = v(spk) - v(outn)
let psupply = -(v(vdd)*i(vvdd) + v(vddh)*i(vvddh))
wrdata loop.txt v(outp) v(outn) vload psupply v(vdd) v(vddh) v(xdut.strobe) v(xdut.hsa) v(xdut.lsa) v(xdut.hsb) v(xdut.lsb) v(xdut.vgp) v(xdut.vgn)
.endc
.end
