* Bipolar binary trim DAC, nfet unit sinks steered between the OTA1 summing nodes
.subckt trimdac code0 code1 code2 code3 code4 code5 vgp vgn ib vdd vss

* Every ratio-setting device is made of W/L 8/7 fingers, inside one model bin whatever nf is.

* input diode, 37 fingers at 27 nA
xmpd ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=296 l=7 nf=37 ad=42.92 as=42.92 pd=308.44 ps=308.44
* reference into the unit diode, one finger
xmpr dn ib vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Common-mode return, 4 fingers into each summing node. Together they source the 64 units
* that the sinks draw, so the DAC adds no common-mode current to the summing nodes.
xmpcp vgp ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=7 nf=4 ad=4.64 as=4.64 pd=33.74 ps=33.74
xmpcn vgn ib vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=7 nf=4 ad=4.64 as=4.64 pd=33.74 ps=33.74

* unit diode, 8 fingers, gate buffered
* The units' gate carries about 10 pF, which the 26 nA reference alone would slew for tens of us
* after power-up, so a follower drives it. The follower is native to keep dn within 0.2 V of gn:
* the diode's drain then sits near the units' drains and the reference pfet keeps its headroom
* at ss_cold. Cdn goes to VDD so dn rises with the supply and gn comes up at once, and its
* 0.8 pF keeps the loop stable at ff_cold.
xmnd dn gn vss vss sky130_fd_pr__nfet_01v8 w=64 l=7 nf=8 ad=9.28 as=9.28 pd=66.9 ps=66.9
xmnf vdd dn gn vss sky130_fd_pr__nfet_03v3_nvt w=20 l=0.7 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ native follower, about 20 uA
xrnf gn vss vss sky130_fd_pr__res_high_po_0p35 l=16  $ follower load, 18 kohm
xcdn dn vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* bit 0
xmu0 d0 gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xms0p d0 cr0 vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms0n d0 cb0 vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 1
xmu1 d1 gn vss vss sky130_fd_pr__nfet_01v8 w=16 l=7 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xms1p d1 cr1 vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms1n d1 cb1 vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 2
xmu2 d2 gn vss vss sky130_fd_pr__nfet_01v8 w=32 l=7 nf=4 ad=4.64 as=4.64 pd=33.74 ps=33.74
xms2p d2 cr2 vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms2n d2 cb2 vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 3
xmu3 d3 gn vss vss sky130_fd_pr__nfet_01v8 w=64 l=7 nf=8 ad=9.28 as=9.28 pd=66.9 ps=66.9
xms3p d3 cr3 vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms3n d3 cb3 vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 4
xmu4 d4 gn vss vss sky130_fd_pr__nfet_01v8 w=128 l=7 nf=16 ad=18.56 as=18.56 pd=133.22 ps=133.22
xms4p d4 cr4 vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms4n d4 cb4 vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bit 5
xmu5 d5 gn vss vss sky130_fd_pr__nfet_01v8 w=256 l=7 nf=32 ad=37.12 as=37.12 pd=265.86 ps=265.86
xms5p d5 cr5 vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xms5n d5 cb5 vgn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* half-LSB offset unit, always from vgp
xmuo doff gn vss vss sky130_fd_pr__nfet_01v8 w=8 l=7 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmso doff vdd vgp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ same drop as a bit switch

* code buffers
xmi0an cb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi0ap cb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi0bn cr0 cb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi0bp cr0 cb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1an cb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1ap cb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi1bn cr1 cb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi1bp cr1 cb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2an cb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2ap cb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi2bn cr2 cb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi2bp cr2 cb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3an cb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3ap cb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi3bn cr3 cb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi3bp cr3 cb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi4an cb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4ap cb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi4bn cr4 cb4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi4bp cr4 cb4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi5an cb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi5ap cb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmi5bn cr5 cb5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmi5bp cr5 cb5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends trimdac
