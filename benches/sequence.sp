bordrive power-up sequence: one supply 20 us late, zero input with seeded noise
.include harness.inc
* vddh_first = 1 brings VDDH up 20 us before VDD, 0 the reverse
.param vddh_first=1
.param vdd_delay={20u*vddh_first} vddh_delay={20u*(1-vddh_first)} clock_start=0

* zero input through 1 kohm on each side, with the idle bench's seeded noise
vinp input_p 0 {vcm}
vnoise input_p input_noisy trrandom(2 {period} {period/4} {noise_sigma} 0)
vinn input_n 0 {vcm}
rinp input_noisy inp 1k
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
.tran 2n 26u 0 10n
.save v(vdd) v(vddh) i(vspeaker)

.control
run
rusage totiter traniter tranpoints accept rejected trantime loadtime
let load_abs = abs(i(vspeaker))
meas tran peak max load_abs from=0 to=24.5u
let peak_ma = peak * 1000
echo "peak_load_ma = $&peak_ma"
.endc
.end
