* Trim DAC held for its DC currents: summing nodes at vcm_ota, codes set by alter
vvdd vdd 0 {vdd}
vvss vss 0 0

* summing nodes held at vcm_ota through 100 ohm, the current read in the sources
vvgp vgps 0 0.3
vvgn vgns 0 0.3
rvgp vgp vgps 100
rvgn vgn vgns 100

* code inputs through 1 kohm, their levels set by alter
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
vc5 c5s 0 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k

* reference from the bias cell, the OTA currents into diodes as their mirrors take them
iib 0 ibias 10u
xbias ibias ib_ota1 ib_ota2 ib_dac vcm_ota vcm_in vdd vss bias
xmota1 ib_ota1 ib_ota1 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmota2 ib_ota2 ib_ota2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdut c0 c1 c2 c3 c4 c5 vgp vgn ib_dac vdd vss trimdac

* Cfb units as drawn in int1, for the span
vcfb cfa 0 dc 0 ac 1
xcfb1 cfa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfb2 cfa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfb3 cfa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcfb4 cfa vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
