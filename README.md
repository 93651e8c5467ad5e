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

doc/results_8ohm.rst and doc/results_4ohm.rst now hold the figures of the clean-clone run of commit
f5e028e, whose verdicts were SIGNOFF OPEN for both parts with every miss on signoff/pending (Bench
run times, below). The paragraph that follows is about the run before it, of commit 5809e92, on
the part's own cells (one bridge device a side with m, one clock-loss detector, the
undervoltage lockout), with the loop deck at 180 periods and the model's OTA gains read at full
bias. Its verdicts were SIGNOFF FAIL for signoff/bordrive.toml and signoff/bordrive_4ohm.toml on
rows that signoff/pending has listed since (trim samples that stopped in their block decks and the
4 Ω model's idle window at ss_cold); with them the same figures would read SIGNOFF OPEN, which no run has shown yet. ota1 and int1 read SIGNOFF PASS. The
table of main rows and the text below it are those of the earlier run of commit
394df86, except the rows that the summer's change on commit f5e028e moves, which name their
`signoff sim` runs.

The figures come from one run: `bash .ci/run` with an empty HOME and CI=true in a fresh clone of
commit 394df86, with shared/ copied beside it read-only. They are transistor-level ngspice
simulations with junction areas, except the rows of the model, the trim search, the logic and its
flow, which say so. ota1 and int1 are drawn, and every whole-chip and first-integrator bench
simulates their extracted netlists with wiring capacitance; the other blocks are schematics.
doc/results_8ohm.rst and doc/results_4ohm.rst list every row of signoff/bordrive.toml and
signoff/bordrive_4ohm.toml with its typical, least and greatest figure and where each was seen,
written by tools/datasheet_results.py from that run's values. The run's verdict for
signoff/bordrive.toml was SIGNOFF OPEN, with every miss on signoff/pending, and SIGNOFF PASS for
signoff/ota1.toml and signoff/int1.toml. signoff/bordrive_4ohm.toml read SIGNOFF FAIL: besides
its pending THD+N, its trim bench stopped in one of 40 samples (tt sample 10), where the comparator
deck wrote repeated time points, which signoff/pending now lists.

The main rows of the 8 Ω part:

| Row | Limit | tt | Least and greatest over the corners | From |
|---|---|---|---|---|
| vout_dc, mean output at 0.5 V input | 1.455 to 1.545 V | 1.5036 V | 1.4893 V (ff_cold) to 1.5238 V (ss_hot) | extracted first integrator |
| efficiency | at least 75% | 91.0% | 84.9% (ss_hot) to 91.3% (ff_cold) | same |
| no_overlap, least gap | at least 0.5 ns | 1.90 ns | 0.96 ns (ff_cold) | same |
| startup, settling after 90% supplies | at most 50 µs | 5.27 µs | 5.66 µs (ss_hot) | same |
| idle_current | at most 2 mA | 1.71 mA | tt only (signoff sim on commit f5e028e) | same |
| idle_state, switching share at zero input | at most 25% | 15.8% | 13.3% (ff_cold); ss_hot and ss_cold not rerun since the summer change (signoff sim on commit f5e028e) | same |
| ota1_pm, ota2_pm | at least 60° | 84.8°, 85.9° | 81.5° (ff_cold) | extracted ota1 |
| bridge_ron at 187.5 mA | at most 2.5 Ω | | 1.48 Ω (ss_hot) | schematic |
| trim_span_pos, trim_span_neg | at least ±120 mV | 174.6, −169.1 mV | 135.6, −131.4 mV (ss_cold) | schematic |
| noise (stretch), estimate from .noise | at most 100 µVrms | 115.0 µVrms | 122.7 µVrms (ss_hot), missed, gates nothing | extracted first integrator |
| thd_n, 1 kHz at 100 mW, eight records | at most 0.1% | 0.0767% | 0.0580% (ss_hot) to 0.0879% (ff_cold) (signoff sim on commit f5e028e) | model |
| thd_n_top_vddh, the same with VDDH at 3.6 V | at most 0.1% | 0.0872% | 0.0880% (ss_hot), 0.0903% (ss_cold) (same runs) | model |
| model_agreement | at most 2% | 0.50% | 0.33% (ff_cold) to 0.69% (ss_hot) (same runs) | model against the bench's own loop run |
| psrr (stretch), 217 Hz | at least 60 dB | 92.9 dB | 89.4 dB (ff_cold) (same runs) | model, a bound set by the run's noise floor |
| offset_trimmed, 10 samples | within ±5 mV | −1.80 to +2.54 mV | −2.50 to +2.83 mV (ff_cold) | model with mismatch block decks |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0, 0 | | RTL and synthesised gates in Icarus |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, ≥ 0, ≥ 0 | 0, 0.867 ns, 0.103 ns | | routed trim logic (OpenROAD) |

The 8 Ω netlists differ from those of the run before, of commit f7be92c, only in the gate driver's
clamp widths being written as expressions of clamp_scale = 1, yet the figures that follow the
bridge's pattern of states moved: efficiency at tt from 88.4% to 91.0%, idle_current from 1.45 to
1.54 mA, idle_state at ff_cold from 13.3% to 11.7%. The runs differ only numerically, which is the
spread to read into such figures.

The 4 Ω variant (doc/variant_4ohm.rst) meets the same rows at its corners except one trim sample
(above) and THD+N, which the model reads at 0.144% to 0.163% against 0.1% (commit f5e028e); the
loop changes tried on the model are recorded there and in doc/failures.rst, and the row stands in
signoff/pending.

The planted faults were caught: tests/faults/gatedrive_no_hold.patch fails supply_loss_current, the
supervisor bench's VDD-drop case, tests/faults/int1_layout_cfb_on_cin.patch fails int1's LVS,
tests/faults/trimdac_ports_swapped.patch moves offset_trimmed_nominal on the model, and
tests/faults/trim_search_sign.patch fails the logic bench. The drawn cells' own figures are in
doc/layout.rst, the crossing corners (run once outside CI) in doc/crossings.rst, and the mismatch
sweeps in doc/mismatch.rst.

## Set-up and use

Two commands do all the set-up on a fresh machine. The first runs the main job, the loop bench at the
typical corner, and the second runs every test and the sign-off:

```
make sim BENCH=loop CORNER=tt
make test
```

`make all` also runs `make cosim`, which synthesises the trim logic through the stock flow and
compiles the gates with the kit's cell models into build/cosim/trim_logic.vvp, the image that the
sequence bench loads through ngspice's d_cosim. `make sim` takes any bench and corner of signoff/bordrive.toml, and stops with a list of the valid
names when either is wrong. Its logs and waveforms are left under build/sim/BENCH-CORNER. The
whole-chip benches (loop, idle, trim_loop, sequence) share their supplies, clock, bias and speaker
through benches/harness.inc.

The 4 Ω variant at VDDH 4.5 V has a configuration of its own, signoff/bordrive_4ohm.toml, which runs
the same decks with its own load file (doc/variant_4ohm.rst). `signoff sim signoff/bordrive_4ohm.toml
BENCH --corner tt` runs one of its benches, and `make test` signs it off with the others.

Longer sweeps run outside CI, and their results are recorded in doc/: `make crossings` runs each
block's shortest bench at the corners the specification's ranges allow beyond the locked ones
(doc/crossings.rst), `make mismatch` runs the loop with ten mismatch samples at tt and ss_hot,
`make offsets` the comparator threshold shifts over ten samples, `make efficiency` the loop at tt
with DC inputs from 0.05 V to 0.5 V (doc/efficiency_tt.csv), and `make logic-loop` the synthesised
trim logic on the transistor loop (doc/trim_logic.rst). `make datasheet` draws the datasheet's
curves from the model, `make model-speed` compares the model's speed with the transistor loop's,
`make loop-variants` tries loop coefficients of the 4 Ω part on the model (doc/variant_4ohm.rst),
and `make idle-windows` tries longer idle deck windows on the model (doc/idle_window.rst).

The trim bench (model/trim_bench.py, bench `trim`) runs, for each mismatch sample at each corner,
the model bench's block decks with that sample's mismatch (all but the 40-period timing deck, since
edge delay and dead time do not bear on the offset with the input shorted) and then one trim search
of rtl/trim_search.sv on the model (model/tb/trim_tb.sv, Icarus). It prints the output offset at
code 32 before the search and at the code the search leaves, each a triangular mean over 2,048
periods with the circuit's input-referred noise.

## Layout

The first integrator's two cells, ota1 and int1, are drawn by the Magic scripts in layout/ from the
kit's device generators (doc/layout.rst). `make layout` writes build/gds/ota1.gds and
build/gds/int1.gds, and `make test` builds them first. Each cell has a sign-off configuration of
its own, signoff/ota1.toml and signoff/int1.toml, whose `signoff run` takes the kit's DRC and
Magic's full rules, LVS against the cell's SPICE netlist and one row on the cell's extracted
netlist. signoff/bordrive.toml lists both cells with their layouts, so every whole-chip bench
simulates their extracted netlists. `signoff extract signoff/bordrive.toml int1 --to DIR` writes an
extracted netlist for a look at its wiring capacitance.

The project needs these tools on the machine: ngspice with XSPICE's d_cosim for Icarus, Icarus
Verilog (iverilog and vvp, also for the model), Yosys and OpenROAD with the stock OpenROAD flow under $FLOW_HOME (for the trim logic), Magic
with the kit's sky130A magicrc under $PDK_ROOT, Python 3 with pip (numpy and pytest are installed from requirements.txt by the
Makefile), a Python with the klayout module for the layout plots ($KLAYOUT_PYTHON, only for
`make layout-plots`), and `signoff`, the sign-off command. `make test`
runs `signoff run` on each configuration in signoff/. Only its last line SIGNOFF PASS is signed off.
While rows stay open in signoff/pending the last line reads SIGNOFF OPEN.

