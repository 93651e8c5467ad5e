bordrive power-up sequence: one supply 20 us late, zero input with seeded noise
.include harness.inc
* vddh_first = 1 brings VDDH up 20 us before VDD, 0 the reverse
.param vddh_first=1
.param vdd_delay={20u*vddh_first} vddh_delay={20u*(1-vddh_first)} clock_start=0

* zero input through 1 kohm on each side, with the idle bench's seeded noise
vinp input_p 0 {vcm}
vnoise input_p input_noisy trrandom(2 {period} {period/4} {noise_sigma} 0)
vinn input_n 0 {vcm}
rinp input_noisy inp 1k
rinn input_n inn 1k

* Power-on reset and the trim logic, the flow's synthesised gates in Icarus through d_cosim
* (make cosim builds the image). trim_en stays low, so after power-up cal must be low and the code
* 32. The bridges switch at VDD/2 with no unknown band, because an unknown clock level gives the
* gates' flops an edge from x.
.include ../cells/por.spice
* The reset belongs to the chip and takes the lockout from inside xdut by its net name, because
* the testbench places it beside the logic.
xpor vdd 0 por_b xdut.lockout por
vtrim_en trim_en 0 0
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2})
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_logic.vvp"]
abridge_in [clk por_b trim_en qp qn] [logic_clk logic_por_b logic_trim_en logic_qp logic_qn] to_logic
alogic [logic_clk logic_por_b logic_trim_en logic_qp logic_qn]
+ [logic_cal logic_trim0 logic_trim1 logic_trim2 logic_trim3 logic_trim4 logic_trim5 logic_busy logic_saturated]
+ trim_logic
abridge_out [logic_cal logic_trim0 logic_trim1 logic_trim2 logic_trim3 logic_trim4 logic_trim5]
+ [gate_cal gate_trim0 gate_trim1 gate_trim2 gate_trim3 gate_trim4 gate_trim5] from_logic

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

* ngspice's default solver, not KLU: with the extracted int1 and ota1, KLU crawls through the
* supply ramp near VDD 0.7 V at about 0.1 ns a step, and the default solver crosses it in a few
* hundred points.
.options method=gear
* Device bypass, for the reason loop.sp gives (doc/failures.rst, Time points of the whole-chip decks).
.options bypass=1
* With VDDH first, VDD is up at 24.5 us and the reset lets go 4 to 8 us later.
.param tstop={26u + 12u*vddh_first}
.tran 2n {tstop} 0 10n
.save v(vdd) v(vddh) i(vspeaker) v(por_b) v(cal) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5)

.control
run
rusage totiter traniter tranpoints accept rejected trantime loadtime
let load_abs = abs(i(vspeaker))
meas tran peak max load_abs from=0 to=24.5u
let peak_ma = peak * 1000
echo "peak_load_ma = $&peak_ma"

* state of the trim logic at the end of the run, after the reset has let go
let last = length(v(vdd)) - 1
let supply = v(vdd)[last]
let released = v(por_b)[last] / supply
let cal_level = v(cal)[last] / supply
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
echo "por_released = $&released"
echo "cal_after_reset = $&cal_level"
echo "code_after_reset = $&code"
.endc
.end
