bordrive gate drivers on the bridge, hard and soft edges with load current each way
.include ../cells/clockwatch.spice
.include ../cells/gatedrive.spice
.include ../cells/gatedrive_4ohm.spice
.include ../cells/bridge_leg.spice
.include ../cells/bridge_leg_4ohm.spice
.include ../cells/divider.spice
.param vdd=1.8
.param vddh=3.3

* state times
* The VDD-absent hold lets go about 3 us after VDD, so the first state starts at 4 us.
* both = 0: a long +1 builds about 190 mA in the load, then 0, -1, 0, +1, 0 steps switch each leg
* against that current (B falls with outn held above VDDH, A rises with outp held below ground).
* A long -1 reverses the current and the same steps repeat with the legs' roles swapped.
* both = 1: a long +1, then -1 and +1 at once, so that both legs switch together against the load
* current with both nodes on body diodes; the same after a long -1.
.param both=0
.param step=150n build=2.3u reverse=3.2u
.param e1=4u e2={e1+build} e3={e2+step} e4={e2+2*step} e5={e2+3*step} e6={e2+4*step}
.param e7={e2+5*step} e8={e7+reverse} e9={e8+step} e10={e8+2*step} e11={e8+3*step}
.param e12={e8+4*step}
.param long=2.8u
.param f1=4u f2={f1+long} f3={f2+step} f4={f3+step} f5={f4+step} f6={f5+2*long} f7={f6+step}
.param f8={f7+step}
.param stop={both ? f8+step : e8+5*step}
* each input is high in three windows
.param a1={both ? f1 : e1} a2={both ? f2 : e2} a3={both ? f3 : e5} a4={both ? f4 : e6}
.param a5={both ? f6 : e9} a6={both ? f7 : e10}
.param b1={both ? f2 : e3} b2={both ? f3 : e4} b3={both ? f5 : e7} b4={both ? f6 : e8}
.param b5={both ? f7 : e11} b6={both ? f8 : e12}
.csparam e1={e1} e2={e2} e3={e3} e4={e4} e5={e5} e6={e6} e7={e7} e8={e8} e9={e9} e10={e10}
.csparam e11={e11} e12={e12} step={step} both={both} f3={f3} f7={f7}

* supplies, ramped from zero
vsupply_l supply_l 0 pwl(0 0 0.5u {vdd})
rsupply_l supply_l vdd 0.1
vsupply_h supply_h 0 pwl(0 0 0.5u {vddh})
rsupply_h supply_h vddh 0.05

* latch outputs through kit inverters
vpattern_a pattern_a 0 pwl(0 {vdd} {a1} {vdd} {a1+1n} 0 {a2} 0 {a2+1n} {vdd}
+ {a3} {vdd} {a3+1n} 0 {a4} 0 {a4+1n} {vdd} {a5} {vdd} {a5+1n} 0 {a6} 0 {a6+1n} {vdd})
vpattern_b pattern_b 0 pwl(0 {vdd} {b1} {vdd} {b1+1n} 0 {b2} 0 {b2+1n} {vdd}
+ {b3} {vdd} {b3+1n} 0 {b4} 0 {b4+1n} {vdd} {b5} {vdd} {b5+1n} 0 {b6} 0 {b6+1n} {vdd})
xlatch_an in_a pattern_a 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_ap in_a pattern_a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlatch_bn in_b pattern_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_bp in_b pattern_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* running 2.56 MHz clock for the clock-loss hold
vclk clks 0 pulse(0 {vdd} 0.2u 1n 1n 194.3n 390.6n)
rclk clks clk 200
xwatch clk run vdd 0 clockwatch