## Model

model/ holds a real-number SystemVerilog model of the loop as built, one module a block, for the
records that are too long for transistors (THD+N, PSRR, the long idle run and the trim search). It
runs in Icarus (`iverilog -g2012`). The top module is bordrive_model, with the ports of the chip's
own loop:

| Port | Direction | Meaning |
|---|---|---|
| clk | in | 2.56 MHz clock; the comparators decide at its rising edge |
| vin | in (real) | differential input, V |
| vddh | in (real) | bridge supply, V, which a bench may ripple |
| cal | in | shorts the first integrator's input, as during trim |
| trim[5:0] | in | trim DAC code, 32 is mid-scale |
| qp, qn | out | quantizer decisions, held for one period |
| vout | out (real) | outp − outn averaged over the last period, V |

Each block follows its cell:

| Module | What it does |
|---|---|
| clockgen | strobe at the clock's rise, p1 in the high half and p2 in the low half, with 3 ns gaps |
| int1 | Cin samples the input (zero with cal) and Cfb the tap at the end of p1, both go onto Cint1 in p2, with OTA1's finite gain and offset; the trim current adds its charge of one period |
| int2 | Cs2 samples y1 in p1 and integrates it onto Cint2 in p2, with OTA2's gain and offset |
| summer | Ca1 y1 + Ca2 y2 + Cx x less Ctap times the divider taps at the end of p2, less twice Cth times the VDDH/12 tap, over all the capacitance on a comparator input |
| quantizer | both StrongARMs with their input offsets, at the strobe |
| gatedrive | a leg that changes opens its conducting device edge_delay after the strobe and closes the other dead_time later |
| bridge | both legs and the 8 Ω + 20 µH speaker; the current is an exact exponential between events, and an open leg conducts through its body diode until the current reaches zero; it also gives the summer the taps at the end of p2 |
| divider | the 26:9 res_high_po string and its tap filter; Cfb's left plate shares charge with the tap when p1 connects it and leaves at the common mode of the last sample, which is the 2.8% loading that the ratio makes good |
| trimdac | the sum of the six steered bit currents and the half-LSB unit |

