bordrive trim search on transistors: the synthesised trim logic with short windows closes the loop at tt
.include harness.inc
.include ../cells/por.spice

* zero input at the common mode through 1 kohm a side, with the idle bench's seeded noise
vin input 0 {vcm}
vnoise input input_noisy trrandom(2 {period} {period/4} {noise_sigma} 0)
rinp input_noisy inp 1k
rinn input inn 1k

* Power-on reset and the trim logic through d_cosim. make logic-loop builds this image with
* 32-period halves and 32 periods of settling, so that the seven windows fit in about 700 periods.
* The reset belongs to the chip and takes the lockout from inside xdut by its net name, because
* the testbench places it beside the logic.
xpor vdd 0 por_b xdut.lockout por
vtrim_en trim_en 0 pwl(0 0 16u 0 16.1u {vdd})
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2})
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic_loop/trim_logic.vvp"]
abridge_in [clk por_b trim_en qp qn] [logic_clk logic_por_b logic_trim_en logic_qp logic_qn] to_logic
alogic [logic_clk logic_por_b logic_trim_en logic_qp logic_qn]
+ [logic_cal logic_trim0 logic_trim1 logic_trim2 logic_trim3 logic_trim4 logic_trim5 logic_busy logic_saturated]
+ trim_logic
abridge_out [logic_cal logic_trim0 logic_trim1 logic_trim2 logic_trim3 logic_trim4 logic_trim5 logic_busy
+ logic_saturated]
+ [gate_cal gate_trim0 gate_trim1 gate_trim2 gate_trim3 gate_trim4 gate_trim5 busy saturated] from_logic

* each output through two inverters on VDD, as the logic's output cells drive the pins
.subckt logic_output in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_output
xout_cal gate_cal cal vdd 0 logic_output
xout_trim0 gate_trim0 trim0 vdd 0 logic_output
xout_trim1 gate_trim1 trim1 vdd 0 logic_output
xout_trim2 gate_trim2 trim2 vdd 0 logic_output
xout_trim3 gate_trim3 trim3 vdd 0 logic_output
xout_trim4 gate_trim4 trim4 vdd 0 logic_output
xout_trim5 gate_trim5 trim5 vdd 0 logic_output

* trim_en at 16 us, seven windows of 96 periods end near 280 us, then 100 periods with cal low
.param tstop=320u
.options klu method=gear
.tran 1n {tstop} 0 10n
.save v(outp) v(outn) v(vdd) v(cal) v(busy) v(saturated) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

.control
run
rusage totiter traniter tranpoints accept rejected trantime loadtime

let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
let busy_end = v(busy)[last] / supply
let saturated_end = v(saturated)[last] / supply
let cal_end = v(cal)[last] / supply
let code = 0
let weight = 1
foreach bit trim0 trim1 trim2 trim3 trim4 trim5
  let level = v($bit)[last] / supply
  if level > 0.9
    let code = code + weight
  else
    if level > 0.1
      let code = code + 1000
    end
  end
  let weight = 2 * weight
end

* output offset after trim, 64 whole periods with cal low
let start = 320u - 64 * 390.625n
let vdiff = v(outp) - v(outn)
meas tran vout_after avg vdiff from=$&start to=320u
let vout_after_mv = 1000 * vout_after

echo "busy_end = $&busy_end"
echo "saturated_end = $&saturated_end"
echo "cal_end = $&cal_end"
echo "code_end = $&code"
echo "offset_after_mv = $&vout_after_mv"
set wr_singlescale
set wr_vecnames
wrdata search.txt v(cal) v(busy) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(outp) v(outn)
.endc
.end
