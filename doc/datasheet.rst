bordrive datasheet
==================

bordrive is a filterless three-level class-D speaker driver for SKY130. It drives an 8 Ω, 20 µH
speaker directly from an H-bridge on the battery supply VDDH, with a gain of 3 V/V from a
differential input at 0.9 V common mode. A second-order switched-capacitor sigma-delta loop with a
1.5-bit quantizer is closed around the bridge nodes, so dead time, on-resistance and supply ripple
sit inside the loop. The output offset is trimmed once after power-up by a 6-bit current DAC that a
small logic block sets. A variant for a 4 Ω speaker on VDDH of 4.5 V is described at the end.

The IP has three parts:

- the analog core ``bordrive`` (cells/), hand-written SPICE on the kit's devices, with the first
  integrator (ota1 and int1) drawn in Magic;
- the trim logic ``trim_search`` (rtl/), synthesised on sky130_fd_sc_hd and routed by the stock
  OpenROAD flow (flow/);
- the power-on reset cell ``por`` (cells/por.spice), the trim logic's only reset.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 16 46

   * - Pin
     - Type
     - Direction
     - Range
     - Function
   * - inp, inn
     - analog
     - in
     - 0.6 to 1.2 V
     - differential audio input, 0.6 V peak full scale at 0.9 V common mode, driven through 1 kΩ
   * - clk
     - digital, VDD
     - in
     - 0 to VDD
     - 2.56 MHz, 50% duty; also clocks the trim logic
   * - ibias
     - analog
     - in
     - 10 µA
     - bias current into the pin
   * - trim_en
     - digital, VDD
     - in
     - 0 to VDD
     - a rising edge starts one offset trim (trim logic)
   * - trim[5:0]
     - digital, VDD
     - out
     - 0 to 63
     - trim code from the trim logic into the core, 32 after power-up
   * - qp, qn
     - digital, VDD
     - out
     - 0 to VDD
     - quantizer state: qp high for +1, qn high for −1
   * - outp, outn
     - power
     - out
     - 0 to VDDH
     - bridge nodes, to the speaker
   * - vdd
     - supply
     -
     - 1.62 to 1.98 V
     - core supply
   * - vddh
     - supply
     -
     - 2.7 to 3.6 V
     - bridge supply (the battery)
   * - vss
     - ground
     -
     -
     - one ground for core and bridge

Inside the IP the trim logic drives the core's cal and trim pins and reads qp and qn. The trim
logic also gives busy (a search is running) and saturated (the last search ended at an end code with
more than half a step left).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Models
     - VDD
     - VDDH
     - Temperature
     - Resistors, capacitors
   * - tt
     - tt
     - 1.8 V
     - 3.3 V
     - 27 °C
     - typical
   * - ss_hot
     - ss
     - 1.62 V
     - 2.7 V
     - 85 °C
     - high
   * - ss_cold
     - ss
     - 1.62 V
     - 2.7 V
     - −40 °C
     - high
   * - ff_cold
     - ff
     - 1.98 V
     - 3.6 V
     - −40 °C
     - low

The default conditions are the tt corner with an 8 Ω + 20 µH load, a 2.56 MHz clock and 10 µA into
ibias.

Operation
---------

Each clock period both comparators decide at the strobe, and the SR latches hold qp and qn for the
period. State +1 drives outp to VDDH and outn low, −1 the reverse, and 0 holds both legs low, so a
zero input idles the bridge with both low-side devices on. The first integrator samples the
filtered divider taps about 170 ns after the bridge edge. The summer takes the same taps at the
end of p2 with the opposite sign, which takes out of the next decision the part of each feedback
step that the tap filter carries into the next period. Each gate driver watches its partner's
decision, so the two legs are never driven high together. One clock-loss detector serves both
drivers, and a stopped clock or a falling VDD puts the bridge in state 0 within about 1 µs.

VDD can also sag and stay low while the battery keeps VDDH up. Below about 1.3 V the level
shifters still work, but the clock generator's and then the gate drivers' stop flipping, and a leg
could stay high. An undervoltage lockout on VDDH (cells/uvlo.spice) watches VDD and, below its
trip level, holds both legs low through the gate drivers and empties the power-on reset's
capacitor. It lets go a few tens of millivolts higher, so when VDD returns the trim logic starts
again from reset, as after power-up. The trip lies above the lowest VDD at which every level
shifter still flips and above a 1.3 V sag, and the release below VDD's 1.62 V minimum (rows
uvlo_trip and uvlo_release). The lockout draws 2 to 9 µA from VDDH.

After power-up the power-on reset holds the trim logic until VDD is up when VDD rises within about
5 µs, which leaves cal low and the code at 32. The cell times the ramp rather than reading VDD, so a
slower ramp releases the reset before VDD is up (doc/trim_logic.rst). A rising edge on trim_en then starts one search. The logic asserts cal, which shorts the
input inside the first integrator, and sets the code by successive approximation on the sign of the
sinc²-filtered bitstream, with a last window at the neighbouring code that keeps the one with the
smaller output. A search takes 7 × 2112 clock periods (5.8 ms), and the input is ignored while cal
is high. doc/trim_logic.rst describes the search and its timing.

Results
-------

The tables below are generated by tools/datasheet_results.py from the values of one sign-off run,
which each table names. "Extracted" means transistor-level ngspice with the drawn ota1 and int1
taken from their extracted layouts and the other blocks as schematics with junction areas.
"Model" means the real-number SystemVerilog model with parameters taken from block decks that the
same run made at that corner. Rows that are not met stand in signoff/pending with their reasons.

- 8 Ω part: results_8ohm.rst
- 4 Ω variant: results_4ohm.rst

Offsets before and after trim
-----------------------------

The trim bench runs, for each of 10 mismatch samples at each corner, the block decks of OTA1, the
comparators and the trim DAC with that sample's mismatch, and then the trim search on the model. It
prints the output offset at code 32 before the search and at the code the search leaves. The rows
are offset_untrimmed_in_span and offset_trimmed in the results tables.

Curves
------

The curves come from ``make datasheet``, which runs the model at tt with the block figures of a
model bench run at tt and draws them with tools/datasheet_plots.py. The transistor points of the
efficiency plot are the loop bench at tt with the extracted first integrator, from
``make efficiency`` (doc/efficiency_tt.csv).

.. figure:: efficiency.png

   Efficiency against load power at tt, DC input from 0.03 V to 0.55 V. The model's curve takes the
   block figures of ``signoff sim signoff/bordrive.toml model --corner tt`` on commit f5e028e; the
   points are transistors (doc/efficiency_tt.csv).

.. figure:: thdn.png

   THD+N in the 20 Hz to 20 kHz band against load power at 1 kHz and tt, from the model with the
   same block figures (one record of 64 tone periods, the circuit's input-referred noise on; the
   load power on the axis includes that of the idle pulses). Below about 30 mW the noise floor of
   the shaped quantization noise sets the figure; 0.1% is the limit at 100 mW.

.. figure:: spectrum.png

   Speaker voltage spectrum at 1 kHz and 100 mW, tt, from the model with the same block figures.
   The grey line marks 20 kHz; the shaped quantization noise rises above it.

.. figure:: int1_layout.png

   Layout of the first integrator's capacitor and switch cell int1 (doc/layout.rst).

4 Ω variant
-----------

The variant drives a 4 Ω, 20 µH speaker from VDDH of 4.05 to 4.95 V (4.5 V typical) with the same
loop, gain and trim. Its bridge has twice the units of each device, and its corners are those of the
8 Ω part with VDDH of 4.5, 4.05, 4.05 and 4.95 V. doc/variant_4ohm.rst describes what changed.