y1 and y2 are taken in the sense that the summer sees them, so both rise with the input. Every
corner- or sample-dependent figure is a real variable in bordrive_model with a typical default. A
bench sets it by hierarchical assignment (`dut.ota1_vos = 2e-3;`) or loads a file of `name value`
lines with `+model_params=FILE`, where an unknown name or a line that is not a name and a number
stops the run with $fatal. The offsets follow these signs: ota1_vos and ota2_vos are vgp − vgn at
the OTA's balance (OTA1's moves the mean output by about +7 ota1_vos), cmp_p_vos and cmp_n_vos are
added to each comparator's input in volts, and the trim current is the current into vgn less the
current into vgp (positive moves the output up).

### The model bench

The command bench `model` (model/model_bench.py) runs at each corner through the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so ota1 and int1 are their extracted netlists. It first runs
the block decks benches/model_*.sp and takes every parameter from the `name = number` lines they
print. Each deck is a plain ngspice deck that includes its cells from cells/. The bench writes a
copy into its run folder with the header and the netlist included after the title, the drawn
cells taken from the netlist in place of their cells/ files:

| Deck | Analysis | Parameters |
|---|---|---|
| model_capacitors.sp | AC at 1 MHz | each MIM unit size, from which the bench sums Cin, Cfb, Cint1 and the summing-node load from int1's netlist with its wiring capacitance, Cs2 and Cint2 from int2, the summer's capacitors |
| model_ota_dc.sp | operating point and AC at 10 Hz | each OTA in p2 in unity feedback on its own bias line: input offset, and DC gain with the loop opened for AC |
| model_comparators.sp | transient, 82 strobes | each StrongARM's input offset from a ramp of 2 mV a strobe over ±80 mV at vcm_ota |
| model_bridge.sp | operating points | on-resistance of each device at 1.5 V across the speaker, body-diode drop, the threshold ladder's ratio and draw, the speaker's resistance |
| model_timing.sp | transient, 40 periods | strobe to the conducting gate crossing VDDH/2, and on to the other gate, leg A toggling against the load current |
| model_divider.sp | operating point, 1.5 µs transient | tap ratio and string resistance, then the tap time constant from a step |
| model_trimdac.sp | operating points | code-0 current and each bit's steered current, summing nodes held at vcm_ota |