* drivers and legs, with ammeters in the leg supplies
xgate_a in_a in_b run hs_a ls_a outp vdd vddh 0 0 part_gatedrive
xgate_b in_b in_a run hs_b ls_b outn vdd vddh 0 0 part_gatedrive
vtop_a vddh top_a 0
vbottom_a bottom_a 0 0
vtop_b vddh top_b 0
vbottom_b bottom_b 0 0
xleg_a hs_a ls_a outp top_a bottom_a part_leg
xleg_b hs_b ls_b outn top_b bottom_b part_leg

* load and feedback divider
rload outp load_mid {speaker_ohm}
lload load_mid outn 20u
xdivider outp outn fbp fbn 0 divider

* The coupled glitch on the off device's gate lasts about 0.3 ns, so the step is held to 0.1 ns.
* Gear, as in the whole-chip benches, so that a leg switching against the load current would stall
* here too.
.options acct klu method=gear
.tran 0.1n {stop} 0 0.1n
.save v(in_a) v(in_b) v(outp) v(outn) v(hs_a) v(ls_a) v(hs_b) v(ls_b) v(vdd) v(vddh)
+ i(vtop_a) i(vbottom_a) i(vtop_b) i(vbottom_b) i(lload)

.control
run
meas tran vdd_level find v(vdd) at=0.75u
meas tran vddh_level find v(vddh) at=0.75u
let in_half = vdd_level / 2
let out_half = vddh_level / 2
let stop_time = time[length(time) - 1]

* load current at the two hard edges of each direction
let at_forward = e2 + 2 * step
let at_reverse = e8 + 2 * step
if both
  let at_forward = f3
  let at_reverse = f7
end
meas tran load_forward find i(lload) at=$&at_forward
meas tran load_reverse find i(lload) at=$&at_reverse
let forward_ma = load_forward * 1e3
let reverse_ma = load_reverse * 1e3

* input to bridge edge
* Edges k = 0..11 follow the pattern A rise, A fall, B rise, B fall.
let delay_max = 0
if both = 0
compose edges values $&e1 $&e2 $&e3 $&e4 $&e5 $&e6 $&e7 $&e8 $&e9 $&e10 $&e11 $&e12
let k = 0
while k < 12
  let edge = edges[k] - 5e-9
  let phase = k % 4
  if phase = 0
    meas tran t_in when v(in_a)=$&in_half rise=1 td=$&edge
    meas tran t_out when v(outp)=$&out_half rise=1 td=$&edge
  end
  if phase = 1
    meas tran t_in when v(in_a)=$&in_half fall=1 td=$&edge
    meas tran t_out when v(outp)=$&out_half fall=1 td=$&edge
  end
  if phase = 2
    meas tran t_in when v(in_b)=$&in_half rise=1 td=$&edge
    meas tran t_out when v(outn)=$&out_half rise=1 td=$&edge
  end
  if phase = 3
    meas tran t_in when v(in_b)=$&in_half fall=1 td=$&edge
    meas tran t_out when v(outn)=$&out_half fall=1 td=$&edge
  end
  let delay = t_out - t_in
  if delay > delay_max
    let delay_max = delay
  end
  let k = k + 1
end
end

