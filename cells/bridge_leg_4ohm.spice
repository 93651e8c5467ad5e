* Bridge leg of the 4 ohm part

.subckt bridge_leg_4ohm hs_gate ls_gate out vddh vss

* twice the 8 ohm leg for the same losses at twice the current: 1.25 ohm at ss_hot
xcore hs_gate ls_gate out vddh vss bridge_leg units=30

.ends bridge_leg_4ohm
