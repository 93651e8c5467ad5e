bordrive bridge path resistance at full load current
.include ../cells/bridge_leg.spice
.include ../cells/bridge_leg_4ohm.spice
.param vdd=1.8
.param vddh=3.3

* supply
vsupply supply 0 {vddh}
rsupply supply vddh 0.01

* gates held as the gate driver leaves them in state +1
vhigh gate_high 0 {vddh}
rhs_a gate_high_a 0 100
rls_a ls_a 0 100
rhs_b gate_high hs_b 100
rls_b gate_high ls_b 100
xleg_a gate_high_a ls_a outp vddh 0 part_leg
xleg_b hs_b ls_b outn vddh 0 part_leg

* load, with the bench sink setting the current of 1.5 V in the speaker (280 mW in 8 ohm)
.param load_current={1.5/speaker_ohm}
.csparam load_current={load_current}
rload outp load_mid {speaker_ohm}
lload load_mid load_end 20u
iforce load_end outn {load_current}

.control
op
let ron = (v(vddh) - v(outp) + v(outn)) / load_current
let rp = (v(vddh) - v(outp)) / load_current
let rn = v(outn) / load_current
echo "ron_ohm = $&ron"
echo "rp_ohm = $&rp"
echo "rn_ohm = $&rn"
.endc
.end
