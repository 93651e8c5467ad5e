# bordrive

bordrive is a filterless three-level class-D speaker driver IP on SKY130 for a battery FM/DAB radio
SoC. A second-order, fully feed-forward switched-capacitor sigma-delta loop with a 1.5-bit quantizer
sets the two legs of an H-bridge every clock period, and the loop is closed around the bridge nodes
themselves. The first integrator samples both bridge nodes through a res_high_po divider whose taps
carry a MIM filter capacitor, so dead time, on-resistance and VDDH ripple sit inside the loop and the
gain of 3 V/V is set by capacitor and resistor ratios, not by VDDH. A 6-bit current DAC into the
first integrator trims the output offset at power-up. The gate drivers never drive both legs high,
and they put the bridge in its zero state when the clock stops or VDD falls.

```
            cal                  trim[5:0]
inp ──1k──┐  │                      │
inn ──1k──┴─[int1: Cin, Cfb, Cint1]─┴─[ota1]─[int2 + ota2]─┐
              ▲ samples fbp/fbn        │ y1          │ y2  ▼
              │                        └────────[summer ±Vth]─[strongarm x2 + SR]─ qp, qn
   [divider: res_high_po 26:9, tap filtered by Cf]                        │
              ▲                                        [gatedrive A]─[bridge leg A]── outp ─┐
              └───────── outp, outn ◄──────────────────[gatedrive B]─[bridge leg B]── outn ─┴─ 8 Ω + 20 µH
clk ─[clockgen: strobe, p1, p1d, p2, p2d, p1dh, p2dh]     ibias ─[bias: mirrors, vcm_ota, vcm_in]
```

## Results

Every figure below comes from one run: `bash .ci/run` with an empty HOME and CI=true in a fresh clone
of commit 126bd86, with shared/ copied beside it read-only. The figures are transistor-level ngspice
simulations with junction areas. ota1 and int1 are drawn, and every whole-chip and first-integrator
bench simulates their extracted netlists with wiring capacitance. The other blocks are schematics.
The run's verdict was SIGNOFF OPEN with every miss on signoff/pending, and SIGNOFF PASS for
signoff/ota1.toml and signoff/int1.toml. The rows that judge the model, the trim logic and its flow
have no figure yet.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| vout_dc, mean output at 0.5 V input | 1.455 to 1.545 V | 1.5052 V | 1.5238 V at ss_hot, 1.4899 V at ff_cold | met, extracted first integrator |
| vout_vddh, VDDH 2.7 V and 3.6 V at tt | 1.455 to 1.545 V | 1.5049 V / 1.5062 V | | met |
| efficiency | at least 75% | 89.8% | 85.1% at ss_hot | met |
| no_overlap, least gap | at least 0.5 ns | 1.90 ns | 0.90 ns at ff_cold | met |
| startup, settling after 90% supplies | at most 50 µs | 5.27 µs | 5.66 µs at ss_hot | met; the bench's clock arrives 5.6 µs after the supplies |
| idle_current | at most 2 mA | 1.45 mA | | met |
| idle_state, switching share at zero input | at most 25% | 12.5% | 12.5% at ff_cold | met |
| ota1_pm, lower of p1 and p2 | at least 60° | 84.8° | 81.5° at ff_cold | met, extracted ota1 |
| ota2_pm | at least 60° | 85.9° | 85.3° at ff_cold | met |
| bridge_ron at 187.5 mA | at most 2.5 Ω | | 1.48 Ω at ss_hot | met |
| trim_span_pos | at least 120 mV | 174.6 mV | 135.6 mV at ss_cold | met |
| trim_span_neg | at most −120 mV | −169.1 mV | −131.4 mV at ss_cold | met |
| noise (stretch, estimate) | at most 100 µVrms | 115.0 µVrms | 122.7 µVrms at ss_hot | missed, gates nothing |
| thd_n, model_agreement, offset_trimmed, psrr | | | | no model yet, open |
| logic_bench, logic_reset, flow rows | | | | no trim logic yet, open |

