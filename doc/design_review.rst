Design review
=============

The plan was read by reviewers who had no part in it and worked concrete cases through it by hand
and with small behavioural loop models. Each row gives the failing case, its severity (B blocks a
row of the specification as planned, M costs margin, m is minor), the fix taken into the design,
and the test or run that covers it now. Where that test is not built yet the row says so, and the
item stands in signoff/pending.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Id
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - DR0
     - A bare divider sampled once a period never sees the volt-seconds lost in dead time. The
       behavioural loop gave 0.7% THD+N at 1 kHz and 100 mW with 5 ns of dead time.
     - B
     - A MIM filter at each divider tap (τ = 0.45 T), the bridge edge within 30 ns of the
       strobe, and the tap sampled at least 160 ns after the edge.
     - divider.tau_ns; loop.edge_delay_max_ns; thd_n on the model (not built yet, pending)
   * - DR1
     - Cfb is emptied every p2, so it loads the tap like 195 kΩ against 5.6 kΩ and the tap reads
       2.8% low. With a 3 : 4 capacitor ratio alone the gain lands at 1.55 to 1.57 V at ss_hot.
     - B
     - The divider is 26 : 9 units (k = 0.257), which gives k_eff = 0.250 with the loading.
     - loop.vout_mean_v (vout_vddh at tt, vout_dc at every corner); divider.k_ratio
   * - DR2
     - A plain 128-period mean of the bridge voltage errs by up to 3% depending on where the
       window falls, which alone can fail vout_dc.
     - B
     - Triangular weights (two boxcars of half the window in series) in the loop bench.
     - unit tests of the window in tests/test_measure.py; loop.vout_mean_v
   * - DR3
     - At zero input any offset or noise starts isolated ±1 pulses, each leaving up to 64 mA in
       the 20 µH load. The bridge then draws about 1.4 mA, and a noise-free transient may never
       build the pattern and so reads low.
     - B
     - Idle current budgeted at 1.4 mA for the pulses. The idle bench injects seeded input noise
       sized from the noise bench and starts from four states spread over a feedback step.
     - idle.supply_ma, idle.switch_pct
   * - DR4
     - Phase margin checked only in p2 (β ≈ 0.45) misses p1, where β ≈ 0.88 and the load is
       smaller, so the crossover rises and an OTA with 60° in p2 has 23 to 43° in p1.
     - B
     - The OTA benches hold each phase in turn and print the lower margin.
     - ota1.pm_deg, ota2.pm_deg
   * - DR5
     - A pfet trim DAC only sources current, and with both plate pairs shorted in p2 the summing
       nodes have almost no common-mode return, so the OTA1 input common mode walks by 1 V.
     - B
     - Cin's left plates return to Vcm_in in p2, about 4 µS a node. Only the Cfb pair is shorted.
     - trim_dac.cm_dac_shift_mv (project row ota1_input_cm, 30 mV), from a clocked run of int1
       and ota1 with the DAC on and off; loop.ota1_cm_v
   * - DR6
     - At ss_cold a VDD transmission gate passes nothing between about 0.8 V and 1.1 V, which
       holds the 0.9 V common mode, cal and most of the signal.
     - B
     - Left-plate switches are nfet_g5v0d10v5 on VDDH-level phases, and two references are used
       (Vcm_ota near 0.3 V for the PMOS input pairs, Vcm_in near 0.9 V).
     - int1.cte_max_pct at ss_cold (project row); loop at ss_cold
   * - DR7
     - A threshold made from a fixed current through a resistor does not track the feedback step,
       which scales with VDDH (+41% at ss_hot, −23% at ff_cold in step units).
     - M
     - Vth is made as charge from a res_high_po ratio of VDDH in the summer.
     - summer.vth_step_ratio at tt, ss_hot and ff_cold; idle_state at every corner
   * - DR8
     - With VDDH up and VDD absent each level shifter settles by mismatch, and one leg can sit
       high with the other low, about 0.4 A through the speaker.
     - B
     - gatedrive holds its leg low from VDDH alone while VDD is absent.
     - sequence.peak_load_ma (project row) and the planted fault that removes the hold
   * - DR9
     - Successive approximation on the sign of the filtered bitstream stops with the residue in
       [0, 1 LSB), up to 5.4 mV at ff_cold.
     - B
     - A half-LSB offset current in trimdac. That current moves every code's output alike, so
       alone it leaves the residue one step wide; the trim search's last window, at the other
       neighbour of the last trial code, keeps the nearer code (Design failures, "A sign search
       cannot end within half a step").
     - logic_bench, boundary cases at ±0.1 step on both signs; offset_trimmed on the model, 10
       mismatch samples at every corner (trim bench)
   * - DR10
     - Quantization noise at VDDH 3.6 V with a2 = 0.2 takes 0.078% of the 0.1% THD+N.
     - M
     - a1 and a2 chosen for THD+N, idle switching and idle current together.
     - thd_n at every corner on the model
   * - DR11
     - 250 periods cannot hold the ramp, 50 µs of settling and a 128-period window.
     - M
     - The loop bench runs 300 periods.
     - measured run time in the README
   * - DR12
     - τ falls to 0.28 T at the low res and cap corner, below the 0.3 T the loop check covered.
     - m
     - Nominal τ = 0.45 T.
     - divider.tau_ns at ff_cold; thd_n at ff_cold (pending)
   * - DR13
     - MIM ratio mismatch σ is 0.14% against 0.1% budgeted, and body-diode loss is 2 mW at 8 ns
       of dead time against 1 mW.
     - m
     - Budget lines updated in the error budget.
     - vout_dc with mismatch samples (make target); efficiency

Second review of the plan
-------------------------

These cases came from a later reading of the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Id
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - DR14
     - A short idle transient starting from a balanced state never builds the idle pattern, so
       the idle rows pass without showing the long-run current and switching.
     - B
     - The idle bench starts from four states spread over one feedback step, set by one-period
       input pulses, and averages the figures after each has settled.
     - idle.supply_ma, idle.switch_pct; comparison with a long model run is pending (no model yet)
   * - DR15
     - The trim logic has no reset source, and trim_en low can be read either as a reset or as
       keeping the code.
     - B
     - A power-on reset sets cal to 0 and the code to mid-scale. A rise of trim_en starts one
       search, and trim_en low keeps the code.
     - logic_bench (a held trim_en starts no second search, trim_en low keeps the code) and
       logic_reset, whose test drives no reset but por_b, on the RTL and on the synthesised gates
   * - DR16
     - The trim search runs on the model with even DAC steps, so a wide step at mid-code (5% high
       MSB gives 2.6 LSB) passes both span rows but leaves 6.2 mV after trim.
     - B
     - The trim_dac bench prints the mid-code step, and each mismatch sample's model must take the
       measured bit currents.
     - trim_dac.dnl_mid_lsb; the model's use of it is pending
   * - DR17
     - No transistor run checks that the trim code moves the output the way the search expects,
       so crossed DAC outputs would pass every row and trim to an end code in silicon.
     - B
     - A short transistor run of bordrive with cal asserted at codes 0 and 63 must move the
       output with the sign and span the model uses.
     - trim_loop.vout_mv at code 63 and at code 0 (project rows trim_direction_pos and
       trim_direction_neg, at least +120 mV and at most -120 mV at tt)

Review of the first landing
---------------------------

The landed circuit was run as a newcomer would (the loop, idle, sequence and block benches at tt
and other corners, and a clean-clone CI run) and its cells and benches were read block by block.
The figures in the failing cases come from schematic simulations of the landed netlists.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Id
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - DR18
     - int2 had no DC common-mode path. Cs2's left plates were only shorted together in p2, so
       OTA2's summing nodes rode on its output common mode from power-up, 0.79 V at tt and
       0.69 V at ss_hot against about 0.3 V on OTA1's inputs, drifting by 0.2 mV/µs.
     - B
     - Cs2's left plates return to vcm_in in p2, as Cin's do. OTA2's inputs then settle about
       25 mV below vcm_ota, set by OTA1's CMFB offset.
     - ota2_input_cm on the clocked common-mode bench and ota2_input_cm_loop on the loop bench,
       both within ±50 mV of vcm_ota at every corner
   * - DR19
     - A stopped or absent clock left the SR latches, and so the bridge, in their last state. At
       +1 the load current climbed toward 0.37 A for as long as the clock was away. The
       VDD-absent hold asserted only after a 2.7 µs RC when VDD fell with VDDH up.
     - B
     - A clock-loss detector in each gate driver: the clock pin charges two capacitors through
       about 0.4 MΩ of res_high_po, each emptied by one clock level, and a NOR of the two
       enables the leg, so a clock stopped at either level puts the bridge in state 0 within
       0.52 to 1.01 µs. An nfet gated by VDD itself sits in series in the hold's detector, so the
       hold asserts within 0.19 to 0.26 µs of VDD falling and still lets go slowly.
     - clock_loss_latency, clock_loss_trip, clock_loss_current, supply_loss_latency,
       supply_loss_current and clock_absent_current on the supervisor bench, and clock_restart
       on the loop bench, at every corner
   * - DR20
     - The planted hold fault's run at tt never finished in 30 minutes, so the fault check erred.
       The loop bench stalled at single instants: at 0.55 V input 90 of 93 CPU-minutes went into
       139,000 near-zero steps in the one period where both quantizer outputs were high and both
       legs switched at once against 195 mA.
     - B
     - The hold fault is aimed at the supervisor bench's VDD-drop case, whose faulted run ends in
       about 30 s and carries 281 to 410 mA. Each gate driver takes its leg's decision only while
       the partner's is low, so a both-high pair gives state 0. With that guard the 0.55 V loop run
       took 445 s with no both-high period. Why both comparators fired was not found. A leg's
       nfet turning off against 250 mA, with its node on the pfet's body diode, still stalled the
       Gear and backward-Euler integrators (the fix is DR29).
     - the [[fault]] on supply_loss_current; both_legs_switch_gap on the gatedrive bench, now
       under Gear
   * - DR21
     - int1_transfer ran at ss_cold only, and read 1.05% at ss_hot against 0.5%. OTA1's PMOS
       cascode bias had collapsed (its diode could not carry the mirror's 10 µA), so with y1 at
       ±0.67 V the output cascodes left saturation.
     - M
     - OTA1's pcas diode, top sources and cascodes resized, so each output device keeps 25 to
       110 mV of margin at the swing ends. The row runs at every corner (0.24 to 0.36%).
     - int1_transfer at every corner
   * - DR22
     - Neither OTA's switched-capacitor CMFB was shown stable, because the AC benches cut the
       common-mode loop.
     - M
     - Clocked common-mode step benches for both OTAs, the whole clocked chain from power-up with
       a charge step 50 ns into p1.
     - ota1_cm_settle, ota1_cm_overshoot, ota2_cm_settle, ota2_cm_overshoot at every corner
   * - DR23
     - The idle bench's noise came from a stale 25 µVrms input figure, 200 µV a period, where the
       noise bench gives about 42 µVrms at the input. The sequence bench ran noise-free.
     - M
     - The harness sizes the noise from the noise bench's worst corner (127 µVrms at the output
       at ss_hot, 340 µV a period at the input), and the sequence bench takes the same seeded
       noise. The long-run idle rate waits for the model.
     - idle_current, idle_state, sequence_current; the model's long-run rows (pending, model)
   * - DR24
     - Trim DAC units of 0.42/10 at 3 nA gave σI/I of about 8% a unit, so the mid-code step had
       σ of about 0.65 LSB. The span was a formula over the nominal Cfb and an ideal reference
       and read 158.7 mV at tt where the whole loop moved 148 mV.
     - B
     - Each bit is a binary-weighted nfet sink of W/L 8/7 fingers (56 µm² a unit, σ of the mid-code
       step 0.10 LSB at tt), steered between the summing nodes, with two pfet returns that source
       the same total, so the DAC adds no common-mode current (OTA1's input common mode moves by
       under 2.5 mV, where it moved 34.5 to 40 mV). A native follower drives the units' gate, so
       the DAC settles in 12.6 to 15.5 µs. The trim_dac bench takes the corner's Cfb and the bias
       cell's current. The typical span is 175 mV, so that every ss_cold sample holds 120 mV. The
       specification names a pfet_01v8 DAC, and the precision units are now nfets (an open item).
     - trim_span_pos_mismatch, trim_span_neg_mismatch, trim_step_mid_sigma (10 samples at tt and
       ss_cold), trim_dac_settle, ota1_input_cm, and goals on the whole loop's trim direction
       against the DAC bench at tt
   * - DR25
     - Figures cited as coverage had no bound, so a 0 flag passed CI, and settle_us reported its
       measure's 25 µs floor.
     - M
     - Each cited figure has a row of the project's own (edge_delay, tap_tau, tap_ratio,
       threshold_pos, threshold_neg, summer_decisions, summer_range, comparator_decide,
       comparator_sign_pos, comparator_sign_neg, comparator_cm_range, clock_gap). The settling
       measure now runs its windows from the start of the run, takes off the window's own lag
       and reports the time of the clean step that the output matches (5.27 µs at tt, where the
       bench's clock arrives 5.6 µs after the supplies).
     - those rows; unit tests of the settling measure
   * - DR26
     - Seven one-line changes to the measure scripts (the earlier supply, the first leg's gap, the
       least edge delay, a shifted settling time, cut windows) kept every unit test green.
     - M
     - Synthetic waveforms that are unequal in both orders: staggered supplies, legs with
       different gaps, alternating edge delays, a known settling time, and windows whose halves
       and segments carry different power, current and switching.
     - tests/test_measure.py
   * - DR27
     - The trim logic relies on a power-on reset that no cell provides, and the IP has no reset
       pin.
     - B
     - The cell por: an RC delay from VDD into a Schmitt trigger, which holds por_b low through
       the ramp and releases it 3.7 to 7.7 µs after VDD reaches 90%.
     - por_held, por_release and por_high at every corner (schematic); sequence_reset_released,
       sequence_cal_after_reset and sequence_code_after_reset with the synthesised logic through
       d_cosim, both supply orders
   * - DR28
     - Decks and CI named the kit's install path. Documents gave different figures for one row.
       Four whole-chip benches repeated one harness.
     - m
     - Decks carry no .lib line (the sign-off supplies the models), CI sets no kit path, and the
       whole-chip benches share benches/harness.inc. Each figure in the documents names one run.
     - reading
   * - DR29
     - A leg's nfet turning off against 250 to 350 mA let the node rise onto the pfets' body
       diode at about 20 V/ns. The pfets' Miller current pushed their gate 0.74 V above VDDH,
       forward-biasing the pull-up's drain junction, and Gear stalled with a step of 1e-22 s.
       The whole loop at trim code 0 stopped there at 8.6 µs. The mirror case, a pfet turning off
       against current out of the node, slewed at 13.4 V/ns and took the nfets' gate 0.39 V
       below vss.
     - B
     - Each bridge device is turned off by a weak device and a switched diode-connected replica
       of 1/40 of the leg, which holds the gate on its Miller plateau, so the node moves at 2.7
       to 6.8 V/ns on these edges. The strong clamp joins once the partner sense sees the gate
       below threshold. Both gates stay within 0.21 V of their rails at every corner.
     - leg_gate_overshoot, leg_node_slew and leg_newton_iterations on the leg bench at every
       corner; trim_direction_neg on the whole loop at code 0

The repairs above changed two parts of the plan: the trim DAC's units are nfet sinks with pfet
common-mode returns where the plan has a pfet_01v8 DAC, and each gate driver now carries the
clock-loss detector and the guard on its partner's decision. Neither change has had the independent
review of the plan yet, and the DAC's polarity stands in signoff/pending (trimdac_polarity).

Findings on the drawn first integrator
--------------------------------------

These rows come from simulations of the extracted ota1 and int1 inside the benches, and from the
runs that followed them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Id
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - DR30
     - The first drawing of int1 loaded vgp's side with 64.1 fF of right-plate wiring to vss and
       vgn's with 44.8 fF, and coupled rin_n into vgp (19.7 fF). Every period moved
       19 fF × (vcm_ota − the OTA1 input common mode) of differential charge, so int1_transfer
       read 1.08% at tt on the extracted cell against 0.24% on the schematic.
     - B
     - int1 is drawn as a mirror image about its centre column, with the tracks of each pair
       crossing over at the centre. The largest difference between a net and its mirror partner
       is 0.43 fF, and int1_transfer reads 0.27% (tt) to 0.41% (ss_hot) on the extracted cell.
     - int1_transfer at every corner on the extracted cell; int1_ratio_error
   * - DR31
     - vcm_in is a VDD/2 divider where the plan has 0.9 V, while the audio input stays at a 0.9 V
       common mode. Cin alone sets the summing nodes' common mode, so the OTA1 input common mode
       sits at vcm_ota + (vcm_in − 0.9 V): 74.9 mV above vcm_ota at ff_cold in the ota1_cm bench
       on the extracted cells (100.7 mV on the schematic), and by the same reckoning about 90 mV
       below it at VDD 1.62 V. The loop's rows hold at every corner, so it costs margin only.
     - M
     - Not fixed yet. A vcm_in that stays at 0.9 V over VDD is to come with the bias cell.
     - pending (vcm_in)

Findings on the model, the trim logic and the 4 Ω variant
----------------------------------------------------------

These rows come from the model bench, the trim and logic benches and the first runs of the 4 Ω
configuration. The changes they record have not had the independent review of the plan yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Id
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - DR32
     - DR9's half-LSB current alone leaves the sign search one step wide: on a stand-in loop seven
       of fifteen logic bench cases ended 0.6 step from zero with a code 0.4 step away.
     - B
     - The trim search measures the other neighbour of its last trial code in a seventh window
       and keeps the code with the smaller filtered output (doc/trim_logic.rst).
     - logic_bench; offset_trimmed and offset_trimmed_nominal at every corner
   * - DR33
     - THD+N on the model has little margin at tt and ff_cold (about 0.093% and 0.094% against
       0.1% over a 64-period record, and 0.071% to 0.107% over noise seeds, records and ±2 mV of
       comparator offset). int2 samples y1 in
       p1, before int1's update, so the second integrator works one period late and the noise
       transfer function's poles sit at \|z\| = 0.77 where 0.67 was planned.
     - M
     - Not changed yet. int2 taking y1 after int1's transfer is the next step.
     - thd_n at every corner on the model
   * - DR34
     - The 4 Ω variant at VDDH 4.5 V: the feedback step grows with VDDH while 100 mW in 4 Ω is
       0.63 Vrms against 0.89 Vrms in 8 Ω, so quantization noise takes about twice the share of
       the 8 Ω part's, and THD+N reads 0.16% to 0.19% on the model.
     - B
     - Not fixed. The noise is the second-order shaping at the band edge (0.103% between 15 and
       20 kHz at tt, harmonics at −78 dBc). A lower threshold, more first-integrator gain and
       more second-integrator weight, tried on the model, each bring THD+N near 0.1% only where
       the zero-input loop leaves the zero state two to three times as often, which idle_state
       bounds (doc/variant_4ohm.rst). A higher-order loop or a noise-transfer zero is not built.
     - thd_n of bordrive_4ohm (pending)
   * - DR35
     - The idle deck's four starts of 40 periods stand for the long run within 0.11 mA at tt, but
       at ff_cold the 8 Ω model's window reads 0.29 mA below its own 4,000 periods, and in the
       4 Ω model at ff_cold the gap read 0.05 or 0.30 mA as the comparators' offsets moved by
       2 mV.
     - M
     - Not fixed. On the model, segments of 60 periods keep every corner of both parts within
       0.15 mA (doc/idle_window.rst), at a third more idle-deck time; the transistor deck with
       them has not been run.
     - model_idle_window_current (pending)

Review of the landing with the model, the trim logic and the 4 Ω variant
-------------------------------------------------------------------------

The landed main was signed off in a clean clone as CI does, and its cells, benches, model and
documents were read block by block by a reviewer who had no part in them, with short benches run
beside them at operating points no configuration held. The figures in the failing cases are those
of that review.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - Id
     - Failing case
     - Sev
     - Fix
     - Covered by
   * - DR36
     - VDD that sags to 1.3, 1.1 or 0.9 V and stays there with VDDH up latches a leg at +1: 363 mA
       in the load 40 µs later at tt and 407 mA at ss_cold with VDDH at 3.6 V. The VDD-absent
       hold asserts only near 0.95 V.
     - B
     - An undervoltage lockout on VDDH (cells/uvlo.spice) trips between 1.36 and 1.47 V and
       releases between 1.40 and 1.51 V over the corners of both parts, above the gate driver's
       shifter floor (0.99 to 1.15 V) and the clock generator's (1.13 to 1.34 V). It holds both
       shifters of each gate driver at the low side and empties the power-on reset, so the loop
       restarts through the reset.
     - uvlo_trip, uvlo_release, uvlo_hysteresis, uvlo_supply, gatedrive_shifter_floor,
       clockgen_shifter_floor, sag_current, sag_current_top, restart_reset, restart_release,
       restart_load, both parts
   * - DR37
     - THD+N at ff_cold passes or fails with the noise seed (0.091% to 0.101% over eight seeds);
       the 4 Ω part misses the row.
     - M
     - Eight seeded records at 100 mW, also at VDDH 3.6 V. int2 after int1's transfer made it
       worse: the tap filter's lag is excess delay, so the taps also feed the summer directly and
       a2 is 0.165 (doc/failures.rst).
     - thd_n, thd_n_top_vddh (the 4 Ω row pending)
   * - DR38
     - The 4 Ω part exists only as bench parameters, two files define bridge_leg and the top cell
       is not a netlist on its own.
     - M
     - The gate driver's sense length and scales are defaults of the cell, the 4 Ω part has
       gatedrive_4ohm and bridge_leg_4ohm, and one clockwatch serves both drivers. A separate
       4 Ω top cell hides the drawn cells from the sign-off, so bordrive takes the part's driver
       and leg from the load file.
     - bordrive_4ohm_top (pending, tool)
   * - DR39
     - The trim DAC's precision units are nfet_01v8 sinks, and its follower draws about 20 µA.
     - B
     - Not fixed yet.
     - trimdac_polarity (pending)
   * - DR40
     - The whole CI run costs about ten CPU-hours, which a two-core machine can't finish in
       120 minutes.
     - B
     - The trim bench's block decks cost a sixth of what they did, the loop deck runs only the
       periods its figures read, each bridge device is one kit instance with m, and the chip has
       one clock-loss detector. The time points a period are set by the whole chip's switching,
       not by the clock generator alone (doc/failures.rst).
     - run_time (pending), README
   * - DR41
     - The model bench writes its block decks as Python strings.
     - m
     - Plain decks under benches/ (model_*.sp), which the bench runs and reads. Reading them
       found OTA gains measured at half bias and a 4 Ω timing deck with an 8 Ω load, both fixed.
     - the model bench at every corner
   * - DR42
     - A clock stop mid-run leaves the loop slow to restart (1.05 V 15 µs after the clock returns,
       against 5.3 µs from power-up), and a forced turn-off inside one 4 ns step reads a least
       gap of −2.47 ns.
     - M
     - Not fixed yet.
     - clock_restart_midrun (pending)
   * - DR43
     - OTA1's input common mode follows the audio input's common mode with a slope of −0.83, and
       the datasheet states no input common-mode range.
     - m
     - Not done yet.
     - input_common_mode (pending)
   * - DR44
     - The power-on reset's documents held por_b near 0 V while VDD ramps and the reset until VDD
       is up, which hold only with 20 fF on por_b and a ramp within about 5 µs.
     - m
     - Both conditions stated in the documents.
     - reading