A MIM size that a netlist uses and model_capacitors.sp does not list stops the bench. Each OTA's
input is fed from its crossed output through 1 GH, so the operating point is the offset's while
the 10 Hz drive through 1 F sees the open loop. An OTA with its inputs tied would rail on a mismatch
sample's offset. The comparators are strobed by a source with the clock generator's strobe edge
(0.11 ns from 10 to 90% at tt), whose corners are breakpoints, and the deck reads each level 1 ns
either side of its strobe and each decision half a period after it with `meas`. The trim bench runs the
same decks for each mismatch sample, all but the timing deck.

It then runs benches/loop.sp at the corner, as the loop bench runs it and over the periods that
loop.sp sets, reads it with benches/loop_post.py, and runs the model over the same periods with the
same triangular 80-period window. The VDD current of that transistor run, over its window, is the model's VDD draw. It prints:

| Figure | Run |
|---|---|
| agreement_pct | magnitude of 100 (model − transistor) / transistor on the mean output at 0.5 V (agreement_signed_pct keeps the sign) |
| thdn_pct | 1 kHz at 100 mW in the speaker's resistance, voltage across it, 20 Hz to 20 kHz through a four-term Blackman-Harris window; the power average of eight records of 64 tone periods after two, each with its own noise seed (thdn_worst_record_pct, the worst record, printed beside it) |
| thdn_top_pct | the same with VDDH at 3.6 V, with the bridge and timing decks run again at 3.6 V (8 Ω configuration, `--top-vddh 3.6`) |
| psrr_db | 100 mV peak at 217 Hz on VDDH, zero input, five ripple periods by a weighted sine fit |
| idle_supply_ma, idle_switch_pct | zero input for 4,000 periods after 100 |
| idle_window_supply_ma, idle_window_switch_pct | the idle deck's 60 + 4 × 40 periods with its three quarter-step kicks, read by benches/idle_post.py |

Every zero-input and THD+N run carries the circuit's own input-referred noise of 340 µV a period
(benches/harness.inc), seeded. The noise matters: without it the 1.5-bit loop puts odd harmonics
of the tone near 17 and 19 kHz that dithering breaks up, and the idle bridge never leaves state 0.
The speaker is read from benches/harness.inc and VDDH from the corner, and SIGNOFF_LOAD_OHM and
SIGNOFF_LOAD_UH override the speaker for another configuration. The tone is sized by two short
records, each scaling its amplitude by the load power it gave, because the loop's gain at a corner
is not exactly 3, and the bench stops if the eight records do not average 100 mW within 1%. One
record of 64 tone periods moves by about a tenth with its noise seed, which is why eight are
averaged.

### Figures

Each corner below is one run of `signoff sim signoff/bordrive.toml model` and `signoff sim
signoff/bordrive_4ohm.toml model` on commit f5e028e, with the extracted ota1 and int1. The
transistor figure is the loop deck's own run inside the bench. THD+N is the power average of the
eight records, with the worst record in parentheses.

