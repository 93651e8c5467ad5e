* bordrive_4ohm load: 4 ohm speaker and the bridge leg of 30 units
.param speaker_ohm=4
.include ../cells/bridge_leg_4ohm.spice

* gate driver's partner-sense length, in um
* At VDDH 4.5 V and with twice the gate load the 2 um sense let the dead time fall to 0.3 ns at tt.
* The 4 um devices trip nearer the rails and later. The 8 ohm part keeps 2 um, because there the
* later sense let the clamp on the off gate join too late when both legs switch at once.
.param sense_length=4
