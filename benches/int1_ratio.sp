int1 Cin:Cfb ratio by charge transfer through the drawn network
.include ../cells/bias.spice
.include ../cells/int1.spice

.param vdd=1.8 vddh=3.3

* supplies from zero and the references from the bias cell
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddh vddh 0 pwl(0 0 1u {vddh})
iibias vdd ibias 10u
xbias ibias ib1 ib2 ibdac vcm_ota vcm_in vdd 0 bias
xml1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xml2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xml3 ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phases, T = 390.6 ns, 1 ns edges through 100 ohm
vp1 p1s 0 pulse(0 {vdd} 3n 1n 1n 188n 390.6n)
vp1d p1ds 0 pulse(0 {vdd} 3n 1n 1n 190n 390.6n)
vp1dh p1dhs 0 pulse(0 {vddh} 3n 1n 1n 190n 390.6n)
vp2 p2s 0 pulse(0 {vdd} 198n 1n 1n 187n 390.6n)
vp2d p2ds 0 pulse(0 {vdd} 198n 1n 1n 189n 390.6n)
vp2dh p2dhs 0 pulse(0 {vddh} 198n 1n 1n 189n 390.6n)
rp1 p1s p1 100
rp1d p1ds p1d 100
rp1dh p1dhs p1dh 100
rp2 p2s p2 100
rp2d p2ds p2d 100
rp2dh p2dhs p2dh 100
vcal cals 0 0
rcal cals cal 100

* Steps given in p2 of the cycle before: a rest cycle, +-0.4 V on the input, +-0.4 V
* on the taps, a rest cycle. Input through 1 kohm a side, taps through the divider's
* Thevenin resistance.
vinp sinp 0 pwl(0.0n 0.9 4546.6n 0.9 4547.6n 1.1 4937.2n 1.1 4938.2n 0.7 5327.8n 0.7 5328.8n 0.9)
vinn sinn 0 pwl(0.0n 0.9 4546.6n 0.9 4547.6n 0.7 4937.2n 0.7 4938.2n 1.1 5327.8n 1.1 5328.8n 0.9)
vfbp sfbp 0 pwl(0.0n 0.4 5327.8n 0.4 5328.8n 0.6 5718.4n 0.6 5719.4n 0.2 6109.0n 0.2 6110.0n 0.4)
vfbn sfbn 0 pwl(0.0n 0.4 5327.8n 0.4 5328.8n 0.2 5718.4n 0.2 5719.4n 0.6 6109.0n 0.6 6110.0n 0.4)
rinp sinp inp 1k
rinn sinn inn 1k
rfbp sfbp fbp 5.6k
rfbn sfbn fbn 5.6k

xint1 inp inn fbp fbn vgp vgn y1p y1n vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh cal vdd vddh 0 int1

* Integrating amplifier of the bench, a gain of 1e4 a side about vcm_ota. Its finite
* gain scales both transfers alike, so it drops out of the ratio. The 10 Gohm across
* Cint1 only sets the operating point (time constant 60 ms).
vocm ocm 0 0.9
eampp y1n ocm vcm_ota vgp 1e4
eampn y1p ocm vcm_ota vgn 1e4
rdcp vgp y1n 10G
rdcn vgn y1p 10G

.options chgtol=1e-18 vntol=1e-9 acct
* differential output, a probe only
eyd yd 0 y1p y1n 1
.save v(yd)
.tran 0.5n 6650n 0 2n

* y1 near the end of each p2, where every left plate sits at vcm_in or at the taps'
* midpoint whatever the step, so a left plate's direct coupling to a summing node
* adds nothing from one sample to the next, as in the loop at DC
.meas tran y_rest find v(yd) at=4666.6n
.meas tran y_inpos find v(yd) at=5057.2n
.meas tran y_inneg find v(yd) at=5447.8n
.meas tran y_fbpos find v(yd) at=5838.4n
.meas tran y_fbneg find v(yd) at=6229.0n
.meas tran y_end find v(yd) at=6619.6n

* Both steps are 0.4 V, so the ratio is the input transfer over the tap transfer. Cin
* is 3 units and Cfb 4, so 0.75 nominal.
.meas tran ratio param='-((y_inpos - y_rest) - (y_inneg - y_inpos)) / ((y_fbpos - y_inneg) - (y_fbneg - y_fbpos))'
.meas tran ratio_error_pct param='100 * (ratio / 0.75 - 1)'
.meas tran gain_in param='((y_inpos - y_rest) - (y_inneg - y_inpos)) / 0.8'
.meas tran rest_step_mv param='1000 * (y_end - y_fbneg)'
.end
