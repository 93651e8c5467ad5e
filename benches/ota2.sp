ota2 loop gain with the second integrator held in p1 and in p2
.include ../cells/bias.spice
.include ../cells/ota2.spice
.include ../cells/int2.spice

.param vdd=1.8 vddh=3.3
* sel = 1 holds p1, sel = 0 holds p2
.param sel=1

* supplies and bias current
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
iibias vdd ibias 10u
xbias ibias ib1 ib2 ibdac vcm_ota vcm_in vdd 0 bias
* mirror loads for the unused outputs
xml1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xml3 ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phases held static
vp1 p1s 0 {vdd*sel}
vp1d p1ds 0 {vdd*sel}
vp1dh p1dhs 0 {vddh*sel}
vp2 p2s 0 {vdd*(1-sel)}
vp2d p2ds 0 {vdd*(1-sel)}
vp2dh p2dhs 0 {vddh*(1-sel)}
rp1 p1s p1 100
rp1d p1ds p1d 100
rp1dh p1dhs p1dh 100
rp2 p2s p2 100
rp2d p2ds p2d 100
rp2dh p2dhs p2dh 100

* y1 at its common mode, through about the first OTA's output resistance in closed loop
vy1 sy1 0 0.9
ry1p sy1 y1p 1k
ry1n sy1 y1n 1k

* second integrator and OTA, loop broken at the OTA inputs
* The summing nodes hold no DC of their own in a static phase, so huge inductors give them
* and the OTA inputs vcm_ota at DC. The injection capacitors drive the OTA inputs in AC.
xint2 y1p y1n vgp vgn outp outn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh 0 int2
xota ginp ginn outp outn p1 p2 p1dh p2dh ib2 vcm_in vdd vddh 0 ota2
lsump vgp vcm_ota 1e9
lsumn vgn vcm_ota 1e9
lginp ginp vcm_ota 1e9
lginn ginn vcm_ota 1e9
cinjp ginp injp 1
cinjn ginn injn 1
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac 0.5 180

* The CMFB node floats in a static phase: it is set at DC by a bench source through a huge
* inductor, searched so that the output common mode equals vcm.
lcm xota.cmc cmset 1e9
vcmset cmset 0 0.6

* summer branch in p2: the two 0.33 pF Ca2 plates of each y2 node in series with the rest of
* their comparator inputs, 0.54 pF to vcm_ota
xsap outp p2dh sap 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsan outn p2dh san 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcap sap vcm_ota sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3
xcan san vcm_ota sky130_fd_pr__cap_mim_m3_1 w=16.3 l=16.3

* estimated wire loads
cwop outp 0 20f
cwon outn 0 20f
cwsp vgp 0 20f
cwsn vgn 0 20f

.control
foreach ph 1 0
  alterparam sel = $ph
  reset
  set lo = 0.2
  set hi = 1.4
  let k = 0
  repeat 28
    let mid = ($lo + $hi) / 2
    alter vcmset = $&mid
    op
    let mid = ($lo + $hi) / 2
    if (v(outp) + v(outn)) / 2 > v(vcm_in)
      set lo = "$&mid"
    else
      set hi = "$&mid"
    end
    destroy
  end
  op
  let ocm = (v(outp) + v(outn)) / 2
  let icm = v(ginp)
  let cmoff = 1000 * (v(cmset) - v(xota.nb))
  set cmoff$ph = "$&cmoff"
  set cm$ph = "$&ocm"
  set icm$ph = "$&icm"
  ac dec 40 10 3g
  let t = -(v(vgp) - v(vgn)) / (v(ginp) - v(ginn))
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  let a = db((v(outp) - v(outn)) / (v(ginp) - v(ginn)))
  meas ac ugf when tdb = 0
  meas ac phu find tph when tdb = 0
  meas ac adc find a at = 10
  meas ac t10 find tdb at = 10
  meas ac ph100m find tph at = 100e6
  let pm = 180 + phu
  let uf = ugf / 1e6
  set pm$ph = "$&pm"
  set ugf$ph = "$&uf"
  set a$ph = "$&adc"
  destroy
end
let pm1 = $pm1
let pm2 = $pm0
let pmmin = pm1
if pm2 < pm1
  let pmmin = pm2
end
let gmin = $a1
if $a0 < $a1
  let gmin = $a0
end
echo "gain_db = $&gmin"
echo "ugf_mhz = $ugf1"
echo "ugf_p2_mhz = $ugf0"
echo "pm_deg = $&pmmin"
echo "pm_p1_deg = $pm1"
echo "pm_p2_deg = $pm0"
echo "outcm_v = $cm1"
echo "outcm_p2_v = $cm0"
echo "incm_v = $icm1"
echo "cmfb_offset_mv = $cmoff1"
.endc
.end