| Part, corner | thdn_pct (worst record) | thdn_top_pct, VDDH 3.6 V | Mean output, model / transistor | agreement_signed_pct | psrr_db | Idle current, 4,000 periods / idle window | Switching share, 4,000 periods / idle window |
|---|---|---|---|---|---|---|---|
| 8 Ω, tt | 0.0767% (0.0806%) | 0.0872% | 1.5000 / 1.5075 V | −0.50% | 92.9 dB | 1.591 / 1.462 mA | 13.03 / 10.83% |
| 8 Ω, ss_hot | 0.0580% (0.0594%) | 0.0880% | 1.5154 / 1.5260 V | −0.69% | 91.4 dB | 1.344 / 1.216 mA | 12.13 / 10.00% |
| 8 Ω, ss_cold | 0.0597% (0.0627%) | 0.0903% | 1.5122 / 1.5224 V | −0.67% | 92.6 dB | 1.357 / 1.023 mA | 12.75 / 10.00% |
| 8 Ω, ff_cold | 0.0879% (0.0938%) | 0.0879% | 1.4843 / 1.4892 V | −0.33% | 89.4 dB | 1.761 / 1.686 mA | 14.85 / 14.17% |
| 4 Ω, tt | 0.1527% (0.1625%) | — | 1.4970 / 1.5045 V | −0.50% | 87.6 dB | 1.334 / 1.306 mA | 13.25 / 11.67% |
| 4 Ω, ss_hot | 0.1529% (0.1761%) | — | 1.5118 / 1.5251 V | −0.87% | 90.2 dB | 1.239 / 1.371 mA | 12.65 / 11.67% |
| 4 Ω, ss_cold | 0.1436% (0.1540%) | — | 1.5090 / 1.5219 V | −0.85% | 91.2 dB | 1.241 / 1.044 mA | 13.05 / 11.67% |
| 4 Ω, ff_cold | 0.1634% (0.1720%) | — | 1.4820 / 1.4875 V | −0.37% | 87.4 dB | 1.476 / 1.318 mA | 15.05 / 13.33% |

THD+N of the 8 Ω part is met at every corner, and with VDDH at 3.6 V at tt, ss_hot and ss_cold,
where the quantizer's step at the output is largest; the 4 Ω part misses it (doc/variant_4ohm.rst).
Most of what is left is the quantization error near 17 and 19 kHz, which comes in tones of the
tone's odd harmonics. The tap filter carries part of each feedback step into the next period,
which acts as excess loop delay and raises the out-of-band gain of the noise transfer, so the
summer also takes the divider taps at the end of p2 with the opposite sign (0.3 of a step per
step), and the second integrator's weight a2 is 0.165. doc/failures.rst records how this was chosen
on the model. The model leaves out the tap plates' load on the divider taps, two 53 fF plates
against about 31 pF.

PSRR sits at the run's noise floor: a run with no ripple reads 2.4 µV at 217 Hz against 2.8 µV with
it, so about 90 dB is a lower bound. The model takes its VDD draw from the loop deck at 0.5 V input,
not from an idle run. At ss_cold the idle window of the 8 Ω model reads 0.33 mA below its own long
run, which signoff/pending records (model_idle_window_current); doc/idle_window.rst tries longer
windows on the model.

The block figures of the same runs, as the model takes them:

| Part, corner | OTA1 / OTA2 gain | Path resistance | Edge delay / dead time | Tap tau | Cfb | Comparator offsets P / N |
|---|---|---|---|---|---|---|
| 8 Ω, tt | 74.5 / 64.3 dB | 0.984 Ω | 2.52 / 5.17 ns | 175.0 ns | 2.087 pF | −1 / −1 mV |
| 8 Ω, ss_hot | 73.2 / 61.9 dB | 1.484 Ω | 4.11 / 6.98 ns | 226.6 ns | 2.343 pF | −1 / −1 mV |
| 8 Ω, ss_cold | 74.6 / 63.4 dB | 1.016 Ω | 3.78 / 5.26 ns | 216.5 ns | 2.343 pF | −1 / −1 mV |
| 8 Ω, ff_cold | 74.8 / 64.7 dB | 0.712 Ω | 1.87 / 3.98 ns | 131.0 ns | 1.846 pF | +1 / +1 mV |
| 4 Ω, tt | 74.5 / 64.3 dB | 0.397 Ω | 2.16 / 8.19 ns | 175.0 ns | 2.087 pF | −1 / −1 mV |
| 4 Ω, ss_hot | 73.2 / 61.9 dB | 0.515 Ω | 2.90 / 10.79 ns | 226.6 ns | 2.343 pF | −1 / −1 mV |
| 4 Ω, ss_cold | 74.6 / 63.4 dB | 0.356 Ω | 2.63 / 7.72 ns | 216.5 ns | 2.343 pF | −1 / −1 mV |
| 4 Ω, ff_cold | 74.8 / 64.7 dB | 0.299 Ω | 1.64 / 6.16 ns | 131.0 ns | 1.846 pF | +1 / +1 mV |

