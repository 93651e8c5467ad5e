Trim logic and power-on reset
=============================

The output offset of bordrive is trimmed once after power-up by trim_search, a small synchronous
block on sky130_fd_sc_hd clocked by the 2.56 MHz loop clock. It asserts cal, which shorts the
input inside the first integrator, so the loop's mean output is its own offset plus the trim DAC's
output. It then looks at the quantizer bitstream qp − qn and sets the 6-bit code so that this mean
ends as close to zero as the DAC's step allows.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - loop clock; qp and qn are sampled at its rising edge
   * - por_b
     - in
     - from the power-on reset cell, low while VDD comes up; the block's only reset
   * - trim_en
     - in
     - a rising edge starts one search; the level is otherwise ignored
   * - qp, qn
     - in
     - quantizer decisions, +1 when qp is high, −1 when qn is high
   * - cal
     - out
     - high during a search
   * - trim[5:0]
     - out
     - trim code, 32 after reset, held between searches
   * - busy
     - out
     - high during a search
   * - saturated
     - out
     - the last search ended at code 0 or 63 with more than half a step left

Search
------

On a rise of trim_en (after a two-stage synchroniser) the block asserts cal, sets code 32 and runs
seven measurement windows. Each window first waits 64 periods, so the loop's integrators settle
after the code change, and then accumulates qp − qn for 2048 periods with triangular weights
(1, 2, ... 1024, 1023, ... 0), which is a sinc² filter of two 1024-period boxcars. Only the sign and
size of this sum are used. The first six windows are a plain successive approximation from the
MSB: a positive sum (output high) clears the bit under trial, since a higher code raises the
output.

A search on the sign alone always stops on the same side of zero, one step wide, whatever constant
the DAC adds. The seventh window therefore measures the other neighbour of the last trial code
(one code lower if the last sum was positive, one higher otherwise, and 62 when the last trial was
63), and the code whose sum is smaller in size is kept. The residue then stays within half a step
for any offset inside the span. When both sums have the same sign, the search has hit an end of the
span. The far code's output is then the near one's plus a step, so saturated is set when three
times the near sum exceeds the far one, that is when more than half a step is left at the end code.

For example, with the model at its typical figures (5.20 mV a step) and an output offset of
+54.07 mV, the search keeps code 22 with a residue of +2.04 mV (0.39 step), and with +55.11 mV it
keeps code 21 with −2.12 mV (logic bench, `signoff sim signoff/bordrive.toml logic` on commit
a70f535).

A search takes 7 × 2112 periods, 5.8 ms. The window length is set by the spread of the estimate,
not by the filter's own error: near zero output the loop makes a sparse pattern of +1 and −1
pulses, and one window's estimate spreads by about 0.30, 0.20 and 0.15 mV at the output for halves
of 256, 512 and 1024 periods (model at its typical figures). With 1024-period halves every case of
the logic bench lands on the nearer code.

Reset and timing
----------------

por_b clears the two synchroniser flops of the reset asynchronously, and their output, released
on the second clock edge after por_b rises, resets every other flop. The reset acts without a
clock. A second power-on reset during a search returns the block to cal low and code 32. trim_en
is synchronised and por_b is false-pathed in the constraints. qp and qn are constrained to arrive
between 0.5 ns and 30 ns after the clock edge, which covers the comparators' decision and the SR
latches.

Power-on reset cell
-------------------

The cell por (ports vdd, vss, por_b) charges 3.6 pF of MIM capacitance from VDD through about
2.2 MΩ of res_high_po. A Schmitt trigger with long channels reads the capacitor, and an inverter
drives por_b, which stays low until the capacitor passes the trigger's upper threshold. A MIM
capacitor from the trigger's output to VDD keeps that output with VDD while the supply is too low
for the trigger to decide. While VDD is below the output inverter's nfet threshold, that nfet is
off and a lightly loaded por_b follows part of VDD through the pfet's drain capacitance (0.2 to
0.35 V with VDD below about 0.5 V on a 5 µs ramp and no load). The nfet pulls por_b low again
before the logic can run. A pfet with its gate on VDD empties the capacitor into VDD when the
supply falls.

