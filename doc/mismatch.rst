Mismatch
========

Mismatch enters bordrive's output through the OTA1 offset (seven times over, to the output), the
Cin to Cfb ratio and the trim DAC's units. The comparators' offsets are shaped by the loop. CI runs
the short block decks with ten fixed-seed samples (trim_dac at tt and ss_cold, ota1_offset at tt).
The whole loop with samples and the comparator decks cost too much for CI, so they are make targets
whose results are kept here. Every figure on this page comes from the schematic.

Whole loop
----------

``make mismatch`` runs the loop bench with ten samples at tt and at ss_hot (sweeps/mismatch.toml),
on the cells and benches of commit 3fab6ff (unchanged at the end of this work). The trim code is mid-scale (32), so each figure carries that sample's own
offset before trim.

.. list-table::
   :header-rows: 1

   * - Corner
     - vout_mean_v over ten samples
     - σ
     - Efficiency
     - Row vout_dc_mismatch (1.455 to 1.545 V)
   * - tt
     - 1.4914 to 1.5147 V
     - 7.7 mV
     - 88.4 to 90.7%
     - met in every sample
   * - ss_hot
     - 1.5088 to 1.5340 V
     - 8.3 mV
     - 84.6 to 86.5%
     - met in every sample, 11 mV inside the bound at worst

The spread is the OTA1 offset seen through the loop, which the trim search takes out at power-up.
The nominal runs give 1.5020 V at tt and 1.5206 V at ss_hot (clean-clone CI run on d72b162).

Block decks
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - Samples
     - Result
     - Run
   * - OTA1 offset referred to the output, mean and 3σ
     - 10 at tt
     - −19.9 to +14.6 mV, within the ±100 mV that the trim span leaves (row ota1_offset_out)
     - clean-clone CI run on d72b162
   * - Trim DAC span at code 63 and code 0
     - 10 at tt and 10 at ss_cold
     - +130.3 / −125.3 mV at worst, at ss_cold (rows trim_span_pos_mismatch, trim_span_neg_mismatch)
     - clean-clone CI run on d72b162
   * - Trim DAC step from code 31 to 32
     - 10 at tt and 10 at ss_cold
     - σ 0.101 LSB at tt and 0.129 LSB at ss_cold (row trim_step_mid_sigma, at most 0.25 LSB)
     - clean-clone CI run on d72b162
   * - Comparator threshold shift referred to y1, mean and 3σ
     - 10 at tt
     - P −0.40 to +0.36 step (σ 0.126), N −0.55 to +0.55 step (σ 0.182), against ±0.25 step:
       missed, listed in signoff/pending (comparator_offset)
     - ``make offsets`` (comparator_offset bench, schematic) on the branch that brought the
       bench's finer staircase, with the landed comparator and summer

The comparator's miss does not move the output, because the loop shapes a threshold shift like
quantization error, but a shift past a quarter step narrows the zero state's band and so changes the
idle pattern.

The bench gives each comparator a summer of its own, so both staircases run in the same 27 periods,
with settings 0.025 step apart from 0.2 to 0.8 step. It costs about 30 CPU-seconds a sample at tt.
An earlier version stepped 0.05 apart and ran the two staircases one after the other with a 0.1 ns
largest step, at about 130 CPU-seconds a sample. A sample whose threshold lies outside 0.2 to 0.8
step prints no figure, so the row fails.

The summer is not the cause. Its differential output just before the strobe, printed from a copy of
the bench, spreads by about 0.002 step over the same ten samples, so the spread comes from the
StrongARM, whose input-referred offset is about 9 mV (σ) against 0.0795 V a step at tt. The cell
changes we tried, each over the same ten samples at tt:

.. list-table::
   :header-rows: 1

   * - StrongARM change
     - P and N, σ in steps
     - Outcome
   * - input pair 32/0.5 (from 16/0.15)
     - 0.026 and 0.034 (0.05-step bench), 0.03 and 0.06 (this bench)
     - rows met at tt, but comparator_cm_range fails at ss_cold: the pfet's threshold is about
       1.0 V at L = 0.5 µm against 0.69 V at 0.15 µm (tt), so at 0.5 V and 0.7 V input common mode
       the decision takes 6 ns or never comes
   * - pair 32/0.5 with its well on the tail, and 48/0.5
     - not run
     - comparator_cm_range still fails at ss_cold
   * - pair 32/0.5 and latch pair 4/0.3 and 2/0.3
     - 0.04 and 0.07
     - no better than the pair alone
   * - pair 64/0.15
     - 0.08 and 0.11
     - no better than 16/0.15
   * - pair 32/0.15 with a 4/0.15 tail
     - 0.07 and 0.11
     - no better
   * - pair pfet_01v8_lvt 24/0.5
     - P −0.26 to +0.26 step, N beyond ±0.3 step in two samples
     - worse

So a short-channel pair does not gain from area, and a long-channel pair lacks the headroom at the
top of the input range. The next step is to give a long-channel pair its headroom, for example by
moving the comparator inputs' common mode (the summer's right-plate reset) down.
