OTA1 input offset from the first integrator's drift with cal asserted
.include ../cells/clockgen.spice
.include ../cells/bias.spice
.include ../cells/int1.spice
.include ../cells/ota1.spice
.param vdd=1.8
.param vddh=3.3
.param period=390.625n

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vvss vss 0 0

* clock and bias
vclk clks 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
rclk clks clk 200
iib 0 ibias 10u
xclock clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh vss clockgen
xbias ibias ib_ota1 ib_ota2 ib_dac vcm_ota vcm_in vdd vss bias
xmota2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58

* input shorted inside by cal, taps equal through the divider's Thevenin resistance
vin sin 0 0.9
rinp sin inp 1k
rinn sin inn 1k
rcal cal vdd 10k
vtap stap 0 {0.125*vddh}
rfbp stap fbp 5.6k
rfbn stap fbn 5.6k

* The trim DAC is left out, so y1 drifts only by the offset of OTA1 and int1's switches.
xint1 inp inn fbp fbn vgp vgn y1p y1n vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh cal vdd vddh vss int1
xota1 vgp vgn y1p y1n p1 p2 p1dh p2dh ib_ota1 vcm_in vdd vddh vss ota1

* next stage: int2 sampling in p1, summer branch in p2 (reset in p1), both 0.5 pF
xms2p y1p p1dh s2p vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2n y1n p1dh s2n vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms2s s2p p2dh s2n vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcs2p s2p vcm_ota sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcs2n s2n vcm_ota sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xmsap y1p p2dh sap vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsan y1n p2dh san vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrp sap p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsrn san p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsap sap vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsan san vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

.options acct
.control
save v(y1p) v(y1n) v(p2) v(vdd)
tran 1n 12.0u 0 5n
meas tran vdv find v(vdd) at=1u
let half = vdv/2
set th = $&half
let y1 = v(y1p) - v(y1n)

* y1 at the end of p2, over 20 periods after 10 for the CMFB to settle
meas tran tstart when v(p2)=$th fall=10
meas tran tend when v(p2)=$th fall=30
let tsa = tstart - 2n
let tsb = tend - 2n
meas tran ystart find y1 at=$&tsa
meas tran yend find y1 at=$&tsb
let step = (yend - ystart)/20

* Each period moves (Cin + Cfb) Vos onto Cint, 7 and 12 units, and the loop refers Vos to
* the output by (Cin + Cfb)/(k Cfb) = 7.
let vos = 1e3*step*12/7
let vosout = 7*vos
let stepuv = 1e6*step
echo "y1_step_uv = $&stepuv"
echo "vos_mv = $&vos"
echo "vos_out_mv = $&vosout"
rusage traniter trantime tranpoints accept rejected
.endc
.end
