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
``[spice] include``. The load file sets the speaker and picks the part's gate driver and bridge
leg through two small wrappers, part_gatedrive and part_leg, which the top cell bordrive and the
block testbenches instantiate. The load file passes no parameter into a cell:

.. list-table::
   :header-rows: 1

   * - Load file
     - speaker_ohm
     - Gate driver
     - Bridge leg
   * - benches/load_8ohm.inc
     - 8
     - gatedrive
     - bridge_leg, 15 units
   * - benches/load_4ohm.inc
     - 4
     - gatedrive_4ohm
     - bridge_leg_4ohm, 30 units

Each cell holds its own defaults. gatedrive carries the 8 Ω part's sizes as the defaults on its
``.subckt`` line, and gatedrive_4ohm instantiates it with its own (below). bridge_leg is one
pfet_g5v0d10v5 and one nfet_g5v0d10v5, each an array of 15 units made with the kit device's
``mult`` and ngspice's ``m``, and bridge_leg_4ohm instantiates it with 30. The arrays share one
mismatch draw, which no row depends on. Every testbench includes every cell of both parts once,
so no subcircuit is defined twice. One clockwatch cell in bordrive drives the run input of both
gate drivers.

The whole-chip testbenches place bordrive itself, and its netlist is complete only with the
wrappers of a load file. We would rather have a top cell for each part, but the sign-off reads
the hierarchy of a deck from the deck alone to find the drawn cells: a top cell chosen by a
wrapper in the load file hid ota1 and int1 from it, so their schematics were dropped and nothing
took their place, and an ngspice ``.if`` in the netlist left the kit's own parameters undefined
(rrdl, cp1f and others) at every corner.

The bridge bench forces the current of 1.5 V in the speaker (375 mA for 4 Ω), and the supervisor
bench runs long enough for its late window, which opens five L/R after the event. A command bench
can read speaker_ohm from the load file of its configuration, which is a plain ``.param`` line.

The gate driver is the 8 Ω part's, except for the length of its three weak partner-sense devices,
the width of its weak and replica turn-off devices and the width of its high-side clamp with the
stage that drives it:

.. list-table::
   :header-rows: 1

   * - Cell
     - sense_length
     - turn_off_scale
     - clamp_scale
   * - gatedrive
     - 2 µm
     - 1
     - 1
   * - gatedrive_4ohm
     - 6 µm
     - 2
     - 1.5

At VDDH 4.5 V with twice the gate load, the 8 Ω
driver let the dead time fall to −0.20 ns in the loop at tt, and 4 µm sense devices still left
0.149 ns at ff_cold while the load current was small; the 15-unit clamp let the high-side gate rise
0.304 V above VDDH at ss_cold (doc/failures.rst). The 8 Ω part keeps its driver, whose defaults
are the sizes drawn before the parameters existed.

Ratings at VDDH 4.95 V
----------------------

Every device on a VDDH net is a g5v0d10v5 device, whose name gives a 5.0 V gate and a 10.5 V drain.
The divider tap reaches 1.273 V at ff_cold (divider bench), and the left-plate switches of Cfb
that pass it have their gates at VDDH, so they see at most 4.95 V. The leg bench prints the largest
gate-to-source and gate-to-drain voltage of every bridge device (rows leg_gate_source_oxide and
leg_gate_drain_oxide, at most the kit's 5.5 V). On commit b338e8e the gate-to-source voltage
reaches 4.99 V at ff_cold. A node on a body diode stands 1.33 V above VDDH or 1.03 V below vss
until the partner turns on, so the off device's gate-to-drain voltage reaches 6.31 V at ff_cold and
5.85 V at tt for about 2.5 ns, and 5.37 and 5.44 V at ss_hot and ss_cold (schematic). The 8 Ω part
reads at most 4.90 V. doc/failures.rst gives the cause, which the gate driver's timing alone does
not remove.

Figures
-------

Every row of the 8 Ω configuration runs in signoff/bordrive_4ohm.toml at the variant's corners,
and results_4ohm.rst lists each figure with its corner, netlist and run, written by
tools/datasheet_results.py from the values of a clean-clone CI run. The rows it misses stand in
signoff/pending under bordrive_4ohm.

THD+N of the 4 Ω part
---------------------

The model reads 0.144% (ss_cold) to 0.163% (ff_cold) THD+N at 1 kHz and 100 mW over the corners
against 0.1%, the power average of eight records (``signoff sim signoff/bordrive_4ohm.toml model``
on commit f5e028e). Before the summer took the divider taps directly and a2 rose to 0.165 it read
0.172% to 0.189% over one record (clean-clone CI run of commit 394df86). 100 mW in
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

The table is from the loop before the summer's direct tap path. No variant reaches 0.1% with the
idle switching share of the part as built: the ones that come
near it (threshold x0.5, Cint1 x0.6, Cin and Cfb x1.7) switch in 29% to 42% of the idle periods
on the model, against 13%. The row stays pending with its best figure. What would meet both is a
loop of a higher order or a noise-transfer zero in the band, which changes the loop of both parts
and is not built.

Run cost
--------

The configuration repeats every locked deck of the 8 Ω part with its model and trim benches, so it
adds about as much CPU time again to CI as the 8 Ω part takes. The README's run cost table gives
both configurations' counts from the clean-clone CI run.
