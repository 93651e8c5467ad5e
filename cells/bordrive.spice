* bordrive top: second-order sigma-delta loop closed around its own three-level H-bridge
.subckt bordrive inp inn clk ibias cal trim0 trim1 trim2 trim3 trim4 trim5 qp qn outp outn vdd vddh vss

* clocks and references
xclock clk strobe p1 p1d p2 p2d p1dh p2dh vdd vddh vss clockgen
xwatch clk run vdd vss clockwatch
xbias ibias ib_ota1 ib_ota2 ib_dac vcm_ota vcm_in vdd vss bias

* first integrator, offset trim
xint1 inp inn fbp fbn vgp vgn y1p y1n vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh cal vdd vddh vss int1
xota1 vgp vgn y1p y1n p1 p2 p1dh p2dh ib_ota1 vcm_in vdd vddh vss ota1
xtrim trim0 trim1 trim2 trim3 trim4 trim5 vgp vgn ib_dac vdd vss trimdac

* second integrator
xint2 y1p y1n v2p v2n y2p y2n vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh vss int2
xota2 v2p v2n y2p y2n p1 p2 p1dh p2dh ib_ota2 vcm_in vdd vddh vss ota2

* summer and 1.5-bit quantizer
* y1 and y2 are taken crossed: both fall as the loop states I1 and I2 rise.
xsum y1n y1p y2n y2p inp inn fbp fbn cpp cpn cnp cnn vcm_ota vcm_in p1 p1d p2 p2d p1dh p2dh vdd vddh vss summer
xcmpp cpp cpn strobe qp qpb vdd vss strongarm
xcmpn cnp cnn strobe qn qnb vdd vss strongarm

* bridge and feedback divider
xlockout vdd vddh vss lockout uvlo
* The part's gate driver and leg (gatedrive and bridge_leg, or their 4 ohm cells) come from the
* configuration's load file, because the sign-off reads a deck's hierarchy from the deck alone.
xdrivea qp qn run hsa lsa outp vdd vddh vss lockout part_gatedrive
xdriveb qn qp run hsb lsb outn vdd vddh vss lockout part_gatedrive
xlega hsa lsa outp vddh vss part_leg
xlegb hsb lsb outn vddh vss part_leg
xdiv outp outn fbp fbn vss divider

* estimated wire loads, outside the drawn first integrator
cw_fbp fbp vss 30f
cw_fbn fbn vss 30f
cw_qp qp vss 20f
cw_qn qn vss 20f
.ends bordrive
