* Bridge feedback divider with filtered taps

.subckt divider outp outn fbp fbn vss

* Every resistor is the same 1.41 x 2.42 um res_high_po unit (835 ohm at tt), so k holds
* over the sheet corners. The narrow 0p35 unit can't go below about 1 kohm.

* outp: 26 units to the tap, 21.7 kohm
xrtp1 outp rp_1 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp2 rp_1 rp_2 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp3 rp_2 rp_3 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp4 rp_3 rp_4 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp5 rp_4 rp_5 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp6 rp_5 rp_6 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp7 rp_6 rp_7 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp8 rp_7 rp_8 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp9 rp_8 rp_9 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp10 rp_9 rp_10 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp11 rp_10 rp_11 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp12 rp_11 rp_12 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp13 rp_12 rp_13 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp14 rp_13 rp_14 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp15 rp_14 rp_15 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp16 rp_15 rp_16 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp17 rp_16 rp_17 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp18 rp_17 rp_18 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp19 rp_18 rp_19 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp20 rp_19 rp_20 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp21 rp_20 rp_21 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp22 rp_21 rp_22 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp23 rp_22 rp_23 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp24 rp_23 rp_24 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp25 rp_24 rp_25 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtp26 rp_25 fbp vss sky130_fd_pr__res_high_po_1p41 l=2.42

* fbp: 9 units to vss, 7.5 kohm
xrbp1 fbp sp_1 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbp2 sp_1 sp_2 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbp3 sp_2 sp_3 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbp4 sp_3 sp_4 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbp5 sp_4 sp_5 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbp6 sp_5 sp_6 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbp7 sp_6 sp_7 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbp8 sp_7 sp_8 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbp9 sp_8 vss vss sky130_fd_pr__res_high_po_1p41 l=2.42

* fbp filter: 17 x 1.86 pF gives 31.6 pF, tau = 5.6 kohm x 31 pF = 0.45 T
xcfp1 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp2 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp3 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp4 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp5 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp6 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp7 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp8 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp9 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp10 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp11 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp12 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp13 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp14 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp15 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp16 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfp17 vss fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4

* outn: 26 units to the tap, 21.7 kohm
xrtn1 outn rn_1 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn2 rn_1 rn_2 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn3 rn_2 rn_3 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn4 rn_3 rn_4 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn5 rn_4 rn_5 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn6 rn_5 rn_6 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn7 rn_6 rn_7 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn8 rn_7 rn_8 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn9 rn_8 rn_9 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn10 rn_9 rn_10 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn11 rn_10 rn_11 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn12 rn_11 rn_12 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn13 rn_12 rn_13 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn14 rn_13 rn_14 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn15 rn_14 rn_15 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn16 rn_15 rn_16 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn17 rn_16 rn_17 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn18 rn_17 rn_18 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn19 rn_18 rn_19 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn20 rn_19 rn_20 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn21 rn_20 rn_21 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn22 rn_21 rn_22 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn23 rn_22 rn_23 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn24 rn_23 rn_24 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn25 rn_24 rn_25 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrtn26 rn_25 fbn vss sky130_fd_pr__res_high_po_1p41 l=2.42

* fbn: 9 units to vss, 7.5 kohm
xrbn1 fbn sn_1 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbn2 sn_1 sn_2 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbn3 sn_2 sn_3 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbn4 sn_3 sn_4 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbn5 sn_4 sn_5 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbn6 sn_5 sn_6 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbn7 sn_6 sn_7 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbn8 sn_7 sn_8 vss sky130_fd_pr__res_high_po_1p41 l=2.42
xrbn9 sn_8 vss vss sky130_fd_pr__res_high_po_1p41 l=2.42

* fbn filter: 17 x 1.86 pF gives 31.6 pF, tau = 5.6 kohm x 31 pF = 0.45 T
xcfn1 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn2 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn3 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn4 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn5 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn6 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn7 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn8 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn9 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn10 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn11 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn12 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn13 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn14 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn15 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn16 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4
xcfn17 vss fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30.4

.ends divider