* gate drive gap over the whole run
* Drive is VDDH - hs for the pfet and ls for the nfet. For every turn-on at 0.5 V the gap runs
* from the partner's last turn-off. If the partner is still on, the gap is minus the overlap,
* which lasts until either device turns off. Crossings are counted first so that every measure
* below finds its event.
let drive_1 = v(vddh) - v(hs_a)
let drive_2 = v(ls_a)
let drive_3 = v(vddh) - v(hs_b)
let drive_4 = v(ls_b)
let points = length(time)
let dead_min = 1
let glitch_max = 0
let leg = 0
while leg < 2
  if leg = 0
    let pdrive = drive_1
    let ndrive = drive_2
  else
    let pdrive = drive_3
    let ndrive = drive_4
  end

  * largest drive of the device that should be off
  let glitch_p = vecmax(pdrive * (ndrive gt 0.5))
  let glitch_n = vecmax(ndrive * (pdrive gt 0.5))
  if glitch_p > glitch_max
    let glitch_max = glitch_p
  end
  if glitch_n > glitch_max
    let glitch_max = glitch_n
  end

  * crossing times of each device
  let p_on = pdrive gt 0.5
  let n_on = ndrive gt 0.5
  let p_step = p_on[1,points-1] - p_on[0,points-2]
  let n_step = n_on[1,points-1] - n_on[0,points-2]
  let p_rises = floor(mean(p_step gt 0) * (points - 1) + 0.5)
  let p_falls = floor(mean(p_step lt 0) * (points - 1) + 0.5)
  let n_rises = floor(mean(n_step gt 0) * (points - 1) + 0.5)
  let n_falls = floor(mean(n_step lt 0) * (points - 1) + 0.5)
  let p_rise_times = vector(p_rises + 1)
  let p_fall_times = vector(p_falls + 1)
  let n_rise_times = vector(n_rises + 1)
  let n_fall_times = vector(n_falls + 1)
  let j = 1
  while j <= p_rises
    meas tran crossing when pdrive=0.5 rise=$&j
    let p_rise_times[j - 1] = crossing
    let j = j + 1
  end
  let j = 1
  while j <= p_falls
    meas tran crossing when pdrive=0.5 fall=$&j
    let p_fall_times[j - 1] = crossing
    let j = j + 1
  end
  let j = 1
  while j <= n_rises
    meas tran crossing when ndrive=0.5 rise=$&j
    let n_rise_times[j - 1] = crossing
    let j = j + 1
  end
  let j = 1
  while j <= n_falls
    meas tran crossing when ndrive=0.5 fall=$&j
    let n_fall_times[j - 1] = crossing
    let j = j + 1
  end

  * each device's turn-ons against its partner
  let device = 0
  while device < 2
    if device = 0
      let ons = p_rise_times
      let on_count = p_rises
      let offs = p_fall_times
      let off_count = p_falls
      let partner_ons = n_rise_times
      let partner_on_count = n_rises
      let partner_offs = n_fall_times
      let partner_off_count = n_falls
      let partner_start = n_on[0]
    else
      let ons = n_rise_times
      let on_count = n_rises
      let offs = n_fall_times
      let off_count = n_falls
      let partner_ons = p_rise_times
      let partner_on_count = p_rises
      let partner_offs = p_fall_times
      let partner_off_count = p_falls
      let partner_start = p_on[0]
    end
    let j = 0
    while j < on_count
      let t_on = ons[j]
      let last_on = -1
      let last_off = -1
      let next_off = stop_time
      let i = 0
      while i < partner_on_count
        if partner_ons[i] <= t_on
          let last_on = partner_ons[i]
        end
        let i = i + 1
      end
      let i = partner_off_count - 1
      while i >= 0
        if partner_offs[i] <= t_on
          if last_off < 0
            let last_off = partner_offs[i]
          end
        else
          let next_off = partner_offs[i]
        end
        let i = i - 1
      end
      let i = 0
      while i < off_count
        if offs[i] > t_on
          if offs[i] < next_off
            let next_off = offs[i]
          end
        end
        let i = i + 1
      end
      let partner_is_on = partner_start
      if last_on >= 0
        let partner_is_on = 1
      end
      if last_off > last_on
        let partner_is_on = 0
      end
      if partner_is_on
        let gap = t_on - next_off
      else
        let gap = 1
        if last_off >= 0
          let gap = t_on - last_off
        end
      end
      if gap < dead_min
        let dead_min = gap
      end
      let j = j + 1
    end
    let device = device + 1
  end
  let leg = leg + 1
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
echo "glitch_max_v = $&glitch_max"
echo "delay_max_ns = $&delay_ns"
echo "load_forward_ma = $&forward_ma"
echo "load_reverse_ma = $&reverse_ma"
echo "shoot_through_a = $&shoot"
rusage all
.endc
.end