The rows of the project's own hold the repairs of the reviews and the figures they cite.

| Row (project) | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| sequence_current, each supply 20 µs late | at most 10 mA | 0.19 mA | 0.21 mA at ss_cold, VDDH first | met |
| clock_loss_latency, clock stopped at +1 or −1 | at most 1.56 µs | 0.74 µs | 1.02 µs at ss_hot | met |
| clock_loss_trip, a running clock never trips | at least 0.39 µs | 0.73 µs | 0.52 µs at ff_cold | met |
| clock_loss_current, after latency and 5 L/R | at most 10 mA | 1.00 mA | 1.17 mA at ff_cold | met |
| supply_loss_latency, VDD dropped with VDDH up | at most 1.56 µs | 0.26 µs | 0.26 µs at ff_cold | met |
| supply_loss_current | at most 10 mA | 0.79 mA | 1.04 mA at ff_cold | met |
| clock_absent_current, from power-up | at most 10 mA | 0.17 mA | 0.19 mA at ss_cold | met |
| clock_restart, after the clock arrives | at most 50 µs | 0 µs | 0 µs | met |
| both_legs_switch_gap, both legs at once | at least 0.5 ns | 1.96 ns | 1.12 ns at ff_cold | met |
| leg_gate_overshoot, one leg switching against 250 to 350 mA | at most 0.3 V | 0.196 V | 0.205 V at ss_cold | met |
| leg_node_slew | at most 10 V/ns | 6.7 V/ns | 8.9 V/ns at ff_cold | met |
| leg_newton_iterations | at most 30,000 | 8,895 | 10,092 at ff_cold | met |
| int1_transfer | at most 0.5% | 0.27% | 0.41% at ss_hot | met, extracted int1 |
| ota1_input_cm, shift by the DAC current | at most 30 mV | 0.83 mV | 2.76 mV at ss_cold | met |
| ota2_input_cm and ota2_input_cm_loop | within ±50 mV of vcm_ota | −25.6 / −25.9 mV | −25.8 mV at ss_hot | met |
| ota1_cm_settle, ota2_cm_settle | at most 100 ns | 28.9 / 4.5 ns | 32.7 ns at ss_hot | met |
| ota1_cm_overshoot, ota2_cm_overshoot | at most 10% | 0.41 / 0.67% | 1.04% at ff_cold | met |
| trim_span_pos_mismatch, trim_span_neg_mismatch, 10 samples | at least ±120 mV | 168.5 / −164.3 mV | 130.0 / −127.1 mV at ss_cold | met |
| trim_step_mid_sigma, 10 samples | σ at most 0.25 LSB | 0.114 LSB | 0.145 LSB at ss_cold | met |
| trim_dac_settle | at most 18 µs | 13.9 µs | 15.5 µs at ss_cold | met |
| ota1_offset_out, 10 samples, mean and 3σ | within ±100 mV | −24.3 to +25.6 mV | | met |
| trim_direction_pos, whole loop at code 63 | at least 120 mV | 160.4 mV | | met; 8.1% under the DAC bench's span, so its goal stays open |
| trim_direction_neg, whole loop at code 0 | at most −120 mV | −157.6 mV | | met; 6.8% under the DAC bench's span, goal open |
| edge_delay, bridge edge after the strobe | at most 30 ns | 6.5 ns | 10.2 ns at ss_hot | met |
| tap_tau, the tap filter's time constant | 117 to 234 ns | 175.0 ns | 226.6 ns at ss_hot, 131.0 ns at ff_cold | met |
| tap_ratio, the divider's DC ratio | 0.2564 to 0.2579 | 0.25714 | 0.25714 | met |
| threshold_pos, threshold_neg | 0.45 to 0.55 step | 0.502 | 0.494 at ff_cold, 0.510 at ss_cold | met |
| comparator_decide | at most 5 ns | 0.59 ns | 1.19 ns at ss_cold | met |
| clock_gap | at least 2 ns | 4.78 ns | 3.05 ns at ff_cold | met |
| summer and comparator flags | 1 (0 for sign_neg) | right | right at every corner | met |
| bias_startup, vcm_in after the supply ramp starts | at most 10 µs | 5.96 µs | 6.37 µs at ss_hot | met |

