4 Ω variant
===========

The 4 Ω variant drives a speaker of 4 Ω in series with 20 µH from VDDH 4.05 to 4.95 V (4.5 V
typical). The loop, the divider, the clock generator and the trim DAC are those of the 8 Ω part.
Each bridge leg has 30 units instead of 15, so the on-resistance halves with the load and the
conduction loss keeps its share of the load power. Its sign-off configuration is
signoff/bordrive_4ohm.toml, which includes the locked signoff/bordrive_4ohm.limits.toml.

What differs from the 8 Ω part
------------------------------

Both configurations run the same decks. Each one includes a load file of its own through
``[spice] include``, and the decks take the speaker from it:

.. list-table::
   :header-rows: 1

   * - Load file
     - speaker_ohm
     - Bridge leg
     - sense_length
     - turn_off_scale
   * - benches/load_8ohm.inc
     - 8
     - cells/bridge_leg.spice, 15 units
     - 2 µm
     - 1
   * - benches/load_4ohm.inc
     - 4
     - cells/bridge_leg_4ohm.spice, 30 units
     - 6 µm
     - 2

The bridge bench forces the current of 1.5 V in the speaker (375 mA for 4 Ω), and the supervisor
bench runs long enough for its late window, which opens five L/R after the event. A command bench
can read speaker_ohm from the load file of its configuration, which is a plain ``.param`` line.
The leg file is chosen by the load file and not by an ngspice ``.if`` block, because any ``.if`` in
the netlist left the kit's own parameters undefined (rrdl, cp1f and others) at every corner.

The gate driver is the 8 Ω part's, except for the length of its three weak partner-sense devices
and the width of its weak and replica turn-off devices, which the load file sets. At VDDH 4.5 V
with twice the gate load, the 8 Ω driver let the dead time fall to −0.20 ns in the loop at tt, and
4 µm sense devices still left 0.149 ns at ff_cold while the load current was small
(doc/failures.rst). The 4 Ω part now has 6 µm sense devices and twice the turn-off width. The 8 Ω
part keeps its driver, and its leg and gatedrive benches at tt read as before the change (leg:
0.196 V, 6.74 V/ns, 8,891 iterations; both legs at once: 1.96 ns).

Ratings at VDDH 4.95 V
----------------------

Every device on a VDDH net is a g5v0d10v5 device, whose name gives a 5.0 V gate and a 10.5 V drain.
The divider tap reaches 1.273 V at ff_cold (divider bench), and the left-plate switches of Cfb
that pass it have their gates at VDDH, so they see at most 4.95 V. In the leg bench at ff_cold
the bridge devices' gate-to-source voltage reaches 4.99 V. A node on a body diode stands 1.34 V
above VDDH or 1.05 V below vss while the partner turns on, so the off device's gate-to-drain
voltage reaches 6.2 V for a few nanoseconds, within the drain rating but above the gate's 5.0 V.
Whether that transient is inside the kit's rating is open.

Figures
-------

