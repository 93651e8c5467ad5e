* bordrive load: 8 ohm speaker and the bridge leg of 15 units
.param speaker_ohm=8
.include ../cells/bridge_leg.spice

* gate driver's partner-sense length, in um
.param sense_length=2

* width of the gate driver's weak and replica turn-off devices, as drawn
.param turn_off_scale=1

* gate driver high-side clamp, against the one of the 15-unit leg
.param clamp_scale=1
