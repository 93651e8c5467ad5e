* bordrive_4ohm load: 4 ohm speaker and the bridge leg of 30 units
.param speaker_ohm=4
.include ../cells/bridge_leg_4ohm.spice

* gate driver's partner-sense length, in um, and width of its weak and replica turn-off devices
* against the 8 ohm part's
* With twice the gate load at VDDH 4.5 V the 8 ohm driver's gaps fell to 0.3 ns at full current
* and below zero at 35 mA and ff_cold. Twice the turn-off width and 6 um sense devices keep 1.7 ns
* or more at ff_cold. The 8 ohm part keeps its driver, because there a later sense let the clamp
* on the off gate join too late when both legs switch at once.
.param sense_length=6
.param turn_off_scale=2

* gate driver high-side clamp: 1.5 times the 15-unit leg's; at 1 the high-side gate rose 0.304 V
* above VDDH at ss_cold while the node slewed past VDDH
.param clamp_scale=1.5
