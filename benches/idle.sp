bordrive idle: zero input with seeded noise, four starting states
.include harness.inc

* idle segments: 60 periods to start, then four of 40, each of the last three opened by a one-period
* input pulse that moves I1 by a quarter of a feedback step (VDDH/12 differential for one period)
.param settle=60 segment=40 kick={vddh/12}

* zero input through 1 kohm on each side, with seeded noise and the three quarter-step pulses
* The noise steps a quarter period after each clock edge, because a step at the same instant as
* a clock edge stops the run with a time step too small.
vinp input_p 0 {vcm}
vnoise input_p input_noisy trrandom(2 {period} {clock_start+period/4} {noise_sigma} 0)
vkick input_noisy input_kicked pwl(0 0 {(settle+segment)*period} 0 {(settle+segment)*period+1n} {kick}
+ {(settle+segment+1)*period} {kick} {(settle+segment+1)*period+1n} 0
+ {(settle+2*segment)*period} 0 {(settle+2*segment)*period+1n} {kick}
+ {(settle+2*segment+1)*period} {kick} {(settle+2*segment+1)*period+1n} 0
+ {(settle+3*segment)*period} 0 {(settle+3*segment)*period+1n} {kick}
+ {(settle+3*segment+1)*period} {kick} {(settle+3*segment+1)*period+1n} 0)
vinn input_n 0 {vcm}
rinp input_kicked inp 1k
rinn input_n inn 1k

* trim at mid-code 32, cal low
rcal cal 0 10k
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 0 10k
rt3 trim3 0 10k
rt4 trim4 0 10k
rt5 trim5 vdd 10k

* ngspice's default solver, not KLU: with the extracted int1 and ota1, KLU crawls through the
* supply ramp near VDD 0.7 V at about 0.1 ns a step, and the default solver crosses it in a few
* hundred points.
.options method=gear
.tran 1n {(settle+4*segment)*period} 0 10n
.save v(outp) v(outn) v(vddh) i(vvdd) i(vvddh)

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints accept rejected trantime loadtime
let isupply = -(i(vvdd) + i(vvddh))
wrdata idle.txt v(outp) v(outn) v(vddh) isupply
.endc
.end
