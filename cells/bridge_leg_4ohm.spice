* Bridge leg of 30 units, the 4 ohm load

.subckt bridge_leg hs_gate ls_gate out vddh vss

* twice the 8 ohm leg for the same losses at twice the current: 1.25 ohm at ss_hot
xu1 hs_gate ls_gate out vddh vss bridge_unit
xu2 hs_gate ls_gate out vddh vss bridge_unit
xu3 hs_gate ls_gate out vddh vss bridge_unit
xu4 hs_gate ls_gate out vddh vss bridge_unit
xu5 hs_gate ls_gate out vddh vss bridge_unit
xu6 hs_gate ls_gate out vddh vss bridge_unit
xu7 hs_gate ls_gate out vddh vss bridge_unit
xu8 hs_gate ls_gate out vddh vss bridge_unit
xu9 hs_gate ls_gate out vddh vss bridge_unit
xu10 hs_gate ls_gate out vddh vss bridge_unit
xu11 hs_gate ls_gate out vddh vss bridge_unit
xu12 hs_gate ls_gate out vddh vss bridge_unit
xu13 hs_gate ls_gate out vddh vss bridge_unit
xu14 hs_gate ls_gate out vddh vss bridge_unit
xu15 hs_gate ls_gate out vddh vss bridge_unit
xu16 hs_gate ls_gate out vddh vss bridge_unit
xu17 hs_gate ls_gate out vddh vss bridge_unit
xu18 hs_gate ls_gate out vddh vss bridge_unit
xu19 hs_gate ls_gate out vddh vss bridge_unit
xu20 hs_gate ls_gate out vddh vss bridge_unit
xu21 hs_gate ls_gate out vddh vss bridge_unit
xu22 hs_gate ls_gate out vddh vss bridge_unit
xu23 hs_gate ls_gate out vddh vss bridge_unit
xu24 hs_gate ls_gate out vddh vss bridge_unit
xu25 hs_gate ls_gate out vddh vss bridge_unit
xu26 hs_gate ls_gate out vddh vss bridge_unit
xu27 hs_gate ls_gate out vddh vss bridge_unit
xu28 hs_gate ls_gate out vddh vss bridge_unit
xu29 hs_gate ls_gate out vddh vss bridge_unit
xu30 hs_gate ls_gate out vddh vss bridge_unit

.ends bridge_leg
