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
areas and estimated wire loads, made by `signoff run signoff/bordrive.toml` in CI_RUN. None comes
from an extracted layout yet, because the first integrator is not drawn, and the rows that judge the
model, the trim logic and its flow have no figure yet. Every row that is not met stands in
signoff/pending with its reason.

RESULTS_TABLE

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

Each ngspice run uses one thread. The times below are wall times of single runs, measured while
eight runs shared the machine's eight cores, which is how CI runs them.

| Bench | Periods or analysis | Time at tt | Slowest corner |
|---|---|---|---|
| loop | 300 periods, Gear | 29 min | more than 45 min at ff_cold |
| idle | 220 periods, Gear | 17 min | 29 min at ff_cold |
| trim_loop | 180 periods, one a code | 13 min | tt only |
| sequence | 26 µs, one a supply order | 2 to 4.5 min | 9 min at ff_cold |
| trim_dac | DC and 40 clocked periods | 1.5 min | 3.3 min at ff_cold |
| int1 | input sweep | 17 s at ss_cold | ss_cold only |
| ota1, ota2, noise, bridge | AC, noise, DC | a few seconds | |

The loop and idle benches miss their budgets of 10 and 5 minutes by about three times. Gear
integration, which the comparators need (see doc/failures.rst), costs about 40%, and the circuit has
about 480 transistors. Whole CI took CI_TIME on eight cores, against an aim of 30 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file, the top cell bordrive.spice |
| benches/ | ngspice decks, one for each bench of signoff/bordrive.toml, and the scripts that measure their waveforms |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | unit tests of the measurement scripts, and planted faults under tests/faults |
| doc/ | error budget, design review, design failures |