With VDDH at 3.6 V the bridge and timing decks of the 8 Ω part read 0.918 Ω and 2.37 / 4.82 ns at
tt, 1.126 Ω and 2.96 / 5.83 ns at ss_hot, and 0.773 Ω and 2.73 / 4.25 ns at ss_cold (the bench's
decks at 3.6 V, run outside the bench on the netlists of commit 6798d3a, which these decks do not
see changed).

The OTA offsets read under 1 µV at every corner, as they must without mismatch. The comparators'
read ±1 mV, half a step of the 2 mV ramp, because without mismatch the threshold falls between two
levels next to zero. A run with mismatch samples gives each sample its own offsets, DAC currents and
capacitors.

### Cost

The loop deck and the THD+N records set the bench's cost. At the slowest corner, ff_cold, the
180-period loop deck took 408,083 Newton iterations, 53,831 accepted and 17,977 rejected time points
and 430 s of CPU time, against 280,079 iterations and 320 s at tt (ngspice's rusage, the counts of
`.options acct`; `signoff sim signoff/bordrive.toml model` on commit f5e028e, on a machine with
other runs sharing it). The block decks took 65 to 105 s. The model's runs took 434 to 441 s at tt,
ss_hot and ss_cold, where the eight THD+N records run at the corner's VDDH and again at 3.6 V, and
222 s at ff_cold, whose own VDDH is the top; each record of 66 tone periods takes about 19 s.

The trim bench runs every block deck but the timing deck for each of its 44 runs a part. Per
sample they took the CPU times below (sample 1, the 8 Ω part, /usr/bin/time on each deck, before
on commit b5812e4 and after on commit b8c9103). The comparator deck dominates both, and it now
takes 43,804 Newton iterations and 12,439 accepted and 1,545 rejected time points at tt. With the
clock generator it took 180,029, 35,826 and 11,314 (the 4 Ω part's tt sample 10).

| Corner | Before | After | Comparator deck, before / after |
|---|---|---|---|
| tt | 44.2 s | 6.4 s | 41.8 / 4.5 s |
| ss_hot | 45.4 s | 6.0 s | 42.1 / 4.6 s |
| ss_cold | 49.3 s | 6.4 s | 46.1 / 4.8 s |
| ff_cold | 49.7 s | 6.5 s | 47.2 / 4.8 s |

With the model's trim search a run takes about 9 s of CPU (97 s for the 11 runs of
`signoff sim signoff/bordrive_4ohm.toml trim --corner tt --samples 10`), against about 47 s.

`make model-speed` runs the model and the transistor loop deck over the same 300 periods at tt and
prints the CPU time of each per simulated millisecond. On commit c11d785, with other runs sharing
the machine, the model took 0.37 s and the transistor loop 4,976 s (583 s of ngspice transient time
for 117 µs), about 13,000 times as long. The model's figure is the mean of 20 runs, because one run
of 300 periods is shorter than the clock's resolution.

## Bench run times