The planted faults were caught. tests/faults/gatedrive_no_hold.patch fails the supervisor bench's
VDD-drop case at every corner, and tests/faults/int1_layout_cfb_on_cin.patch fails int1's LVS. The
drawn cells' own figures are in doc/layout.rst, the crossing corners (run once outside CI) in
doc/crossings.rst, and the mismatch sweeps in doc/mismatch.rst.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the main job, the loop bench at the
typical corner, and the second runs every test and the sign-off:

```
make sim BENCH=loop CORNER=tt
make test
```

`make sim` takes any bench and corner of signoff/bordrive.toml, and stops with a list of the valid
names when either is wrong. Its logs and waveforms are left under build/sim/BENCH-CORNER. The
whole-chip benches (loop, idle, trim_loop, sequence) share their supplies, clock, bias and speaker
through benches/harness.inc.

The 4 Ω variant at VDDH 4.5 V has a configuration of its own, signoff/bordrive_4ohm.toml, which runs
the same decks with its own load file (doc/variant_4ohm.rst). `signoff sim signoff/bordrive_4ohm.toml
BENCH --corner tt` runs one of its benches, and `make test` signs it off with the others.

Three longer sweeps run outside CI, and their results are recorded in doc/: `make crossings` runs
each block's shortest bench at the corners the specification's ranges allow beyond the locked ones
(doc/crossings.rst), `make mismatch` runs the loop with ten mismatch samples at tt and ss_hot, and
`make offsets` the comparator threshold shifts over ten samples.

## Layout

The first integrator's two cells, ota1 and int1, are drawn by the Magic scripts in layout/ from the
kit's device generators (doc/layout.rst). `make layout` writes build/gds/ota1.gds and
build/gds/int1.gds, and `make test` builds them first. Each cell has a sign-off configuration of
its own, signoff/ota1.toml and signoff/int1.toml, whose `signoff run` takes the kit's DRC and
Magic's full rules, LVS against the cell's SPICE netlist and one row on the cell's extracted
netlist. signoff/bordrive.toml lists both cells with their layouts, so every whole-chip bench
simulates their extracted netlists. `signoff extract signoff/bordrive.toml int1 --to DIR` writes an
extracted netlist for a look at its wiring capacitance.

The project needs these tools on the machine: ngspice, Magic with the kit's sky130A magicrc under
$PDK_ROOT, Python 3 with pip (numpy and pytest are installed from requirements.txt by the
Makefile), a Python with the klayout module for the layout plots ($KLAYOUT_PYTHON, only for
`make layout-plots`), and `signoff`, the sign-off command. `make test`
runs `signoff run` on each configuration in signoff/. Only its last line SIGNOFF PASS is signed off.
While rows stay open in signoff/pending the last line reads SIGNOFF OPEN.

## Bench run times

