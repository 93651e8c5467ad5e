bordrive restart: clock absent from power-up, then 64 periods at 0.5 V DC input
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
.param period=390.625n ramp=2u vin=0.5 vcm=0.9
* The clock arrives a few microseconds after the VDD-absent hold has let go.
.param arrive=10u stop={arrive+64*period}
.csparam arrive={arrive} stop={stop}

* supplies ramped from zero
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddh vddh 0 pwl(0 0 {ramp} {vddh})

* clock held low until it arrives
vclk clks 0 pulse(0 {vdd} {arrive} 1n 1n {period/2-1n} {period})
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

* Gear integration, as in the loop bench, because the trapezoidal rule scrambles the comparators'
* regeneration.
.options acct klu method=gear
.tran 1n {stop} 0 10n
.save v(outp) v(outn) v(spk) v(vdd) v(vddh) v(clk) v(qp) v(qn)

.control
set wr_singlescale
set wr_vecnames
run
let current = (v(spk) - v(outn)) / 8
let current_abs = abs(current)
meas tran peak_load max current_abs from=0 to=$&arrive
let peak_ma = peak_load * 1e3
echo "absent_peak_load_ma = $&peak_ma"

* latch outputs just before the clock arrives
let before = arrive - 10n
meas tran absent_qp find v(qp) at=$&before
meas tran absent_qn find v(qn) at=$&before
wrdata restart.txt v(outp) v(outn) v(clk)
rusage all
.endc
.end