The cell has no VDDH pin, so the supply order reaches it only through VDD's own ramp. It reads
time, not level, so it holds the logic until VDD is up only when VDD rises within about the 5 µs
of the benches. A slower ramp releases por_b before VDD is up: with a 100 µs ramp it lets go with
VDD near 0.7 V at tt and 0.8 V at ss_cold, and with a 1 ms ramp near 0.6 V.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Value
     - Run
   * - logic bench failures, unknown outputs
     - 0, 0
     - ``signoff sim signoff/bordrive.toml logic`` on commit ab97763 (model at its first typical
       figures, a 2.09 mV step), and again on commit a70f535 with the design's 5.20 mV step (RTL,
       and the reset test on the synthesised gates too)
   * - routing violations
     - 0
     - ``signoff sim signoff/bordrive.toml flow`` on commit c28bbc9
   * - worst slack, slow corner (ss, 100 °C, 1.60 V, 5% derate)
     - 0.867 ns (hold; setup 350.1 ns)
     - same run
   * - worst slack, fast corner (ff, −40 °C, 1.95 V, 5% derate)
     - 0.103 ns (hold; setup 357.3 ns)
     - same run
   * - cells after synthesis
     - 1038, 8243 µm²
     - same run
   * - por_b release after VDD reaches 90%
     - 5.4 µs at tt, 3.7 to 7.7 µs over the corners
     - ``signoff sim signoff/bordrive.toml por --corner C`` on commit 24c8c6c, schematic
   * - highest por_b while VDD ramps, with 20 fF on por_b
     - 25 to 33 mV
     - same runs
   * - sequence bench, state at the end of the run: por_b, cal, code
     - por_b at VDD, cal within 1.2e-6 of VDD from ground, code 32, each supply 20 µs late in
       turn at every corner
     - ``signoff sim signoff/bordrive.toml sequence --corner C --at vddh_first=N`` on commit
       20b30d4, extracted ota1 and int1, gates from the flow's synthesis through d_cosim

The power-on reset and the gates of the trim logic run inside the sequence bench. The gates are
the flow's synthesis compiled in Icarus with the kit's cell models (``make cosim``), and each
output reaches its pin through two inverters on VDD. With VDDH first, VDD is up at 24.5 µs and
por_b lets go several microseconds later, so that case runs for 38 µs instead of 26 µs. The
power-on reset and the logic cost about a quarter more Newton iterations in the VDD-first case
(141,848 at ff_cold, against 112,382 in the clean-clone CI run on commit 126bd86).

Search on the transistor loop
-----------------------------

``make logic-loop`` runs the gates of a synthesis with 32-period halves and 32 periods of settling
(seven windows in 672 periods) on the whole chip at tt, with extracted ota1 and int1, the power-on
reset cell and trim_en rising at 16 µs. A full-length search is 14,800 periods, about 15 hours of
simulation at the 3.7 s a period that this run took.

The first run, on commit 00f8cf9 (50 CPU-minutes, 2,021,895 Newton iterations), ran the search to
completion on transistors: busy rose at 17.2 µs and fell at 279.7 µs, cal then fell, and the code
stayed at 27 with saturated low. The code was not a trimmed one. The deck had no input noise, so
near zero output the loop made an isolated −1 pulse about every 60 periods, and one 64-period window
then read either about +2 mV or about −48 mV whatever the code (+1.2 mV at code 32, +2.9 mV at 24,
−50.4 mV at 28 in the third window and +1.6 mV at 28 in the seventh, read afterwards from the run's
waveform). The deck's measure of the offset after trim failed on a vector name, so that figure was
not printed.

The deck now has the idle bench's seeded input noise (340 µV) and reads the output difference as
its own vector. The second run, on commit 5c6fb93 (5,426 s of ngspice transient time with other
runs sharing the machine, 2,032,008 Newton iterations, 423,638 accepted and 154,532 rejected time
points), again ran the search to completion: busy and cal rose at 17.19 µs and fell at 279.69 µs,
the code ended at 28 with saturated low, and the output's mean over the last 64 periods, with cal
low and the input at zero, read +0.21 mV. The model's full search at tt in the clean-clone CI run
of commit f7be92c (halves of 1,024 periods) ended at code 31 from an offset of +5.17 mV. With
halves of 32 periods one bridge pulse more or less moves a window's reading by far more than a
step of the DAC, so the short search on transistors shows that the power-on reset, the logic
through d_cosim and the loop work together and that the search ends inside the range, and not the
accuracy of the trim, which the trim bench takes from the model at every corner.
