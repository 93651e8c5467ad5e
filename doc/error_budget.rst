Error budget
============

This budget was written before any block was sized. Each term names the bench figure that holds it
against transistors, and the measured column is filled in from sign-off runs as the benches come up.
A blank measured entry means the bench has not produced that figure yet.

Gain at 0.5 V DC input
----------------------

The specification allows 1.5 V ± 3% (1.455 V to 1.545 V) at every corner. The loop gain is
G = Cin / (k_eff · Cfb) = 1.5 pF / (0.25 · 2.0 pF) = 3, so only ratios and residues enter.

.. list-table::
   :header-rows: 1

   * - Term
     - Mechanism
     - Budget
     - Held by
     - Measured
   * - Capacitor ratio
     - Cin : Cfb is 3 : 4 units of cap_mim_m3_1 in one common-centroid array. The kit's
       Pelgrom figure gives σ 0.14% for the ratio; the simulation models give 0.023%.
     - 0.15%
     - int1_ratio.ratio_error_pct with 10 samples at every corner on the drawn array (row
       int1_ratio_error, mean ± 3σ); loop.vout_mean_v with mismatch samples (make mismatch)
     - see the layout document; mismatch sweep in doc/mismatch.rst
   * - Divider ratio
     - res_high_po 26 : 9 identical units, systematic head resistance cancels
     - 0.3%
     - divider.k_ratio
     - k = 0.2571 at every corner (divider bench, schematic)
   * - Tap loading residual
     - Cfb is emptied in p2, so in p1 it loads the tap like 1/(fs·Cfb) ≈ 195 kΩ against the
       divider's 5.6 kΩ. The tap reads 2.8% low, which the 26 : 9 ratio (k = 0.257) makes good
       at tt. What is left moves with the res and cap corners.
     - 0.9%
     - loop.vout_mean_v at ss and ff corners
     - vout +0.13% at tt, +1.37% at ss_hot, +1.14% at ss_cold, −0.83% at ff_cold
       (clean-clone CI run on d72b162, schematic)
   * - Dead time
     - Volt-seconds lost while both devices of a leg are off. The tap filter (τ = 0.45 T)
       carries most of them into the sample, so the loop corrects them.
     - 0.2%
     - loop.dead_min_ns, gatedrive.dead_min_ns
     - least gap 1.95 ns at tt and 1.35 ns at ff_cold in the loop (clean-clone CI run on d72b162, schematic)
   * - OTA1 gain
     - Finite gain leaves a small charge on the summing nodes. At 60 dB and a feedback factor
       of 0.45 the integrator leaks about 0.2% a period, which the loop gain takes out in band.
     - 0.1%
     - ota1.gain_db ≥ 60 dB
     - 73.1 dB at ss_hot to 74.8 dB at ff_cold (ota1 bench on commit d43b126, schematic)
   * - Input charge transfer
     - The input switches are thick nfets on VDDH-level phases. Their on-resistance and charge
       injection change the charge that Cin delivers across the input range.
     - 0.5%
     - int1.cte_max_pct at every corner (project row int1_transfer, bound 0.5%)
     - 0.24% at tt, 0.36% at ss_hot, 0.24% at ss_cold, 0.25% at ff_cold with y1 swinging
       ±0.68 V (int1 bench on commit d43b126, schematic), after OTA1's cascode bias was mended;
       0.27% at tt, 0.41% at ss_hot, 0.28% at ss_cold, 0.26% at ff_cold on the extracted int1
       and ota1 (int1 bench on commit eb0302f)
   * - Averaging
     - The triangular window over the loop deck's last 80 periods leaves ΔI1/N² of a step, and
       the loop's slow patterns at a DC input add to it.
     - 0.3%
     - unit test of the window on a known sequence; the window against a longer one on the same
       runs
     - unit tests in tests/test_measure.py pass; over the twelve 180-period loop runs of both parts
       (clean-clone run of commit f5e028e, extracted ota1 and int1) the 80-period window ending at
       period 132 read the mean output within 0.3% of the 128-period window ending at 180

The sum is 2.45%, which leaves 0.55% against the specification's 3%. The loop bench's worst
figure is 1.5206 V at ss_hot, 1.4% high (clean-clone CI run on d72b162), which is the tap loading
residual at the high res and cap corner.

Efficiency at 0.5 V DC input
----------------------------

The specification asks for 75% at every corner as load power over total supply power. The load
takes (1.5 V)² / 8 Ω = 281 mW. The losses are budgeted at the slow, hot corner.

