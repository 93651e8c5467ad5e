* ota1: fully differential folded cascode, PMOS input, switched-capacitor CMFB
.subckt ota1 inp inn outp outn p1 p2 p1dh p2dh ib vcm vdd vddh vss

* bias
* W/L 4/1 pfet unit, 10 uA from ib
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpbn nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak diode W/L 1/3 sets the NMOS cascode gates about 2 Vov above a Vgs
xmpbc ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode W/L 1/2 does the same for the PMOS cascodes
xmnbc pcas nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail and input pair
* 8 units, 80 uA
xmtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* W/L 40/0.5: gm about 0.8 mS at 40 uA, large area for low 1/f, body on source
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmin2 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sinks, part fixed and part under CMFB
* W/L 4.5/1, 22.5 uA. Set under the nominal 30 uA because the PMOS mirrors run at a
* lower Vsd than their diode, so cmc stays near nb and the output common mode near vcm.
xmsinkp foldp nb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmsinkn foldn nb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
* W/L 6/1, 30 uA, under CMFB
xmcmp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmcmn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascodes
* W/L 4/0.5 at 20 uA
xmncp outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncn outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* W/L 8/0.5 at 20 uA
xmpcp outp pcas topp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpcn outn pcas topn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 2 units, 20 uA per branch
xmtopp topp ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmtopn topn ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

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
