# bordrive

bordrive is a filterless three-level class-D speaker driver IP on SKY130 for a battery FM/DAB radio
SoC. A second-order, fully feed-forward switched-capacitor sigma-delta loop with a 1.5-bit quantizer
sets the two legs of an H-bridge every clock period, and the loop is closed around the bridge nodes
themselves. The first integrator samples both bridge nodes through a res_high_po divider whose taps
carry a MIM filter capacitor, so dead time, on-resistance and VDDH ripple sit inside the loop and the
gain of 3 V/V is set by capacitor and resistor ratios, not by VDDH. A 6-bit current DAC into the
first integrator trims the output offset at power-up.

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
figure yet. Every row that is not met stands in signoff/pending with its reason.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| vout_dc, mean output at 0.5 V input | 1.455 to 1.545 V | 1.5014 V | 1.5191 V at ss_hot, 1.4869 V at ff_cold | met |
| vout_vddh, VDDH 2.7 V and 3.6 V at tt | 1.455 to 1.545 V | 1.5010 V / 1.5004 V | | met |
| efficiency | at least 75% | 89.7% | 84.7% at ss_hot | met |
| no_overlap, least gap | at least 0.5 ns | 1.95 ns | 1.34 ns at ff_cold | met |
| startup, settling after 90% supplies | at most 50 µs | 25 µs | 25 µs | met |
| idle_current | at most 2 mA | 1.43 mA | | met |
| idle_state, switching share at zero input | at most 25% | 11.7% | 13.3% at ff_cold | met |
| ota1_pm, lower of p1 and p2 | at least 60° | 83.0° | 75.7° at ff_cold | met on the schematic; the row asks for the extracted integrator, not drawn yet |
| ota2_pm | at least 60° | 85.9° | 85.3° at ff_cold | met |
| bridge_ron at 187.5 mA | at most 2.5 Ω | | 1.48 Ω at ss_hot | met |
| trim_span_pos | at least 120 mV | 158.7 mV | 148.6 mV at ss_cold | met |
| trim_span_neg | at most −120 mV | −153.7 mV | −143.9 mV at ss_cold | met |
| noise (stretch, estimate) | at most 100 µVrms | 117.5 µVrms | 127.0 µVrms at ss_hot | missed, gates nothing |
| thd_n, model_agreement, offset_trimmed, psrr | | | | no model yet, open |
| logic_bench, logic_reset, flow rows | | | | no trim logic yet, open |
| sequence_current (project) | at most 10 mA | 0.23 mA | 0.23 mA at tt | met |
| int1_transfer (project) | at most 0.5% | | 0.37% at ss_cold | met |
| ota1_input_cm (project) | at most 30 mV | 34.5 mV | 40.0 mV at ff_cold | missed, open |
| trim_direction_pos (project) | at least 120 mV | 148.3 mV | | met |
| trim_direction_neg (project) | at most −120 mV | −138.3 mV | | met |

All figures come from one run: `bash .ci/run` with an empty HOME in a fresh clone of commit 0a821e6,
which ran `signoff run signoff/bordrive.toml` (spec check 53 minutes, verdict of the spec check
OPEN, every miss on the pending list). The planted fault tests/faults/gatedrive_no_hold.patch takes
the sequence figure to 281 to 410 mA at ss_hot, ss_cold and ff_cold, but its run at tt with VDDH first
did not finish within the bench's 30 minutes, so that CI run's fault check failed on a time-out. The
fault check now stands open in signoff/pending until the slow faulted run is mended.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the main job, the loop bench at the
typical corner, and the second runs every test and the sign-off:

```
make sim BENCH=loop CORNER=tt
make test
```

`make sim` takes any bench and corner of signoff/bordrive.toml, and stops with a list of the valid
names when either is wrong. Its logs and waveforms are left under build/sim/BENCH-CORNER.

The project needs these tools on the machine: ngspice, Python 3 with pip (numpy and pytest are
installed from requirements.txt by the Makefile), and `signoff`, the sign-off command. `make test`
runs `signoff run` on each configuration in signoff/. Only its last line SIGNOFF PASS is signed off.
While rows stay open in signoff/pending the last line reads SIGNOFF OPEN.

## Bench run times

Each ngspice run uses one thread. The times below are wall times of single runs in the CI run
named above, while eight runs shared the machine's eight cores, which is how CI runs them.

| Bench | Periods or analysis | Time at tt | Slowest corner |
|---|---|---|---|
| loop | 300 periods, Gear | 33 min | 52 min at ff_cold |
| idle | 220 periods, Gear | 21 min | 32 min at ff_cold |
| trim_loop | 180 periods, one run a code | 11 min | tt only |
| sequence | 26 µs, one run a supply order | 2 to 5 min | 8 min at ff_cold |
| trim_dac | DC and 40 clocked periods | 1.5 min | 4 min at ff_cold |
| int1 | input sweep | 17 s at ss_cold | ss_cold only |
| ota1, ota2, noise, bridge | AC, noise, DC | a few seconds | |

The loop and idle benches miss their budgets of 10 and 5 minutes by three to four times. Gear
integration, which the comparators need (see doc/failures.rst), costs about 40%, and the circuit has
about 480 transistors. The spec check of CI took 53 minutes and the fault check 30 more, which ends
on the time-out above, so a whole CI run takes about 85 minutes against the 30 aimed at.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file, the top cell bordrive.spice |
| benches/ | ngspice decks, one for each bench of signoff/bordrive.toml, and the scripts that measure their waveforms |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | unit tests of the measurement scripts, and planted faults under tests/faults |
| doc/ | error budget, design review, design failures |