Each figure comes from ``signoff sim signoff/bordrive_4ohm.toml BENCH --corner CORNER`` on the
commit named, with the extracted ota1 and int1 and every other block as its schematic. Commits
eb138d6 and 04d4746 have the 4 µm sense and the 8 Ω turn-off width (their 4 Ω netlists differ only
in the supervisor bench's length), and commit 1212077 has the present driver. Only the loop at
ff_cold and the leg and gatedrive benches have run on 1212077 so far. The other figures come from
the earlier driver and must be taken again.

On commit 1212077 the loop at ff_cold read 1.4879 V, 91.6%, a least gap of 2.15 ns and an edge
delay of 5.75 ns (670,719 iterations). The leg bench read 0.275 V, 7.25 V/ns and 9,245 iterations
at tt, 0.268 V, 5.97 V/ns and 8,598 at ss_hot, and 0.254 V, 8.75 V/ns and 10,494 at ff_cold, so the
gate overshoot now has less margin to its 0.3 V. Both legs switching at once kept 3.08 ns at tt
(gate glitch 0.42 V) and 2.05 ns at ff_cold. With 35 mA in the load (``--at build=0.15u``) the
leg bench at ff_cold kept 1.74 ns, where the 4 µm sense read −0.28 ns.

The loop bench ran at tt on commit eb138d6 and at ss_hot, ff_cold and ss_cold on 04d4746. The runs
at ss_hot and ss_cold are the vout_vddh case at VDDH 4.05 V, which is those corners' own supply.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - tt, VDDH 4.05 V
     - tt, VDDH 4.95 V
     - ss_hot
     - ff_cold
     - ss_cold
   * - vout_dc, vout_vddh
     - 1.455 to 1.545 V
     - 1.5068 V
     - 1.5044 V
     - 1.5029 V
     - 1.5223 V
     - 1.4915 V
     - 1.5201 V
   * - efficiency
     - at least 75%
     - 90.8%
     - 89.7%
     - 90.4%
     - 89.0%
     - 93.4%
     - 94.1%
   * - no_overlap
     - at least 0.5 ns
     - 1.46 ns
     - 2.11 ns
     - 0.95 ns
     - 2.87 ns
     - 0.149 ns, missed (2.15 ns on 1212077)
     - 1.76 ns
   * - startup
     - at most 50 µs
     - 5.27 µs
     - 5.27 µs
     - 5.66 µs
     - 5.27 µs
     - 5.27 µs
     - 5.27 µs
   * - clock_restart
     - at most 50 µs
     - 0 µs
     - 0 µs
     - 0 µs
     - 0 µs
     - 0 µs
     - 0 µs
   * - edge_delay
     - at most 30 ns
     - 16.9 ns
     - 8.7 ns
     - 20.3 ns
     - 10.6 ns
     - 6.2 ns
     - 8.8 ns
   * - ota2_input_cm_loop
     - within ±50 mV
     - −28.6 mV
     - −28.1 mV
     - −29.7 mV
     - −27.9 mV
     - −29.1 mV
     - −17.1 mV

The least gap at ff_cold falls in the first periods after the clock arrives, while the load current
is still small: 0.149 ns at 92 mA, then 0.63, 0.89 and 0.99 ns as the current grows to 265 mA.
With little current the turned-off pfet's gate crosses its Miller plateau quickly and its last
0.5 V is slow, while the partner's turn-on is fast at ff_cold. The leg and gatedrive benches switch
against 470 to 680 mA only, where the gaps read 1.07 to 1.09 ns at ff_cold.

The other benches:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Corner
     - Commit
   * - bridge_ron
     - at most 1.25 Ω
     - 0.515 Ω (0.397 Ω at tt)
     - ss_hot
     - 9888804
   * - idle_current
     - at most 2 mA
     - 2.48 mA, missed
     - tt
     - 04d4746
   * - idle_state
     - at most 25%
     - 25% (12.5% and 1.44 mA at ff_cold)
     - tt
     - 04d4746
   * - sequence_current
     - at most 10 mA
     - 0.26 mA (VDDH first)
     - tt
     - 8effff4
   * - clock_loss_latency, clock_loss_trip, clock_loss_current
     - 1.56 µs, 0.39 µs, 10 mA
     - 0.746 µs, 0.728 µs, 2.71 mA (ff_cold 0.529 µs, 0.516 µs, 3.27 mA)
     - tt
     - 04d4746
   * - supply_loss_latency, supply_loss_current
     - 1.56 µs, 10 mA
     - 0.250 µs, 2.32 mA (ff_cold 0.258 µs, 3.02 mA)
     - tt
     - 04d4746
   * - clock_absent_current
     - at most 10 mA
     - 0.30 mA
     - tt
     - 04d4746
   * - both_legs_switch_gap
     - at least 0.5 ns
     - 1.88 ns (gate glitch 0.33 V), 1.07 ns at ff_cold
     - tt
     - 04d4746
   * - leg_gate_overshoot, leg_node_slew, leg_newton_iterations
     - 0.3 V, 10 V/ns, 30,000
     - 0.175 V, 5.74 V/ns, 9,158; ss_hot 0.169 V, 4.40 V/ns, 8,528; ff_cold 0.158 V, 7.13 V/ns, 10,423
     - tt
     - 04d4746
   * - tap_tau, tap_ratio
     - 117 to 234 ns, 0.2564 to 0.2579
     - 175.0 ns, 0.25714 (131.0 ns at ff_cold on 04d4746)
     - tt
     - eb138d6
   * - threshold_pos, threshold_neg, summer flags
     - 0.45 to 0.55 step
     - 0.501, flags right (0.492 at ff_cold on 04d4746)
     - tt
     - eb138d6
   * - clock_gap
     - at least 2 ns
     - 4.80 ns (3.09 ns at ff_cold on 04d4746)
     - tt
     - eb138d6
   * - trim_span_pos, trim_span_neg, ota1_input_cm
     - ±120 mV, 30 mV
     - 174.6 mV, −169.1 mV, 0.83 mV
     - tt
     - 04d4746

The quantizer's thresholds are a fixed share of the feedback step, which the summer takes from
VDDH, so they read 0.501 step at 4.5 V as at 3.3 V. The trim span does not depend on VDDH and reads
exactly as in the 8 Ω part. The 16.9 ns edge delay at tt is one edge of 59, and the
median is 7.9 ns. At VDDH 4.95 V five of 58 edges took 16.6 to 20.3 ns, each from the zero state,
with the low-side gate starting to fall about 14 ns after the strobe. The cause is not yet known.

The idle current misses its 2 mA. In the idle bench the four segments drew 0.97 to 3.35 mA, in step
with the number of state changes in each (4 to about 12 in 31 periods). Each idle pulse puts 4.5 V
across 20 µH for a period, so it draws more charge and energy than at 3.3 V, and the idle pattern
changed state in 25% of the periods against 12.5% for the 8 Ω part.

Run cost
--------

The loop and idle decks, from ngspice's own counts (one thread, four to eight runs sharing
the machine's eight cores):

.. list-table::
   :header-rows: 1

   * - Deck
     - Newton iterations
     - Accepted / rejected points
     - Transient analysis time
   * - loop, tt
     - 478,486
     - 78,922 / 26,806
     - 637 s
   * - loop, tt at VDDH 4.05 V
     - 449,347
     - 77,038 / 25,726
     - 693 s
   * - loop, tt at VDDH 4.95 V
     - 489,377
     - 79,521 / 26,981
     - 692 s
   * - loop, ss_hot
     - 482,694
     - 76,735 / 26,861
     - 666 s
   * - loop, ff_cold
     - 674,917
     - 88,602 / 29,200
     - 908 s
   * - loop, ss_cold
     - 528,194
     - 80,647 / 28,413
     - 774 s
   * - idle, tt
     - 333,790
     - 54,034 / 17,988
     - 698 s
   * - idle, ff_cold
     - 481,433
     - 58,493 / 18,385
     - 885 s

The 8 Ω loop took 438,443 iterations at tt and 694,741 at ff_cold, so the 30-unit bridge adds
about 9% at tt and nothing at ff_cold. The configuration repeats every locked deck of the 8 Ω part,
so it adds about as much CPU time again to CI as the 8 Ω part takes.
