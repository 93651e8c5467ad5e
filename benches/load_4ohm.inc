* bordrive_4ohm load: 4 ohm speaker, and the part's own cells for the shared testbenches
.param speaker_ohm=4

* top cell that benches/harness.inc places, 1 for bordrive_4ohm
.param part_4ohm=1

* gate driver and bridge leg of the block testbenches
.subckt part_gatedrive in other run hs_gate ls_gate out vdd vddh vss
xpart in other run hs_gate ls_gate out vdd vddh vss gatedrive_4ohm
.ends part_gatedrive

.subckt part_leg hs_gate ls_gate out vddh vss
xpart hs_gate ls_gate out vddh vss bridge_leg_4ohm
.ends part_leg
