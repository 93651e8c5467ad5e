* bordrive_4ohm load: 4 ohm speaker, and the part's own cells for the shared testbenches
.param speaker_ohm=4

* gate driver and bridge leg of the top cell and the block testbenches
.subckt part_gatedrive in other run hs_gate ls_gate out vdd vddh vss lockout
xpart in other run hs_gate ls_gate out vdd vddh vss lockout gatedrive_4ohm
.ends part_gatedrive

.subckt part_leg hs_gate ls_gate out vddh vss
xpart hs_gate ls_gate out vddh vss bridge_leg_4ohm
.ends part_leg
