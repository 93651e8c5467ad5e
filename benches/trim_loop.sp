bordrive trim direction: cal asserted, trim code 63 or 0, 180 periods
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
.param period=390.625n ramp=5u vcm=0.9
* code 63 with trim_high = 1, code 0 with trim_high = 0
.param trim_high=1

* supplies ramped from zero
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddh vddh 0 pwl(0 0 {ramp} {vddh})

* clock and bias from the bench, started once the supplies are up
vclk clks 0 pulse(0 {vdd} {13*period} 1n 1n {period/2-1n} {period})
rclk clks clk 200
iib 0 ibias pwl(0 0 {ramp} 10u)

* input at its common mode; cal shorts it inside
vin ins 0 {vcm}
rinp ins inp 1k
rinn ins inn 1k
vcal cals 0 pwl(0 0 {ramp} {vdd})
rcal cals cal 1k

* trim code from the bench, one bit a source
vt0 t0s 0 pwl(0 0 {ramp} {trim_high*vdd})
vt1 t1s 0 pwl(0 0 {ramp} {trim_high*vdd})
vt2 t2s 0 pwl(0 0 {ramp} {trim_high*vdd})
vt3 t3s 0 pwl(0 0 {ramp} {trim_high*vdd})
vt4 t4s 0 pwl(0 0 {ramp} {trim_high*vdd})
vt5 t5s 0 pwl(0 0 {ramp} {trim_high*vdd})
rt0 t0s trim0 1k
rt1 t1s trim1 1k
rt2 t2s trim2 1k
rt3 t3s trim3 1k
rt4 t4s trim4 1k
rt5 t5s trim5 1k

xdut inp inn clk ibias cal trim0 trim1 trim2 trim3 trim4 trim5 qp qn outp outn vdd vddh 0 bordrive

* speaker
lspk outp spk 20u
rspk spk outn 8
cqp qp 0 20f
cqn qn 0 20f

.options klu method=gear
.tran 1n {180*period} 0 10n
.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
run
wrdata trim.txt v(outp) v(outn)
.endc
.end
