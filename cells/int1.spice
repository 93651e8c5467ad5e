* int1: first integrator network (Cin, Cfb, Cint1 and their switches)
.subckt int1 inp inn fbp fbn vgp vgn outp outn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh cal vdd vddh vss

* cal level shifter to VDDH
xmcali_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcali_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmlsn1 calbh cal vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlsn2 calh calb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmlsp1 calbh calh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlsp2 calh calbh vddh vddh sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input sampling, gated by cal
* Two thick nfets in series AND p1dh with the shifted cal, so the gates never need a
* VDDH logic gate. W/L 8/0.5 each: about 0.5 kohm in series at ss_cold.
xmsinp1 inpa p1dh inp vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsinp2 lin_p calbh inpa vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsinn1 inna p1dh inn vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsinn2 lin_n calbh inna vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmscp1 calpa p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmscp2 lin_p calh calpa vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmscn1 calna p1dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmscn2 lin_n calh calna vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cin left plates back to vcm_in in p2
xmscmp lin_p p2dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmscmn lin_n p2dh vcm_in vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cin, 3 units a side
* Top plates (first terminal) on the summing side for every capacitor here, so the bottom
* plates' substrate capacitance loads the driven left plates and not the OTA input.
xccinp1 rin_p lin_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccinp2 rin_p lin_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccinp3 rin_p lin_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccinn1 rin_n lin_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccinn2 rin_n lin_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccinn3 rin_n lin_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* Cin right plates
xmrin1 rin_p p1 vcm_ota vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrin2 rin_n p1 vcm_ota vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrin3 rin_p p2 vgp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrin4 rin_n p2 vgn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tap sampling, then the two Cfb left plates shorted in p2
xmstp lfb_p p1dh fbp vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstn lfb_n p1dh fbn vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmssh lfb_p p2dh lfb_n vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cfb, 4 units a side
xccfbp1 rfb_p lfb_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccfbp2 rfb_p lfb_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccfbp3 rfb_p lfb_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccfbp4 rfb_p lfb_p sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccfbn1 rfb_n lfb_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccfbn2 rfb_n lfb_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccfbn3 rfb_n lfb_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xccfbn4 rfb_n lfb_n sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* Cfb right plates, crossed: fbp charge goes to vgn
xmrfb1 rfb_p p1 vcm_ota vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrfb2 rfb_n p1 vcm_ota vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrfb3 rfb_p p2 vgn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrfb4 rfb_n p2 vgp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cint1, 12 units a side
xcintp1 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp2 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp3 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp4 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp5 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp6 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp7 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp8 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp9 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp10 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp11 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintp12 vgp outn sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn1 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn2 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn3 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn4 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn5 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn6 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn7 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn8 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn9 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn10 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn11 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
xcintn12 vgn outp sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends int1
