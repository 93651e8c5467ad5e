* bordrive load: 8 ohm speaker, and the part's own cells for the shared testbenches
.param speaker_ohm=8

* gate driver and bridge leg of the top cell and the block testbenches
.subckt part_gatedrive in other run hs_gate ls_gate out vdd vddh vss lockout
xpart in other run hs_gate ls_gate out vdd vddh vss lockout gatedrive
.ends part_gatedrive

.subckt part_leg hs_gate ls_gate out vddh vss
xpart hs_gate ls_gate out vddh vss bridge_leg
.ends part_leg
