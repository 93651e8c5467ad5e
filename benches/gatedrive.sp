bordrive gate drivers on the bridge, three-level pattern
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/gatedrive.spice
.include ../cells/bridge_unit.spice
.include ../cells/bridge_leg.spice
.include ../cells/divider.spice
.param vdd=1.8
.param vddh=3.3
.param period=390.625n
.param start=2u

* supplies, ramped from zero
vsupply_l supply_l 0 pwl(0 0 1u {vdd})
rsupply_l supply_l vdd 0.1
vsupply_h supply_h 0 pwl(0 0 1u {vddh})
rsupply_h supply_h vddh 0.05

* latch outputs: +1, 0, -1, 0 twice, each state one period, through kit inverters
vpattern_a pattern_a 0 pwl(0 {vdd} {start} {vdd} {start+1n} 0 {start+period} 0 {start+period+1n} {vdd}
+ {start+4*period} {vdd} {start+4*period+1n} 0 {start+5*period} 0 {start+5*period+1n} {vdd})
vpattern_b pattern_b 0 pwl(0 {vdd} {start+2*period} {vdd} {start+2*period+1n} 0 {start+3*period} 0
+ {start+3*period+1n} {vdd} {start+6*period} {vdd} {start+6*period+1n} 0 {start+7*period} 0
+ {start+7*period+1n} {vdd})
xlatch_an in_a pattern_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_ap in_a pattern_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_bn in_b pattern_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_bp in_b pattern_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* drivers and legs, with ammeters in the leg supplies for shoot-through
xgate_a in_a hs_a ls_a outp vdd vddh 0 gatedrive
xgate_b in_b hs_b ls_b outn vdd vddh 0 gatedrive
vtop_a vddh top_a 0
vbottom_a bottom_a 0 0
vtop_b vddh top_b 0
vbottom_b bottom_b 0 0
xleg_a hs_a ls_a outp top_a bottom_a bridge_leg
xleg_b hs_b ls_b outn top_b bottom_b bridge_leg

* load and feedback divider
rload outp load_mid 8
lload load_mid outn 20u
xdivider outp outn fbp fbn 0 divider

.tran 0.1n 5.3u 0 0.5n
.save v(in_a) v(in_b) v(outp) v(outn) v(hs_a) v(ls_a) v(hs_b) v(ls_b) v(vdd) v(vddh)
+ i(vtop_a) i(vbottom_a) i(vtop_b) i(vbottom_b)

.control
run
meas tran vdd_level find v(vdd) at=1.9u
meas tran vddh_level find v(vddh) at=1.9u
let drive_a = v(vddh) - v(hs_a)
let drive_b = v(vddh) - v(hs_b)
let in_half = vdd_level / 2
let out_half = vddh_level / 2
let period = 390.625e-9
let dead_min = 1
let delay_max = 0

* input rising edges: in_a at 0 and 4 periods, in_b at 2 and 6
* input falling edges one period later
let k = 0
while k < 8
  let edge = 2e-6 + k * period - 5e-9
  let phase = k % 4
  if phase = 0
    meas tran t_in when v(in_a)=$&in_half rise=1 td=$&edge
    meas tran t_out when v(outp)=$&out_half rise=1 td=$&edge
    meas tran t_off when v(ls_a)=0.5 fall=1 td=$&edge
    meas tran t_on when drive_a=0.5 rise=1 td=$&edge
  end
  if phase = 1
    meas tran t_in when v(in_a)=$&in_half fall=1 td=$&edge
    meas tran t_out when v(outp)=$&out_half fall=1 td=$&edge
    meas tran t_off when drive_a=0.5 fall=1 td=$&edge
    meas tran t_on when v(ls_a)=0.5 rise=1 td=$&edge
  end
  if phase = 2
    meas tran t_in when v(in_b)=$&in_half rise=1 td=$&edge
    meas tran t_out when v(outn)=$&out_half rise=1 td=$&edge
    meas tran t_off when v(ls_b)=0.5 fall=1 td=$&edge
    meas tran t_on when drive_b=0.5 rise=1 td=$&edge
  end
  if phase = 3
    meas tran t_in when v(in_b)=$&in_half fall=1 td=$&edge
    meas tran t_out when v(outn)=$&out_half fall=1 td=$&edge
    meas tran t_off when drive_b=0.5 fall=1 td=$&edge
    meas tran t_on when v(ls_b)=0.5 rise=1 td=$&edge
  end
  let delay = t_out - t_in
  let dead = t_on - t_off
  if delay > delay_max
    let delay_max = delay
  end
  if dead < dead_min
    let dead_min = dead
  end
  let k = k + 1
end

* shoot-through: current through both devices of one leg at once
* This also counts the drain junction current while out slews (tens of mA), so it bounds the
* channel current from above. A leg conducting through both devices would show amperes.
let both_a = (i(vtop_a) + i(vbottom_a) - abs(i(vtop_a) - i(vbottom_a))) / 2
let both_b = (i(vtop_b) + i(vbottom_b) - abs(i(vtop_b) - i(vbottom_b))) / 2
let shoot = max(vecmax(both_a), vecmax(both_b))
let dead_ns = dead_min * 1e9
let delay_ns = delay_max * 1e9
echo "dead_min_ns = $&dead_ns"
echo "delay_max_ns = $&delay_ns"
echo "shoot_through_a = $&shoot"
.endc
.end
