Crossing corners
================

The locked corners pair slow devices with low supplies and fast devices with high ones. The
specification's ranges also allow the crossings below, so each block's shortest bench ran once at
each of them, outside CI. The corners are defined in sweeps/crossings.toml, which includes the
sign-off configuration, so every row of the project's own is judged there as well. The runs were
made with ``make crossings`` (tools/crossings.sh) on the schematic, with the sample rows left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - VDDH
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.62 V
     - 2.7 V
     - 85 °C
     - typical
   * - tt_vdd_low_vddh_high
     - tt
     - 1.62 V
     - 3.6 V
     - 27 °C
     - typical
   * - ss_passives_low
     - ss
     - 1.8 V
     - 3.3 V
     - 27 °C
     - res and cap low
   * - ff_passives_high
     - ff
     - 1.8 V
     - 3.3 V
     - 27 °C
     - res and cap high

Results
-------

Every row met its bound at every crossing. The worst figure of each row is listed below.

.. list-table::
   :header-rows: 1

   * - Row
     - Bound
     - Worst figure
     - At
   * - tap_tau
     - 117 to 234 ns
     - 224.5 ns
     - ff_passives_high
   * - bridge_ron
     - at most 2.5 Ω
     - 1.32 Ω
     - ff_hot_low
   * - ota1_pm
     - at least 60°
     - 83.7°
     - ss_passives_low
   * - ota2_pm
     - at least 60°
     - 85.1°
     - ss_passives_low
   * - int1_transfer
     - at most 0.5%
     - 0.41%
     - ff_hot_low
   * - ota1_cm_settle, ota2_cm_settle
     - at most 100 ns
     - 26.4 ns, 5.1 ns
     - ff_hot_low
   * - ota2_input_cm
     - within ±50 mV
     - −32.1 mV
     - ff_hot_low
   * - threshold_pos, threshold_neg
     - 0.45 to 0.55 step
     - 0.4955 and 0.5076
     - ss_passives_low, ff_passives_high
   * - clock_gap
     - at least 2 ns
     - 4.64 ns
     - ff_passives_high
   * - comparator_decide
     - at most 5 ns
     - 0.77 ns
     - tt_vdd_low_vddh_high
   * - both_legs_switch_gap
     - at least 0.5 ns
     - 1.64 ns
     - tt_vdd_low_vddh_high
   * - trim_span_pos, trim_span_neg
     - at least ±120 mV
     - +161.3 and −156.2 mV
     - ff_passives_high
   * - ota1_input_cm
     - at most 30 mV
     - 1.83 mV
     - ss_passives_low

The flags (summer_decisions, summer_range, comparator_sign_pos, comparator_sign_neg,
comparator_cm_range) read right at every crossing, and tap_ratio stays at 0.25714. The bias bench
has no row. Its vcm_in settles in 5.6 to 6.4 µs, and it holds vcm_in at VDD/2, so with VDD at 1.62 V
vcm_in is 0.81 V while the audio input's common mode stays at 0.9 V. That moves OTA1's input common
mode by about 77 mV at the low supply (ota1_cm bench), which every row above tolerates but which the
next revision of the bias cell should remove.

Every bench ran on the cells of commit 3fab6ff, which are the landed ones. The divider, bridge,
summer, OTA, int1 and common-mode benches were run a second time after the bias cell's fingers
changed, and the figures above are from that run. The largest change was ota2_cm_settle at
ff_hot_low, from 5.4 ns to 5.1 ns.
