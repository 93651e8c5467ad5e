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

RESULTS_TABLE

Every figure above comes from a transistor-level schematic simulation in ngspice, with junction areas
and estimated wire loads. None comes from an extracted layout yet, because the first integrator is
not drawn. The model, the trim logic and its flow are not built yet either, so the rows that judge
them are open in signoff/pending.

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

RUN_TIMES

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a file, the top cell bordrive.spice |
| benches/ | ngspice decks, one for each bench of signoff/bordrive.toml, and the scripts that measure their waveforms |
| signoff/ | the locked limits, the configuration and the pending list |
| tests/ | unit tests of the measurement scripts, and planted faults under tests/faults |
| doc/ | error budget, design review, design failures |
