* bias: ibias mirrors and the two common-mode references
.subckt bias ibias ib_ota1 ib_ota2 ib_dac vcm_ota vcm_in vdd vss

* input diode, 10 fingers of W/L 2/4 at 1 uA each
* Every mirror uses the same finger so the ratios hold despite narrow-width effects. L = 4 keeps
* ib_dac within a few percent while the DAC diode's drop swings the mirror's drain over corners.
xmn0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8

* consumer mirrors
xmn1 ib_ota1 ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
xmn2 ib_ota2 ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9
xmn3 ib_dac ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vcm_ota: 10 uA into 30 kohm
xmn4 pdiode ibias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8
xmp0 pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1 vcm_ota pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrota vcm_ota vss vss sky130_fd_pr__res_high_po_0p35 l=27

* vcm_in: VDD/2 divider, 18 uA at 1.8 V
xrin1 vdd vcm_in vss sky130_fd_pr__res_high_po_0p35 l=45
xrin2 vcm_in vss vss sky130_fd_pr__res_high_po_0p35 l=45

* decoupling, about 19 pF on each reference
xcota1 vcm_ota vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcota2 vcm_ota vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcota3 vcm_ota vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcota4 vcm_ota vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcota5 vcm_ota vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcota6 vcm_ota vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin1 vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin2 vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin3 vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin4 vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin5 vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xcin6 vcm_in vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
.ends bias