The clean-clone run of commit f5e028e (the summer's tap path; later commits change documents only;
`bash .ci/run` with an empty HOME and CI=true, shared/ copied beside it read-only, a few short
model and trim runs beside it in its first minutes) exited 0 after 122.6 minutes of wall time on 8
cores, 2.6 minutes past the 120 allowed, and took 15.8 CPU-hours (56,616 s user and 278 s system
under /usr/bin/time) against 3.5, which signoff/pending records (run_time). Its verdicts were
SIGNOFF OPEN for signoff/bordrive.toml and signoff/bordrive_4ohm.toml, with every miss on
signoff/pending, and SIGNOFF PASS for signoff/ota1.toml and signoff/int1.toml. Its model bench
read the same figures as the `signoff sim` runs of the same commit (THD+N 0.0872%, 0.0880% and
0.0903% with VDDH at 3.6 V at tt, ss_hot and ss_cold). Its ngspice analysis times gave idle 27%,
loop 24%, model 20% (the loop deck inside it; the model's own records add about 440 CPU-seconds at
tt, ss_hot and ss_cold and 220 s at ff_cold) and sequence 20%; the slowest loop deck, at ff_cold,
took 409,371 Newton iterations and 53,933 accepted and 17,897 rejected time points, and the slowest
idle deck, at ff_cold, 476,358, 59,070 and 19,176. The supervisor's sag and restart cases of both
parts ran last and set the end of the run. doc/results_8ohm.rst and doc/results_4ohm.rst are
generated from its values.

The clean-clone run of commit 5809e92 (`bash .ci/run` with an empty HOME and CI=true, shared/ copied
beside it read-only, the machine otherwise idle) took 106 minutes of wall time on 8 cores and 13.7
CPU-hours (48,905 s user and 253 s system under /usr/bin/time), against the aims of 30 minutes and
3.5 CPU-hours, which signoff/pending records (run_time). The shares below are those of ngspice's
printed analysis times in that run, which count elapsed time with 16 or more runs sharing the
cores, so they give each bench's part of the CPU time rather than its seconds. The supervisor and
gatedrive decks print their counts in another form and are left out of the sum; the supervisor's
sag cases ran last and set the end of the run.

| Bench | Runs (8 Ω + 4 Ω) | Share | Slowest run: Newton iterations, accepted / rejected points |
|---|---|---|---|
| idle | 4 + 4 | 26% | ff_cold 8 Ω: 475,241, 56,823 / 18,298 |
| sequence | 8 + 8 | 24% | ss_cold 8 Ω, VDD first: 142,133, 26,920 / 10,560 |
| loop (180 periods) | 6 + 6 | 21% | ff_cold 8 Ω: 391,650, 50,248 / 17,011 |
| model (block decks and the loop deck) | 4 + 4 | 18% | ff_cold 8 Ω loop deck: 391,650, 50,248 / 17,011 |
| trim_loop | 2 | 3% | tt, code 63: 230,759, 39,540 / 12,534 |
| ota1_cm, ota2_cm | 8 + 8 | 4.5% | ff_cold 4 Ω ota1_cm: 147,119, 16,516 / 2,241 |
| trim (block decks of each sample) | 42 + 44 | 1.5% | 45,162, 12,427 / 1,722 a comparator deck |
| shifter_floor | 4 + 4 | 1.3% | ss_hot 4 Ω at 4.95 V: 164,160, 26,388 / 10,341 |

