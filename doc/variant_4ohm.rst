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
     - clamp_scale
   * - benches/load_8ohm.inc
     - 8
     - cells/bridge_leg.spice, 15 units
     - 2 µm
     - 1
     - 1
   * - benches/load_4ohm.inc
     - 4
     - cells/bridge_leg_4ohm.spice, 30 units
     - 6 µm
     - 2
     - 1.5

The bridge bench forces the current of 1.5 V in the speaker (375 mA for 4 Ω), and the supervisor
bench runs long enough for its late window, which opens five L/R after the event. A command bench
can read speaker_ohm from the load file of its configuration, which is a plain ``.param`` line.
The leg file is chosen by the load file and not by an ngspice ``.if`` block, because any ``.if`` in
the netlist left the kit's own parameters undefined (rrdl, cp1f and others) at every corner.

The gate driver is the 8 Ω part's, except for the length of its three weak partner-sense devices,
the width of its weak and replica turn-off devices and the width of its high-side clamp with the
stage that drives it, which the load file sets. At VDDH 4.5 V with twice the gate load, the 8 Ω
driver let the dead time fall to −0.20 ns in the loop at tt, and 4 µm sense devices still left
0.149 ns at ff_cold while the load current was small; the 15-unit clamp let the high-side gate rise
0.304 V above VDDH at ss_cold (doc/failures.rst). The 4 Ω part has 6 µm sense devices, twice the
turn-off width and 1.5 times the high-side clamp. The 8 Ω part keeps its driver: its load file sets
each of these to the drawn value, so its netlists are those of the driver before the parameters.

Ratings at VDDH 4.95 V
----------------------

Every device on a VDDH net is a g5v0d10v5 device, whose name gives a 5.0 V gate and a 10.5 V drain.
The divider tap reaches 1.273 V at ff_cold (divider bench), and the left-plate switches of Cfb
that pass it have their gates at VDDH, so they see at most 4.95 V. In the leg bench at ff_cold
the bridge devices' gate-to-source voltage reaches 4.99 V. A node on a body diode stands 1.34 V
above VDDH or 1.05 V below vss while the partner turns on, so the off device's gate-to-drain
voltage reaches 6.2 V for a few nanoseconds, within the drain rating but above the gate's 5.0 V
(figures read from leg bench runs at ff_cold before the clamp was scaled, not taken again since).
Whether that transient is inside the kit's rating is open.

Figures
-------

Every row of the 8 Ω configuration runs in signoff/bordrive_4ohm.toml at the variant's corners,
and results_4ohm.rst lists each figure with its corner, netlist and run, written by
tools/datasheet_results.py from the values of a clean-clone CI run. The rows it misses stand in
signoff/pending under bordrive_4ohm.

THD+N of the 4 Ω part
---------------------

The model reads 0.172% to 0.189% THD+N at 1 kHz and 100 mW over the corners against 0.1%
(clean-clone CI run of commit 394df86). 100 mW in
4 Ω is 0.63 V rms against 0.89 V rms in 8 Ω, while the quantizer's step at the output is VDDH,
4.5 V against 3.3 V, so the shaped quantization noise takes about 1.9 times the share that it
takes in the 8 Ω part. At tt the model's record splits into 0.012% of third harmonic (−78.5 dBc)
and noise that rises with frequency, 0.006% below 2 kHz and 0.103% between 15 and 20 kHz: the
figure is the second-order noise shaping at the band edge, not distortion.

The loop's coefficients trade that noise against the idle pattern. A smaller dead zone or a
higher loop gain shapes the noise harder, and lets the zero-input loop leave the zero state more
often, which idle_state bounds at 25% on transistors (24.2% for the 4 Ω part as built). Three
kinds of change were tried on the model with the block parameters of a 4 Ω model bench run at tt
(``make loop-variants``, doc/loop_variants_4ohm_tt.rst): a lower quantizer threshold, more gain
in the first integrator (Cin and Cfb together, or a smaller Cint1), and more weight on the second
integrator in the summer. The model's idle switching share comes from its long idle run, which
reads about half the transistor deck's four-start window (13.1% as built, DR14 and DR23).

.. include:: loop_variants_4ohm_tt.rst

No variant reaches 0.1% with the idle switching share of the part as built: the ones that come
near it (threshold x0.5, Cint1 x0.6, Cin and Cfb x1.7) switch in 29% to 42% of the idle periods
on the model, against 13%. The row stays pending with its best figure. What would meet both is a
loop of a higher order or a noise-transfer zero in the band, which changes the loop of both parts
and is not built.

Run cost
--------

The configuration repeats every locked deck of the 8 Ω part with its model and trim benches, so it
adds about as much CPU time again to CI as the 8 Ω part takes. The README's run cost table gives
both configurations' counts from the clean-clone CI run.
