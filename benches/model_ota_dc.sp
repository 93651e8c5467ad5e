model bench: OTA1 and OTA2 DC gain in p2 and input offset, each in unity feedback
.include ../cells/bias.spice
.include ../cells/ota1.spice
.include ../cells/ota2.spice

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
iibias vdd ibias 10u
xbias ibias ib1 ib2 ibdac vcm_ota vcm_in vdd 0 bias
xmdac ibdac ibdac vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* held in p2
vp1 p1 0 0
vp1dh p1dh 0 0
vp2 p2 0 {vdd}
vp2dh p2dh 0 {vddh}

* Each input is its crossed output less vcm_in plus vcm_ota at DC, through 1 GH, so the operating
* point is the offset's and the 10 Hz AC drive through 1 F sees the open loop. A sample's offset
* times the gain would rail an open-loop OTA with its inputs tied.
xota1 inp1 inn1 outp1 outn1 p1 p2 p1dh p2dh ib1 vcm_in vdd vddh 0 ota1
bfbp1 fbp1 0 v = v(outn1) - v(vcm_in) + v(vcm_ota)
bfbn1 fbn1 0 v = v(outp1) - v(vcm_in) + v(vcm_ota)
lfbp1 fbp1 inp1 1e9
lfbn1 fbn1 inn1 1e9
cacp1 inp1 acp 1
cacn1 inn1 acn 1

xota2 inp2 inn2 outp2 outn2 p1 p2 p1dh p2dh ib2 vcm_in vdd vddh 0 ota2
bfbp2 fbp2 0 v = v(outn2) - v(vcm_in) + v(vcm_ota)
bfbn2 fbn2 0 v = v(outp2) - v(vcm_in) + v(vcm_ota)
lfbp2 fbp2 inp2 1e9
lfbn2 fbn2 inn2 1e9
cacp2 inp2 acp 1
cacn2 inn2 acn 1

vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac 0.5 180

* The CMFB node floats in a static phase, so a servo through 1 GH holds each output common mode
* at vcm_in. A higher cmc lowers the output common mode.
bcm1 cmset1 0 v = 0.6 + 100*((v(outp1) + v(outn1))/2 - v(vcm_in))
lcm1 cmset1 xota1.cmc 1e9
bcm2 cmset2 0 v = 0.6 + 100*((v(outp2) + v(outn2))/2 - v(vcm_in))
lcm2 cmset2 xota2.cmc 1e9

.control
op
let vos = v(inp1) - v(inn1)
echo "ota1_vos = $&vos"
let vos = v(inp2) - v(inn2)
echo "ota2_vos = $&vos"
let error = (v(outp1) + v(outn1))/2 - v(vcm_in)
echo "ota1_cm_error = $&error"
let error = (v(outp2) + v(outn2))/2 - v(vcm_in)
echo "ota2_cm_error = $&error"
ac lin 1 10 10
let gain = abs((v(outp1) - v(outn1))/(v(inp1) - v(inn1)))
echo "ota1_gain = $&gain"
let gain = abs((v(outp2) - v(outn2))/(v(inp2) - v(inn2)))
echo "ota2_gain = $&gain"
.endc
.end