Each ngspice run uses one thread. The whole-chip benches print their Newton iterations and accepted
and rejected time points (ngspice's rusage, the counts that `.options acct` gives) at the end of
their logs. The counts below are those of the CI run named above (commit 126bd86), at each bench's
slowest corner, with the extracted ota1 and int1. The seconds are each run's elapsed time with eight
runs sharing the eight cores.

| Bench | Run | Slowest corner | Newton iterations | Accepted / rejected points | Time at that corner, all runs |
|---|---|---|---|---|---|
| loop | 300 periods, Gear, KLU | ff_cold | 694,741 (tt 438,443) | 87,488 / 28,752 | 916 s; 3,940 s over six runs |
| idle | 220 periods, Gear, default solver | ff_cold | 473,138 (tt 291,673) | 56,587 / 17,430 | 874 s; 2,492 s over four |
| trim_dac | DC and 80 clocked periods, 10 samples at tt and ss_cold | ff_cold | 365,110 | 32,242 / 6,632 | 247 s; 2,156 s over 24 |
| sequence | 26 µs, one run a supply order, default solver | ff_cold, VDD first | 112,382 | 14,167 / 4,120 | 207 s; 851 s over eight |
| trim_loop | 180 periods, one run a code | tt, code 0 | 233,069 | 39,452 / 13,217 | 327 s; 639 s over two |
| gatedrive | both legs at once, Gear | tt | 275,707 | 134,016 / 463 | 135 s; 535 s over four |
| supervisor | four cases of the partial chain | ff_cold, VDD drop | 59,228 | 8,086 / 2,103 | 43 s; 493 s over 20 |
| ota1_cm, ota2_cm | 60 clocked periods | ff_cold | 142,902 and 139,585 | 16,237 / 2,300 | 95 and 91 s |
| ota1_offset | 10 samples at tt | tt | 26,741 | 5,067 / 1,085 | 15 s; 134 s over ten |
| int1_ratio (signoff/int1.toml) | 10 samples at each corner | tt | 23,885 | 8,132 / 1,177 | 3 s; 89 s over 40 |
| int1 | input sweep | ss_cold | 46,608 | 15,788 / 279 | 21 s |
| leg | one leg switched against the load each way | ff_cold | 10,092 | 2,514 / 604 | 4 s |
| ota1, ota2, noise, bridge, divider, summer, strongarm, clockgen, bias, trim_start | AC, noise, DC and short transients | | | | about a second each |

The run took 28.9 minutes of wall time on this machine's 8 cores, and its ngspice runs 198 minutes in
all, against the 2 hours that a 2-core machine allows. Both miss their aims of 30 minutes and 2
hours, which signoff/pending records (run_time).

The loop and idle benches take about 1,460 and 1,330 Newton iterations a period at tt, with a
quarter of the time points rejected, and device evaluation takes three quarters of the time. Within
a period about 180 of the 300 time points fall in the 20 ns after the strobe, where the two
comparators regenerate, the SR latches set and the gate drivers and bridge switch, and another 80
around the p1 to p2 change. The clock generator alone sets about 265 time points a period. Gear
integration, which the comparators need, costs about 40% over the trapezoidal rule, and the
trapezoidal rule with damping (xmu = 0.4) scrambles the decisions (doc/failures.rst). Looser
tolerances (abstol 1e-10, vntol 1e-5) and a Newton limit of itl4 = 40 left the iteration count
within 1%, because ngspice raises any limit below 100 to 100, and trtol = 10 stopped the run with a
time step too small in a gate driver.

At ff_cold the extra iterations come from time points where Newton fails to converge, each after
100 iterations, on the clock edges (doc/failures.rst). The harness clock source has a 0.1 ns edge,
which took the loop bench from 844,886 to 698,631 iterations at ff_cold and from 458,180 to 439,714
at tt (`signoff sim signoff/bordrive.toml loop` on commits 4887905 and 49db5fb). vout_dc moved by
0.09%. The efficiency, the least gap and the edge delay move by 1 to 8% between runs that differ only
numerically, because the bridge's pattern of states over the window changes: a run at tt with tmax
5 ns and reltol 5e-4 (610,067 iterations) read 1.5066 V and 89.76%. The failures left sit in the clock
generator's own edges. The idle and sequence decks use ngspice's default solver, because KLU crawled
through their supply ramp with the extracted netlists (doc/failures.rst). The trim DAC bench now lets
the summing nodes settle for 68 periods from their own operating point, which doubled its cost.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file, the top cell bordrive.spice |
| benches/ | ngspice decks, one for each bench of signoff/bordrive.toml, and the scripts that measure their waveforms |
| signoff/ | the locked limits, the configuration and the pending list |
| sweeps/ | configurations of the runs made once outside CI (make crossings, make mismatch, make offsets) |
| tests/ | unit tests of the measurement scripts, and planted faults under tests/faults |
| doc/ | datasheet, error budget, design review, design failures, crossing corners |
