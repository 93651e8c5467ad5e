* ota1: fully differential folded cascode, PMOS input, switched-capacitor CMFB
.subckt ota1 inp inn outp outn p1 p2 p1dh p2dh ib vcm vdd vddh vss

* bias
* W/L 32/4 pfet unit, 10 uA from ib. Every pfet on ib is L = 4 for low 1/f in the top sources,
* and W = 32 keeps the top sources' Vdsat near 0.19 V at ss_hot for the output swing.
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpbn nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* diode W/L 1.25/3 puts ncas near 1.05 V at ss_hot, splitting the low-side headroom
* between the sinks and the NMOS cascodes
xmpbc ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmncd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=3 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* Diode W/L 2/1 at 10 uA keeps the top sources 25 to 50 mV out of triode over the corners.
* A much weaker diode can't carry 10 uA from 1.62 V, so pcas falls near ground and the
* cascodes take the top sources' headroom, which cost 1% of charge transfer at ss_hot.
xmnbc pcas nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail and input pair
* 8 units, 80 uA
xmtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=4 ad=74.24 as=74.24 pd=512.58 ps=512.58
* W/L 80/1 at 40 uA, 80 um2 for low 1/f, body on source
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xmin2 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* folding sinks, part fixed and part under CMFB
* W/L 18/4, 22.5 uA. L = 4 because the sinks' 1/f dominated the input noise at L = 1.
* Set under the nominal 30 uA because the PMOS mirrors run at a
* lower Vsd than their diode, so cmc stays near nb and the output common mode near vcm.
xmsinkp foldp nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
xmsinkn foldn nb vss vss sky130_fd_pr__nfet_01v8 w=18 l=4 ad=5.22 as=5.22 pd=36.58 ps=36.58
* W/L 24/4, 30 uA, under CMFB
xmcmp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58
xmcmn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58

* cascodes
* W/L 16/0.5 at 20 uA: low Vdsat for y1 down to 0.48 V at ss_hot
xmncp outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmncn outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* W/L 32/0.5 at 20 uA: low Vdsat for y1 up to 1.17 V at ss_hot
xmpcp outp pcas topp vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
xmpcn outn pcas topn vdd sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 2 units, 20 uA per branch, L = 4 for 1/f
xmtopp topp ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58
xmtopn topn ib vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=4 ad=18.56 as=18.56 pd=128.58 ps=128.58

* switched-capacitor CMFB
* Cc holds the output common mode on cmc, Cs is refreshed to vcm - nb in p1 and
* shares with Cc in p2. Every switch is thick-oxide on the VDDH phases because the
* output side sits near 0.9 V and cmc near 0.7 V at ss_cold.
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcsp csap csbp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsn csan csbn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xmsw1 csap p1dh vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw2 csbp p1dh nb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw3 csan p1dh vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw4 csbn p1dh nb vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw5 csap p2dh outp vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw6 csbp p2dh cmc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw7 csan p2dh outn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsw8 csbn p2dh cmc vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota1
