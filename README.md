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

Every figure below comes from a transistor-level schematic simulation in ngspice, with junction
areas and estimated wire loads. None comes from an extracted layout yet, because the first
integrator is not drawn, and the rows that judge the model, the trim logic and its flow have no
figure yet. Every row that is not met, and every part not built, stands in signoff/pending with its
reason.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| vout_dc, mean output at 0.5 V input | 1.455 to 1.545 V | 1.5020 V | 1.5206 V at ss_hot, 1.4875 V at ff_cold | met on the schematic; the row asks for the extracted integrator, not drawn yet |
| vout_vddh, VDDH 2.7 V and 3.6 V at tt | 1.455 to 1.545 V | 1.5019 V / 1.5024 V | | met |
| efficiency | at least 75% | 89.5% | 84.9% at ss_hot | met |
| no_overlap, least gap | at least 0.5 ns | 1.95 ns | 1.35 ns at ff_cold | met |
| startup, settling after 90% supplies | at most 50 µs | 5.27 µs | 5.66 µs at ff_cold | met; the bench's clock arrives 5.6 µs after the supplies |
| idle_current | at most 2 mA | 1.52 mA | | met |
| idle_state, switching share at zero input | at most 25% | 11.7% | 12.5% | met |
| ota1_pm, lower of p1 and p2 | at least 60° | 85.8° | 79.6° at ff_cold | met on the schematic; the row asks for the extracted integrator |
| ota2_pm | at least 60° | 85.9° | 85.3° at ff_cold | met |
| bridge_ron at 187.5 mA | at most 2.5 Ω | | 1.48 Ω at ss_hot | met |
| trim_span_pos | at least 120 mV | 174.6 mV | 135.6 mV at ss_cold | met |
| trim_span_neg | at most −120 mV | −169.1 mV | −131.4 mV at ss_cold | met |
| noise (stretch, estimate) | at most 100 µVrms | 118.4 µVrms | 127.7 µVrms at ss_hot | missed, gates nothing |
| thd_n, model_agreement, offset_trimmed, psrr | | | | no model yet, open |
| logic_bench, logic_reset, flow rows | | | | no trim logic yet, open |

The rows of the project's own hold the repairs of the review and the figures the review cites.

| Row (project) | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| sequence_current, each supply 20 µs late | at most 10 mA | under 0.001 mA | 0.67 mA at ss_cold, VDD first | met |
| clock_loss_latency, clock stopped at +1 or −1 | at most 1.56 µs | 0.74 µs | 1.01 µs at ss_hot | met |
| clock_loss_trip, a running clock never trips | at least 0.39 µs | 0.73 µs | 0.52 µs at ff_cold | met |
| clock_loss_current, after latency and 5 L/R | at most 10 mA | 1.00 mA | 1.17 mA at ff_cold | met |
| supply_loss_latency, VDD dropped with VDDH up | at most 1.56 µs | 0.25 µs | 0.26 µs at ff_cold | met |
| supply_loss_current | at most 10 mA | 0.79 mA | 1.04 mA at ff_cold | met |
| clock_absent_current, from power-up | at most 10 mA | 0.20 mA | 0.22 mA at ss_cold | met |
| clock_restart, after the clock arrives | at most 50 µs | 0 µs | 0 µs | met; the run on 56ed07d below, where this run read −0.39 µs before readings were floored at the clock's own period |
| both_legs_switch_gap, both legs at once | at least 0.5 ns | 1.86 ns | 1.24 ns at ff_cold | met |
| int1_transfer | at most 0.5% | 0.24% | 0.39% at ss_hot | met |
| ota1_input_cm, shift by the DAC current | at most 30 mV | 0.73 mV | 2.94 mV at ff_cold | met |
| ota2_input_cm and ota2_input_cm_loop | within ±50 mV of vcm_ota | −27.9 / −29.4 mV | −28.4 mV at ff_cold | met |
| ota1_cm_settle, ota2_cm_settle | at most 100 ns | 23.0 / 4.7 ns | 26.3 ns at ss_hot | met |
| ota1_cm_overshoot, ota2_cm_overshoot | at most 10% | 0.69 / 0.28% | 1.03% at ff_cold | met |
| trim_span_pos_mismatch, trim_span_neg_mismatch, 10 samples | at least ±120 mV | 168.9 / −162.7 mV | 130.3 / −125.3 mV at ss_cold | met |
| trim_step_mid_sigma, 10 samples | σ at most 0.25 LSB | 0.101 LSB | 0.129 LSB at ss_cold | met |
| trim_dac_settle | at most 18 µs | 13.9 µs | 15.5 µs at ss_cold | met |
| ota1_offset_out, 10 samples, mean and 3σ | within ±100 mV | −19.9 to +14.6 mV | | met |
| trim_direction_pos, whole loop at code 63 | at least 120 mV | 170.1 mV | | met, 2.6% under the DAC bench's span |
| trim_direction_neg, whole loop at code 0 | at most −120 mV | | | open: the run stalls (signoff/pending) |
| edge_delay, bridge edge after the strobe | at most 30 ns | 4.9 ns | 27.1 ns at ss_hot | met |
| tap_tau, the tap filter's time constant | 117 to 234 ns | 175.0 ns | 226.6 ns at ss_hot, 131.0 ns at ff_cold | met |
| tap_ratio, the divider's DC ratio | 0.2564 to 0.2579 | 0.25714 | 0.25714 | met |
| threshold_pos, threshold_neg | 0.45 to 0.55 step | 0.502 | 0.494 at ff_cold, 0.510 at ss_cold | met |
| comparator_decide | at most 5 ns | 0.59 ns | 1.19 ns at ss_cold | met |
| clock_gap | at least 2 ns | 4.78 ns | 3.05 ns at ff_cold | met |
| summer and comparator flags | 1 (0 for sign_neg) | right | right at every corner | met |
| bias_startup, vcm_in after the supply ramp starts | at most 10 µs | 5.96 µs | 6.37 µs at ss_hot | met |

