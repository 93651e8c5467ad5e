* Bridge leg of 15 units, the 8 ohm load

.subckt bridge_leg hs_gate ls_gate out vddh vss

* 15 units give 0.97 ohm through a path at tt and about 1.45 ohm at ss_hot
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

.ends bridge_leg
