* ota2: fully differential folded cascode, PMOS input, switched-capacitor CMFB
.subckt ota2 inp inn outp outn p1 p2 p1dh p2dh ib vcm vdd vddh vss

* bias
* W/L 2/1 pfet unit, 5 uA from ib
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpbn nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode W/L 0.5/3 sets the NMOS cascode gates about 2 Vov above a Vgs
xmpbc ncas ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmncd ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58
* weak diode W/L 0.5/2 does the same for the PMOS cascodes
xmnbc pcas nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpcd pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail and input pair
* 4 units, 20 uA
xmtail tail ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L 10/0.5: gm about 0.2 mS at 10 uA, body on source
xmin1 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmin2 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folding sinks, part fixed and part under CMFB
* W/L 1.1/1, set under the nominal 7.5 uA to keep cmc near nb
xmsinkp foldp nb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
xmsinkn foldn nb vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
* W/L 1.5/1, 7.5 uA, under CMFB
xmcmp foldp cmc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmcmn foldn cmc vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cascodes
* W/L 1/0.5 at 5 uA
xmncp outp ncas foldp vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmncn outn ncas foldn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* W/L 2/0.5 at 5 uA
xmpcp outp pcas topp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpcn outn pcas topn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* one unit, 5 uA per branch
xmtopp topp ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmtopn topn ib vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* switched-capacitor CMFB
* Cc holds the output common mode on cmc, Cs is refreshed to vcm - nb in p1 and
* shares with Cc in p2. Every switch is thick-oxide on the VDDH phases because the
* output side sits near 0.9 V and cmc near 0.7 V at ss_cold.
xccp outp cmc sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xccn outn cmc sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xcsp csap csbp sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcsn csan csbn sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xmsw1 csap p1dh vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsw2 csbp p1dh nb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsw3 csan p1dh vcm vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsw4 csbn p1dh nb vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsw5 csap p2dh outp vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsw6 csbp p2dh cmc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsw7 csan p2dh outn vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmsw8 csbn p2dh cmc vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends ota2
