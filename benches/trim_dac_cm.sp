Trim DAC: OTA1 input common mode and y1 step at the end codes, clocked first integrator
.include ../cells/trimdac.spice
.include ../cells/clockgen.spice
.include ../cells/bias.spice
.include ../cells/int1.spice
.include ../cells/ota1.spice
.param vdd=1.8
.param vddh=3.3
.param period=390.625n
.param tcode0={68*period+120n} tcode63={74*period+120n}

vvdd vdd 0 {vdd}
vvss vss 0 0

* Summing-node links, opened for the clocked runs
vvgp vgps 0 0.3
vvgn vgns 0 0.3
rvgp vgp vgps 100
rvgn vgn vgns 100

* Code inputs through 1 kohm. The two sequence sources in series take the run from code 32
* to code 0 and then to code 63.
vc0 c0s seqlow 0
vc1 c1s seqlow 0
vc2 c2s seqlow 0
vc3 c3s seqlow 0
vc4 c4s seqlow 0
vc5 c5s seqhigh {vdd}
vseqlow seqlow 0 pwl(0 0 {tcode63} 0 {tcode63+1n} {vdd})
vseqhigh seqhigh 0 pwl(0 0 {tcode0} 0 {tcode0+1n} {-vdd} {tcode63} {-vdd} {tcode63+1n} 0)
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k

* The DAC works into the first integrator, clocked for the common-mode runs
vvddh vddh 0 {vddh}
vclk clks 0 pulse(0 {vdd} 20n 1n 1n {period/2-1n} {period})
rclk clks clk 200
iib 0 ibias 10u
xclock clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh vss clockgen
xbias ibias ib_ota1 ib_ota2 ib_bias vcm_ota vcm_in vdd vss bias
xmota2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The DAC's reference comes from the bias cell in every run. The last run cuts it to give the
* summing-node common mode without DAC current.
rdac ib_bias ib_dac 1

* input shorted inside by cal, as during trim
vinp sinp 0 0.9
vinn sinn 0 0.9
rinp sinp inp 1k
rinn sinn inn 1k
rcal cal vdd 10k

* Taps held equal through the divider's Thevenin resistance, so the loop is open and
* y1 ramps by about 13 mV a period at the end codes.
vtap stap 0 {0.125*vddh}
rfbp stap fbp 5.6k
rfbn stap fbn 5.6k

xint1 inp inn fbp fbn vgp vgn y1p y1n vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh cal vdd vddh vss int1
xota1 vgp vgn y1p y1n p1 p2 p1dh p2dh ib_ota1 vcm_in vdd vddh vss ota1
xdut c0 c1 c2 c3 c4 c5 vgp vgn ib_dac vdd vss trimdac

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
* OTA1 input common mode at the end of p2 and the y1 step per period. The summing-node
* common mode settles with a time constant of 8 to 10 periods from an operating point that
* can sit a volt away, so code 32 runs for 68 periods before it is read, then code 0 and
* code 63 follow for 6 periods each. A second run with the DAC current cut gives the
* reference over the same 68 periods.
op
save v(vgp) v(vgn) v(y1p) v(y1n) v(p2)
alter rvgp = 1e12
alter rvgn = 1e12
let half = v(vdd)/2
set th = $&half

tran 1n 31.3u 0 5n
let icm = (v(vgp) + v(vgn))/2
let y1 = v(y1p) - v(y1n)
foreach first 66 72 78
  let cmsum = 0
  foreach offset 0 1 2 3
    let n = $first + $offset
    meas tran tk when v(p2)=$th fall=$&n
    let tsk = tk - 2n
    meas tran cmk find icm at=$&tsk
    let cmsum = cmsum + cmk
  end
  let cmmean = cmsum/4
  if $first = 66
    set cm32 = $&cmmean
  end
  if $first = 72
    set cm0 = $&cmmean
  end
  if $first = 78
    set cm63 = $&cmmean
  end
end
foreach first 70 76
  let n = $first + 5
  meas tran tstart when v(p2)=$th fall=$first
  meas tran tend when v(p2)=$th fall=$&n
  let tsa = tstart - 2n
  let tsb = tend - 2n
  meas tran ystart find y1 at=$&tsa
  meas tran yend find y1 at=$&tsb
  let step = 1e3*(yend - ystart)/5
  if $first = 70
    set step0 = $&step
  end
  if $first = 76
    set step63 = $&step
  end
end

alter rdac = 1e12
tran 1n 26.6u 0 5n
let icm = (v(vgp) + v(vgn))/2
let cmsum = 0
foreach n 66 67 68 69
  meas tran tk when v(p2)=$th fall=$n
  let tsk = tk - 2n
  meas tran cmk find icm at=$&tsk
  let cmsum = cmsum + cmk
end
let cmoff = cmsum/4
set cmoff = $&cmoff

let shift0 = 1e3*abs($cm0 - $cm32)
let shift63 = 1e3*abs($cm63 - $cm32)
let shift = shift0
if shift63 > shift0
  let shift = shift63
end
let shiftdac = 1e3*($cm32 - $cmoff)
echo "icm_code32_v = $cm32"
echo "icm_code0_v = $cm0"
echo "icm_code63_v = $cm63"
echo "cm_shift_mv = $&shift"
echo "icm_dac_off_v = $cmoff"
echo "cm_dac_shift_mv = $&shiftdac"
echo "y1_step_code0_mv = $step0"
echo "y1_step_code63_mv = $step63"
rusage traniter trantime tranpoints accept rejected
.endc
.end