What changed the cost since the run of commit c3827f8 (90 minutes, 11.0 CPU-hours): the trim bench's
block decks take about 9 CPU-seconds a sample instead of 47, the loop deck runs 180 periods instead
of 300 (the model bench's own loop run follows it), each bridge device is one kit instance with m,
and the chip has one clock-loss detector. The undervoltage lockout's sag and restart cases of the
supervisor bench and the shifter_floor bench were added, each sag case 100 to 240 CPU-seconds with
the clock running. doc/failures.rst (Time points of the whole-chip decks) records what sets the
time points and the attempts at them. The table that follows is from the earlier run of commit
f7be92c.


Each ngspice run uses one thread. The whole-chip benches print their Newton iterations and accepted
and rejected time points (ngspice's rusage, the counts that `.options acct` gives) at the end of
their logs. The counts below are those of the clean-clone CI run of commit f7be92c at each bench's
slowest corner, with the extracted ota1 and int1, except the model bench's, which come from the
runs on commit 24d2007 that cut its loop deck to 200 periods. The seconds are ngspice's transient
analysis time in that run, with 14 to 18 runs sharing the eight cores, so they run two to three
times a quiet machine's.

| Bench | Run | Slowest corner | Newton iterations (8 Ω / 4 Ω) | Accepted / rejected points (8 Ω) | Time at that corner; all runs of the 8 Ω part |
|---|---|---|---|---|---|
| loop | 300 periods, Gear, KLU | ff_cold | 697,121 / 670,719 (tt 442,551 / 485,734) | 88,081 / 29,122 | 2,735 s; 12,216 s over six runs |
| model | block decks, the loop deck (cut to 200 periods then) and six model runs | ff_cold | 442,635 / 420,176 (tt 285,019 / 308,927) | 56,281 / 18,453 | 643 s on a less loaded machine (commit 24d2007) |
| idle | 220 periods, Gear, default solver | ff_cold | 470,962 / 482,303 (tt 292,385 / 343,674) | 56,561 / 17,301 | 2,548 s; 7,692 s over four |
| sequence | 26 µs, one run a supply order, default solver | ff_cold, VDD first | 141,510 / 143,009 | 27,747 / 10,165 | 966 s; 6,624 s over eight |
| trim_loop | 180 periods, one run a code (8 Ω only) | tt, code 0 | 236,714 | 40,144 / 13,421 | 936 s; 1,878 s over two |
| gatedrive | both legs at once, Gear | ss_cold | 276,437 / 277,614 | 134,045 / 454 | 297 s; 1,228 s over four |
| supervisor | four cases of the partial chain | ff_cold, VDD drop | 59,901 / 72,768 | 8,127 / 2,136 | 114 s; 1,029 s over 16 |
| supervisor, sag and restart cases (commit d9af1d6, not yet in a CI run) | VDD held at 0.9, 1.1 or 1.3 V, ramped to zero, or sagging and returning, clock running | ff_cold, 1.3 V | 254,983 (tt 193,729) | 32,810 / 13,017 | 175 s; a restart run 95 to 130 s |
| shifter_floor (same) | VDD falling from 1.45 to 0.85 V over 30 µs | ss_cold, VDDH 4.95 V | 109,750 | 17,809 / 6,223 | 28 s |
| uvlo (same) | VDD down to 0.9 V and back at 10 mV/µs | ss_cold | 4,154 | 1,724 / 7 | under a second |
| ota1_cm, ota2_cm | 60 clocked periods | ff_cold | 142,902 and 139,585 / 147,119 and 145,274 | 16,237 / 2,300 | 268 and 201 s |
| int1 | input sweep | ff_cold | 47,959 / 49,078 | 16,026 / 363 | 51 s |
| leg | one leg switched against the load each way | ff_cold | 10,236 / 10,494 | 2,518 / 615 | 11 s |
| trim | block decks of one mismatch sample and the model's search, 44 runs a part | ff_cold | | | about 9 s of CPU a run (commit b8c9103) |
| ota1, ota2, noise, bridge, divider, summer, strongarm, clockgen, bias, trim_start, trim_dac | AC, noise, DC and short transients | | | | about a second to a few minutes each |

The run took 112 minutes of wall time on this machine's 8 cores with both configurations signed
off at once, while other simulations shared the machine for most of it. The last clean-clone run,
of commit 394df86 with the model bench's 200-period loop deck, on a machine otherwise idle but for
a few seconds of model runs, took 113 minutes. Its ngspice runs kept the
cores busy for about 100 minutes, an estimated 10 CPU-hours, against aims of 30 minutes and 2 hours,
which signoff/pending records (run_time). The loop, model, idle and sequence benches of the two
parts take about three quarters of it. The 4 Ω configuration's rows double the cost of the 8 Ω
part's, and the model bench's second loop run at each corner adds about half a loop bench.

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
| cells/ | one hand-written SPICE subcircuit a file, the top cell bordrive.spice, whose gate drivers and legs the configuration's load file picks |
| rtl/ | the trim logic in SystemVerilog and its testbenches (doc/trim_logic.rst) |
| flow/ | the trim logic's run through the stock OpenROAD flow: configuration, constraints, timing script |
| benches/ | ngspice decks, one for each bench of signoff/bordrive.toml, and the scripts that measure their waveforms |
| signoff/ | the locked limits, the configuration and the pending list |
| sweeps/ | configurations of the runs made once outside CI (make crossings, mismatch, offsets, efficiency, logic-loop) |
| model/ | the real-number SystemVerilog model, its testbench under model/tb, the model bench and its measures |
| tests/ | unit tests of the measurement scripts and the model, and planted faults under tests/faults |
| doc/ | datasheet (datasheet.rst, with its results tables generated from a sign-off run), error budget, design review, design failures, trim logic, the 4 Ω variant, crossing corners |
