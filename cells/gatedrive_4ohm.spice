* Gate driver of the 4 ohm part, for the 30-unit leg

.subckt gatedrive_4ohm in other run hs_gate ls_gate out vdd vddh vss lockout

* With twice the gate load at VDDH 4.5 V the 8 ohm driver's gaps fell to 0.3 ns at full current
* and below zero at 35 mA and ff_cold. Twice the turn-off width and 6 um sense devices keep 1.7 ns
* or more at ff_cold. The 8 ohm part keeps its own driver, because there a later sense let the
* clamp on the off gate join too late when both legs switch at once.
* A high-side clamp of 1 times the 15-unit leg's let the high-side gate rise 0.304 V above VDDH
* at ss_cold while the node slewed past VDDH, so it is 1.5 times as wide.
xcore in other run hs_gate ls_gate out vdd vddh vss lockout gatedrive
+ sense_length=6 turn_off_scale=2 clamp_scale=1.5

.ends gatedrive_4ohm
