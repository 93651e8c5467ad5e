bordrive trim direction: whole loop with cal asserted at trim code 63 or 0
.include harness.inc
* code 63 with trim_high = 1, code 0 with trim_high = 0
.param trim_high=1

* input at its common mode; cal shorts it inside
vin input 0 {vcm}
rinp input inp 1k
rinn input inn 1k
vcal cal_source 0 pwl(0 0 {ramp} {vdd})
rcal cal_source cal 1k

* trim code from the bench, one source for all bits
vtrim trim_source 0 pwl(0 0 {ramp} {trim_high*vdd})
rt0 trim_source trim0 1k
rt1 trim_source trim1 1k
rt2 trim_source trim2 1k
rt3 trim_source trim3 1k
rt4 trim_source trim4 1k
rt5 trim_source trim5 1k

.options klu method=gear
* 132 periods, as the loop deck runs: the mean over the last 80 (trim_loop_post.py)
.tran 1n {132*period} 0 10n
.save v(outp) v(outn)

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints accept rejected trantime loadtime
wrdata trim.txt v(outp) v(outn)
.endc
.end
