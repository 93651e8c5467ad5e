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
     - P −0.39 to +0.28 step (σ 0.11), N −0.34 to +0.38 step (σ 0.12), against ±0.25 step:
       missed, listed in signoff/pending (comparator_offset)
     - ``make offsets`` (comparator_offset bench) on the trim DAC's branch at commit ec3de74, whose
       comparator and summer cells are those landed

The comparator's miss does not move the output, because the loop shapes a threshold shift like
quantization error, but a shift past a quarter step narrows the zero state's band and so changes the
idle pattern. The StrongARM's input pair is to be enlarged.