.. list-table::
   :header-rows: 1

   * - Term
     - Mechanism
     - Budget at ss_hot
     - Held by
     - Measured
   * - On-resistance
     - 0.0352 A² through the pfet of one leg and the nfet of the other, R_path 1.6 Ω
       (the specification's ceiling is 2.5 Ω)
     - 56 mW
     - bridge.ron_ohm at ss_hot
     - 1.48 Ω at ss_hot (clean-clone CI run on d72b162, schematic)
   * - Gate charge
     - two legs' gates swung to VDDH at up to fs
     - 1 mW
     - loop.efficiency_pct
     - efficiency 84.9% at ss_hot, 89.5% at tt (clean-clone CI run on d72b162, schematic)
   * - Output capacitance and body diodes
     - node capacitance charged through the devices, and body-diode conduction during dead time
       (2 mW at 8 ns)
     - 3 mW
     - loop.efficiency_pct, loop.dead_min_ns
     - within the efficiency above
   * - Divider
     - 29 kΩ from each bridge node while the node is high
     - 0.5 mW
     - loop.efficiency_pct
     - within the efficiency above
   * - VDD side
     - OTAs, comparators, clocks, bias
     - 2 mW
     - idle.supply_ma
     - idle current 1.52 mA at tt (clean-clone CI run on d72b162, schematic)

Total loss is about 63 mW, so the efficiency is about 82% at ss_hot and higher at tt.

Offset
------

The OTA1 input offset reaches the output multiplied by (Cin + Cfb) / (k · Cfb) = 7. Before sizing
we estimated a 3σ offset of about 6 mV, so about 40 mV at the output. Ten mismatch samples of the
first integrator with cal asserted give σ = 0.83 mV at the input, 5.8 mV at the output, and a 3σ
range of −20 to +15 mV (ota1_offset, tt, schematic). The row ota1_offset_out holds this range
inside ±100 mV, which leaves 20 mV of the smallest span for the DAC's own offset current and the
half LSB.

The trim DAC must span at least ±120 mV at every corner (trim_dac.span_pos_mv and
trim_dac.span_neg_mv). The span is worked out from the corner's own Cfb and the bias cell's
current. At ss_cold Cfb is 12.8% high and the DAC current 12% low, so the typical span is set to
+175 / −169 mV at tt to keep +136 / −131 mV at ss_cold, and ten mismatch samples there still give
at least −125 mV (σ 2.6%). At ff_cold the span is +202 / −195 mV. After trim the specification
allows ±5 mV. Half an LSB is 2.7 mV at tt and 3.2 mV at ff_cold, and DAC non-linearity and the sinc²
residue take another 1.5 mV. The mid-code step has σ 0.10 LSB at tt and 0.13 LSB at ss_cold over ten
samples, and its own systematic error stays within ±0.07 LSB at every corner. The whole loop with
cal asserted gives +170 mV at code 63 at tt (trim_loop, schematic) against the trim_dac deck's
+175 mV. The DAC's full-scale current settles within 1% 13 to 16 µs after the supply ramp starts
(trim_start.settle_us), before the loop benches open their averaging window at 20 µs.

The comparator offsets are shaped by the loop and do not reach the output. They only move the two
thresholds of the 1.5-bit quantizer, and the decisions keep their order as long as each threshold
stays within a quarter step of its nominal half step, so the rows comparator_p_offset and
comparator_n_offset hold the mean ± 3σ of each shift inside ±0.25 step.

Noise
-----

kT/C noise of the input and feedback capacitors is 4kT(Cin + Cfb) / (Cin² · OSR), about 20 µVrms at
the input and 60 µVrms at the output. OTA1 thermal noise takes 15 µV and its 1/f noise at most
50 µV, the divider 6 µV. The root sum is about 80 µVrms against the 100 µVrms stretch row, taken
from noise.vout_uvrms, which is an estimate from .noise because ngspice has no periodic noise
analysis. The noise bench gives 118.4 µVrms at tt and 127.7 µVrms at ss_hot (clean-clone CI run on d72b162,
schematic). OTA1 has
more folded thermal noise than budgeted, about 66 µVrms at the output at tt, so the stretch row is
missed.

THD+N at 100 mW
---------------

The plan gave the shaped quantization noise 0.06% of the 0.1% at VDDH 3.6 V, the dead-time residue
0.03% and the divider's voltage coefficient 0.01%, with no OTA1 slewing. The quantization share is
the one that matters, because the quantizer's step at the output is VDDH. It is not white: most of
it lies in tones of the tone's odd harmonics near 17 and 19 kHz, which the circuit's own noise
breaks up. The tap filter carries part of each feedback step into the next period, which acts as
excess loop delay and raises the out-of-band gain of the noise transfer. Two 53 fF plates for each
comparator take the divider taps straight into the summer with the opposite sign (0.3 of a step
per step), which takes the delayed part out again, and the second integrator's weight a2 is
0.165 (Ca2 0.66 units), which shapes the noise harder in band. The rows thd_n and thd_n_top_vddh take the
power average of eight records of 64 tone periods, each with its own noise seed, with the tone
sized for 100 mW in the speaker's resistance. The model bench reads 0.0580%
to 0.0879% at the corners' own VDDH, and 0.0872% at tt, 0.0880% at ss_hot and 0.0903% at ss_cold
with VDDH at 3.6 V
(``signoff sim signoff/bordrive.toml model`` on commit f5e028e, model).

Idle current
------------

At zero input the loop idles in isolated ±1 pulses. Each pulse leaves up to 64 mA in the 20 µH load
to decay in state 0, which costs about 1.4 mA from VDDH at 14 to 20% switching. The
rest is OTA1 0.15 mA, OTA2 0.04 mA, bias, references and the threshold divider 0.07 mA, clocks and
comparators 0.05 mA, trim DAC 0.03 mA (its gate follower takes 20 µA). The total is about 1.77 mA
against 2 mA, held by idle.supply_ma. The idle bench gives 1.71 mA and 15.8% switching at tt and 13.3% at ff_cold, with the input noise sized
from the noise bench (``signoff sim signoff/bordrive.toml idle`` on commit f5e028e, extracted ota1
and int1).

Start-up
--------

While one supply is up and the other is not, the load current must stay below 10 mA. This is a
row of the project's own (sequence.peak_load_ma), because a level shifter without VDD settles by
mismatch and could leave one leg high and the other low.
