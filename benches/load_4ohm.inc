* bordrive_4ohm load: 4 ohm speaker and the bridge leg of 30 units
.param speaker_ohm=4
.include ../cells/bridge_leg_4ohm.spice
