bordrive loop: 0.5 V DC input, supplies ramped from zero, clock from 10 us, 132 periods
.include harness.inc
* The clock arrives about 5 us after both supplies are up, once the VDD-absent hold has let go, so
* the start is also a restart from a clock absent since power-up.
* 132 periods: 26 before the clock, 26 for the output and the speaker current to settle, and the 80
* of the window that loop_post.py reads. A clocked period costs about 1,350 Newton iterations at tt,
* most of them in the 25 ns after each rising clock edge and the 10 ns after each falling one, where
* the edges of the clock generator, comparators, drivers and bridge follow one another; a period
* before the clock costs a tenth of that, so the run's cost is its clocked periods.
.param vin=0.5 clock_start={26*period} periods=132

* 0.5 V differential DC input through 1 kohm on each side
vinp input_p 0 {vcm+vin/2}
vinn input_n 0 {vcm-vin/2}
rinp input_p inp 1k
rinn input_n inn 1k

* trim at mid-code 32, cal low
rcal cal 0 10k
rt0 trim0 0 10k
rt1 trim1 0 10k
rt2 trim2 0 10k
rt3 trim3 0 10k
rt4 trim4 0 10k
rt5 trim5 vdd 10k

* KLU is about 1.4 times faster here than the default solver. Gear integration, because the
* trapezoidal rule rings through the comparators' regeneration and scrambles their decisions.
.options klu method=gear
* Device bypass: a device whose terminal voltages moved less than the convergence tolerances keeps
* its last evaluation. It keeps this deck's figures and cuts its CPU time; in the block decks it
* moved operating points, so it is set here and not for the whole configuration (doc/failures.rst).
.options bypass=1
.tran 1n {periods*period} 0 10n
.save v(outp) v(outn) v(speaker) i(vspeaker) v(vdd) v(vddh) v(vdd_source) v(vddh_source) i(vvdd) i(vvddh) v(clk) v(xdut.strobe)
+ v(xdut.hsa) v(xdut.lsa) v(xdut.hsb) v(xdut.lsb) v(xdut.vgp) v(xdut.vgn) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm_ota)

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter traniter tranpoints accept rejected trantime loadtime
let vload = v(speaker) - v(outn)
let psupply = -(v(vdd_source)*i(vvdd) + v(vddh_source)*i(vvddh))
wrdata loop.txt v(outp) v(outn) vload i(vspeaker) psupply v(vdd) v(vddh) v(clk) v(xdut.strobe) v(xdut.hsa) v(xdut.lsa) v(xdut.hsb) v(xdut.lsb) v(xdut.vgp) v(xdut.vgn) v(xdut.v2p) v(xdut.v2n) v(xdut.vcm_ota)
.endc
.end