All figures come from one run: `bash .ci/run` with an empty HOME and CI=true in a fresh clone of
commit d72b162, with shared/ copied beside it read-only. It ran `signoff run signoff/bordrive.toml`,
whose verdict was SIGNOFF OPEN, with every miss on the pending list. The planted fault
tests/faults/gatedrive_no_hold.patch took the VDD-drop case's load current to 281 to 410 mA and was
caught at every corner. A second clean-clone run on commit 56ed07d took 26.6 minutes and gave the
same figures, except clock_restart, which it reads as 0 µs at every corner. The crossing corners, run once outside CI, are in doc/crossings.rst, and the
whole loop with ten mismatch samples (1.4914 to 1.5147 V at tt, 1.5088 to 1.5340 V at ss_hot, every
sample inside vout_dc's bound) in doc/mismatch.rst.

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
their logs. The counts below are those of the CI run named above, at each bench's slowest corner,
except the loop row. That row comes from `signoff sim signoff/bordrive.toml loop` at tt and ff_cold
on commit 49db5fb, with the extracted ota1 and int1, on a machine shared with other runs.

| Bench | Run | Slowest corner | Newton iterations | Accepted / rejected points | CPU at that corner |
|---|---|---|---|---|---|
| loop | 300 periods, Gear | ff_cold | 698,631 | 86,251 / 27,895 | 841 s (tt 439,714 and 516 s) |
| idle | 220 periods, Gear | ff_cold | 621,813 | 58,637 / 19,151 | 582 s (tt 300,613 and 344 s) |
| trim_loop | 180 periods, one run a code | tt, code 63 | 245,064 | 38,819 / 12,699 | 257 s; code 0 stalls (below) |
| sequence | 26 µs, one run a supply order | ff_cold, VDD first | 149,390 | 14,600 / 4,538 | 133 s |
| supervisor | four cases of the partial chain | ff_cold | 171,000 over the cases | 24,954 / 6,388 | 128 s |
| gatedrive | both legs at once, trapezoidal | ff_cold | 279,232 | 133,724 / 198 | 120 s |
| ota1_cm, ota2_cm | 60 clocked periods | ff_cold | 154,036 and 155,878 | 16,725 / 2,357 | 88 s each |
| trim_dac | DC and clocked periods, 10 samples at tt and ss_cold | ff_cold | 14,631 | 3,231 / 69 | 24 to 29 s a run |
| int1 | input sweep | tt | 50,721 | 15,887 / 362 | 11 s |
| ota1, ota2, noise, bridge, divider, summer, strongarm, clockgen, ota1_offset | AC, noise, DC and short transients | | | | a few seconds each |

The clean-clone CI run named above took 25.5 minutes of wall time on this machine's 8 cores,
and its ngspice runs took about 143 CPU-minutes in all, against the 2 hours that a 2-core machine
allows. Of that, the loop bench takes 57 minutes over its six runs, idle 26, trim_dac with its
samples 10, the gatedrive bench 8, sequence 7, supervisor 5 and the trim loop 4 plus the stalled
code-0 run's 12, which ends on its time limit. Both figures
miss the aims of 30 minutes and 2 CPU-hours, which signoff/pending records (run_time).

The loop and idle benches take about 1,530 and 1,370 Newton iterations a period at tt, with a
quarter of the time points rejected, and device evaluation takes three quarters of the time. Within
a period about 180 of the 300 time points fall in the 20 ns after the strobe, where the two
comparators regenerate, the SR latches set and the gate drivers and bridge switch, and another 80
around the p1 to p2 change. Gear integration, which the comparators need, costs about 40% over the
trapezoidal rule, and the trapezoidal rule with damping (xmu = 0.4) scrambles the decisions
(doc/failures.rst). Looser tolerances (abstol 1e-10, vntol 1e-5) and a Newton limit of itl4 = 40
left the iteration count within 1%, because ngspice raises any limit below 100 to 100, and trtol = 10 stopped the run with a time step too small in a
gate driver.

At ff_cold the extra iterations came from time points where Newton failed to converge, each after
100 iterations, on the clock edges (doc/failures.rst). The harness clock source now has a 0.1 ns
edge. With it the loop bench takes 698,631 iterations at ff_cold and 439,714 at tt, against
844,886 and 458,180 on commit 4887905 (the same command and corners). vout_dc moved by 0.09% at
either corner (1.5051 V against 1.5064 V at tt). The efficiency at tt read 91.17% against 89.77%,
because the bridge's pattern of states over the window differs between the runs, but a run of the
new deck at tt with tmax 5 ns and reltol 5e-4 (610,067 iterations) read 1.5066 V and 89.76%, so that
spread is the figure's own numerical noise. The least gap (no_overlap) read 1.81, 1.83 and 1.96 ns in
the three runs and the edge delay 4.94, 4.91 and 4.96 ns. The failures left sit in the clock
generator's own edges. The idle deck on the extracted netlists stalls in the supply ramp before the
clock starts, so with either clock edge (doc/failures.rst). The trim DAC now has 50 devices where it had 124, which takes 74 devices out of every whole-chip
run.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file, the top cell bordrive.spice |
| benches/ | ngspice decks, one for each bench of signoff/bordrive.toml, and the scripts that measure their waveforms |
| signoff/ | the locked limits, the configuration and the pending list |
| sweeps/ | configurations of the runs made once outside CI (make crossings, make mismatch, make offsets) |
| tests/ | unit tests of the measurement scripts, and planted faults under tests/faults |
| doc/ | datasheet, error budget, design review, design failures, crossing corners |
