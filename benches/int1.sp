int1 charge transfer over the input range, phases from pulse sources
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice
.include ../cells/int1.spice
.include ../cells/int2.spice

.param vdd=1.8 vddh=3.3

* supplies from zero and bias current
vvdd vdd 0 pwl(0 0 1u {vdd})
vvddh vddh 0 pwl(0 0 1u {vddh})
iibias vdd ibias 10u
xbias ibias ib1 ib2 ibdac vcm_ota vcm_in vdd 0 bias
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

* input through 1 kohm per side, stepped during p2 once the chain has settled from power-up
* (24 periods). The order walks y1 to about +-0.68 V and back, so the steps are checked
* over the output swing.
vinp sinp 0 pwl(0.0n 0.9 9183.8n 0.9 9184.8n 0.6 12308.6n 0.6 12309.6n 0.75 13089.8n 0.75 13090.8n 1.05 13871.0n 1.05 13872.0n 1.2 20511.2n 1.2 20512.2n 0.9 21292.4n 0.9 21293.4n 0.9 22073.6n 0.9 22074.6n 0.9 22854.8n 0.9 22855.8n 0.9)
vinn sinn 0 pwl(0.0n 0.9 9183.8n 0.9 9184.8n 0.9 12308.6n 0.9 12309.6n 0.9 13089.8n 0.9 13090.8n 0.9 13871.0n 0.9 13872.0n 0.9 20511.2n 0.9 20512.2n 1.2 21292.4n 1.2 21293.4n 1.05 22073.6n 1.05 22074.6n 0.75 22854.8n 0.75 22855.8n 0.6)
rinp sinp inp 1k
rinn sinn inn 1k

* taps held equal through the divider's Thevenin resistance
vtap stap 0 0.4
rfbp stap fbp 5.6k
rfbn stap fbn 5.6k

* first integrator
xint1 inp inn fbp fbn vgp vgn y1p y1n vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh 0 vdd vddh 0 int1
xota1 vgp vgn y1p y1n p1 p2 p1dh p2dh ib1 vcm_in vdd vddh 0 ota1

* second integrator as the next stage
xint2 y1p y1n vg2p vg2n y2p y2n vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh 0 int2
xota2 vg2p vg2n y2p y2n p1 p2 p1dh p2dh ib2 vcm_in vdd vddh 0 ota2

* summer branches Ca1 and Ca2 in p2, 0.5 pF each to a node near vcm_ota
xs1p y1p p2dh s1p 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs1n y1n p2dh s1n 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc1p s1p vcm_ota sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc1n s1n vcm_ota sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xs2p y2p p2dh s2p 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n y2n p2dh s2n 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc2p s2p vcm_ota sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xc2n s2n vcm_ota sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* estimated wire loads
cwy1p y1p 0 30f
cwy1n y1n 0 30f
cwgp vgp 0 30f
cwgn vgn 0 30f

.save v(y1p) v(y1n) v(inp) v(inn) v(vgp) v(vgn)
.options acct
.tran 0.5n 24217.2n 0 2n

* The ideal step of y1 is -Cin/Cint1 times the sampled input difference. Cin and Cint1 are
* 3 and 12 identical kit MIM units, so the ratio is 0.25 at every corner.
.control
run
rusage totiter traniter accept rejected trantime
let y1 = v(y1p) - v(y1n)
let din = v(inp) - v(inn)
let vgcm = (v(vgp) + v(vgn)) / 2
let ycm = (v(y1p) + v(y1n)) / 2
let worst = 0
let worstcm = 0
let worstabs = 0
let cmmin = 10
let cmmax = -10
let m = 24
while m < 61
  let ta = m * 390.6e-9 + 190e-9
  let tb = ta + 390.6e-9
  let tc = ta + 190e-9
  meas tran ya find y1 at=$&ta
  meas tran yb find y1 at=$&tb
  meas tran dn find din at=$&ta
  meas tran cm find vgcm at=$&tc
  let ideal = -0.25 * dn
  let err = 100 * abs((yb - ya - ideal) / ideal)
  let eabs = 1e6 * abs(yb - ya - ideal)
  if eabs > worstabs
    let worstabs = eabs
  end
  if err > worst
    let worst = err
    let worstcm = cm
  end
  if cm < cmmin
    let cmmin = cm
  end
  if cm > cmmax
    let cmmax = cm
  end
  let m = m + 1
end
echo "cte_max_pct = $&worst"
echo "incm_worst_v = $&worstcm"
echo "incm_min_v = $&cmmin"
echo "incm_max_v = $&cmmax"
echo "cte_max_uv = $&worstabs"
meas tran y1cm find ycm at=$&tb
echo "y1_cm_v = $&y1cm"
.endc
.end
