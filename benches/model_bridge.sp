model bench: bridge on-resistance and body diode, the threshold ladder, the speaker resistance
.include ../cells/bridge_leg.spice
.include ../cells/bridge_leg_4ohm.spice
.include ../cells/summer.spice

vsupply supply 0 {vddh}
rsupply supply vddh 0.01
vvdd vdd 0 {vdd}

* state +1 for the on-resistance, then both legs open for the body diodes
vhsa hsa 0 0
vlsa lsa 0 0
vhsb hsb 0 {vddh}
vlsb lsb 0 {vddh}
xlega hsa lsa outp vddh 0 part_leg
xlegb hsb lsb outn vddh 0 part_leg

* the load current at 1.5 V across the configuration's speaker
rload outp load_mid {speaker_ohm}
lload load_mid load_sense 20u
vsense load_sense load_end 0
iforce load_end outn {1.5/speaker_ohm}

* VDDH draw of the summer's threshold ladder, phases held in p1
vp1 p1 0 {vdd}
vp1d p1d 0 {vdd}
vp1dh p1dh 0 {vddh}
vp2 p2 0 0
vp2d p2d 0 0
vp2dh p2dh 0 0
vladder vddh ladder 0
xsum y y y y y y 0 0 cpp cpn cnp cnn ref ref p1 p1d p2 p2d p1dh p2dh vdd ladder 0 summer
vy y 0 0.9
vref ref 0 0.3

* the speaker resistance alone
vspeaker speaker 0 1
rspeaker speaker 0 {speaker_ohm}

.control
op
let rhs = (v(vddh) - v(outp))/i(vsense)
let rls = v(outn)/i(vsense)
let draw = i(vladder)
let ratio = v(xsum.vtap)/v(ladder)
let ohm = -1/vspeaker#branch
echo "ron_hs = $&rhs"
echo "ron_ls = $&rls"
echo "ladder_current = $&draw"
echo "vth_ratio = $&ratio"
echo "speaker_ohm = $&ohm"
alter vhsa dc = {vddh}
op
let diode = -v(outp)
echo "diode = $&diode"
.endc
.end
