bordrive idle: zero input with the circuit's own input noise, four starting states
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
* input-referred noise, white to fs/2: sigma = 8 x the in-band rms of the noise bench's estimate
* referred to the input (about 25 uVrms), so 200 uV a clock period
.param noise_sigma=200u
* idle segments: 60 periods to start, then four of 40, each of the last three opened by a one-period
* input pulse that moves I1 by a quarter of a feedback step (VDDH/12 differential for one period)
.param settle=60 segment=40 kick={vddh/12}

* supplies ramped from zero
vvdd vdd 0 pwl(0 0 {ramp} {vdd})
vvddh vddh 0 pwl(0 0 {ramp} {vddh})

* clock and bias from the bench, started once the supplies are up
vclk clks 0 pulse(0 {vdd} {13*period} 1n 1n {period/2-1n} {period})
rclk clks clk 200
iib 0 ibias pwl(0 0 {ramp} 10u)

* zero input through 1 kohm on each side, with seeded noise and the three quarter-step pulses
vinp ins 0 {vcm}
vnoise ins insn trrandom(2 {period} {period/4} {noise_sigma} 0)
vkick insn insk pwl(0 0 {(settle+segment)*period} 0 {(settle+segment)*period+1n} {kick}
+ {(settle+segment+1)*period} {kick} {(settle+segment+1)*period+1n} 0
+ {(settle+2*segment)*period} 0 {(settle+2*segment)*period+1n} {kick}
+ {(settle+2*segment+1)*period} {kick} {(settle+2*segment+1)*period+1n} 0
+ {(settle+3*segment)*period} 0 {(settle+3*segment)*period+1n} {kick}
+ {(settle+3*segment+1)*period} {kick} {(settle+3*segment+1)*period+1n} 0)
vinn inns 0 {vcm}
rinp insk inp 1k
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

.options klu method=gear
.tran 1n {(settle+4*segment)*period} 0 10n
.save v(outp) v(outn) v(vddh) i(vvdd) i(vvddh)

.control
set wr_singlescale
set wr_vecnames
run
let isupply = -(i(vvdd) + i(vvddh))
wrdata idle.txt v(outp) v(outn) v(vddh) isupply
.endc
.end
