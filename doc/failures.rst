Design failures
===============

Each entry is a design failure met while building bordrive, with its cause and its fix. The run
that showed it is named, so the case can be repeated.

Kit FET mult does not multiply the device
-----------------------------------------

The first trim DAC set its 1/320 current ratio with ``mult=41`` on a kit pfet_01v8 and gave 124 nA a
unit against 3 nA (trim_dac bench at tt). The kit's FET subcircuits use ``mult`` only to scale the
mismatch, and the device line never gets the multiplier. Every ratio in the project is now made of
repeated instances or of ``nf`` fingers, which the models do count. The bridge legs, arrays of identical
power devices, give the kit device both ``mult`` and ``m``: ngspice multiplies by ``m``, and the
kit scales the mismatch draw to the array's area by ``mult``. A 30-unit leg with ``mult`` alone
would have one unit's current.

Bridge widths of the plan miss the path resistance
--------------------------------------------------

The plan's 4 mm of nfet and 7 mm of pfet per leg gave about 2.3 Ω at ss_hot and 1.55 Ω at tt in the
bridge bench, against 1.6 Ω and 1.0 Ω designed. The g5v0d10v5 devices have less drive at a gate
swing of VDDH = 2.7 V than the plan assumed. Each leg now has 15 units, 6.0 mm of nfet and 11.25 mm
of pfet, which gives 1.48 Ω at ss_hot and 0.98 Ω at tt.

Fingers narrower than 20 µm leave the model bin
-----------------------------------------------

A 20 µm bridge device split into 5 µm fingers stopped ngspice with "Pclm negative". ngspice picks
the g5v0d10v5 bin from the total width and then evaluates narrow fingers outside it. The bridge
units use 25 µm fingers.

Resistor pull-up for the VDD-absent hold
----------------------------------------

The first hold of the leg used a pfet pull-up and an inverter chain from VDDH. At ss_hot, with VDDH
near 1.1 V on its way up, a leg went high for a moment and the load current peaked at 10.2 mA in the
sequence bench. A res_high_po pull-up acts from 0 V, so the hold now starts with VDDH itself.

OTA1 1/f noise
--------------

The first OTA1 gave an estimated 269 µVrms at the output (noise bench at tt), mostly 1/f noise of the
folding sinks, the input pair and the top pfets. Longer sinks and bias pfets (L = 4 µm) and an input
pair of 80/1 brought it to 117 µVrms, still above the 100 µVrms stretch row. kT/C alone is 60 µVrms
and the folded thermal noise of the OTA about 66 µVrms, so the rest needs more input-pair gm or
chopping.

Miller glitch counted as an overlap
-----------------------------------

The first whole-loop run at tt (loop bench, 0.5 V input) gave a least gap of -0.21 ns. When a leg
switched low while the load current held its node at 4.6 V on the pfet's body diode, the nfet pulled
the node to 0 V in 0.2 ns, and the pfet's Cgd pulled its gate down by 0.7 V, a gate drive of 0.68 V
while the nfet's was 1.5 V. The gate drivers' turn-on edges are now slew-limited, so the node moves at
a few V/ns, while turn-off and the hold of the off gate stay strong.

Idle deck stopped at the first clock edge
-----------------------------------------

The first idle run at tt stopped with "timestep too small" on p1dh at 5.078 µs, where the seeded
noise source stepped at exactly the same instant as the first clock edge. The noise source now
steps a quarter period after each clock edge.

Comparator decisions scrambled by the trapezoidal rule
------------------------------------------------------

With the default trapezoidal integration and a 10 ns largest step, the whole-loop run at tt lost
its second integrator to saturation, and the P comparator gave 0 in 55 of 60 strobes with its input
0.6 V positive. During regeneration the latch has a growing eigenmode, and the trapezoidal rule with
a step longer than twice its time constant flips the sign of the growing difference at every step.
The loop, idle, trim and sequence decks now use Gear integration, which cost about 40% more run time.

Summer and comparator inputs out of range
-----------------------------------------

In the same runs the comparator inputs fell about 0.25 V when p2dh opened, to a common mode near
0 V, where the PMOS-input StrongARM does not regenerate. The summer's plates and the comparator
inputs floated together with almost no capacitance to ground, so the switches' charge moved the
whole network. Each comparator input now has 0.75 pF of MIM to ground, which also keeps saturated
integrators inside the comparators' input range, and the StrongARM's input pair and tail are wider.

Load pulse while VDD came up
----------------------------

The sequence bench at tt (VDDH first, full chip) gave a 34.9 mA peak in the load before VDD reached
90%. The VDD-absent hold let go at about 1.0 V, and the loop then fired a pulse while VDD was still
ramping. The hold's VDD detector now sees VDD through a 3 µs RC, so the bridge stays in state 0 until
VDD has been up for a few microseconds.

Faulted sequence run outlasts its limit
---------------------------------------

In the clean-clone CI run on commit 0a821e6 the fault check planted tests/faults/gatedrive_no_hold.patch
and reran the sequence row. At ss_hot, ss_cold and ff_cold the load current rose to 281 to 410 mA, but
the run at tt with VDDH first had not finished after the bench's 30 minutes, against under 2 minutes
without the fault. The fault check counts that time-out as an error, not a catch. The cause of the
slow simulation with 0.4 A in the load and VDD absent is not found yet, so the fault check stands in
signoff/pending.

The faulted run's cause and the move to a short bench
------------------------------------------------------

The run above stalled in the way the loop bench did at 0.55 V input: a period with both quantizer
outputs high switched both legs at once against a large load current, and the integrator took
hundreds of thousands of near-zero steps. The hold fault now fails the supervisor bench's VDD-drop
case, a partial chain whose faulted run ends in about 30 s at every corner (281 to 410 mA in the
load), and the gate drivers keep the two decisions exclusive.

Second integrator without a common-mode path
--------------------------------------------

Cs2's left plates were only shorted together in p2, so no common-mode charge moved through Cs2 and
OTA2's summing nodes rode on its output common mode, 0.79 V at tt in the loop bench against about
0.3 V on OTA1's. The left plates now return to vcm_in in p2 as Cin's do, and OTA2's inputs settle
about 25 mV below vcm_ota (0.252 V at tt in the loop bench).

OTA1 cascode bias collapsed
---------------------------

The PMOS cascode bias diode (W/L 1/2) could not carry the 10 µA of its nfet mirror from VDD, so pcas
sat at 0.05 to 0.26 V and the cascodes ate the top sources' headroom. At ss_hot, with y1 at ±0.67 V,
the output cascodes left saturation and int1's charge transfer erred by 1.05% (int1 bench). The
diode is now 2/1, the top sources are twice as wide at L = 4 µm, and the cascodes are wider, so every
output device keeps 25 to 110 mV of margin and the transfer error is 0.24 to 0.36%. OTA2 still has
the narrow diode (pcas 0.17 V at ss_hot), which leaves its PMOS cascode 0.27 V of swing above the
output common mode.

Gate driver bench started inside the hold
-----------------------------------------

The gatedrive bench's first input edge at 0.8 µs fell inside the VDD-absent hold, which lets go
about 2.3 µs after VDD is up, and delay_max read 1518 ns at tt. The bench's states now start at 4 µs.

Clock-loss trip margin at ff_cold
---------------------------------

With 33 µm detector capacitors the hold tripped 0.437 µs after the last clock edge at ff_cold, only
2.2 times the 195 ns level of a running clock (supervisor bench). Capacitors of 36 µm give 0.516 µs
at ff_cold and 1.01 µs at ss_hot, inside the 1.56 µs bound.

Clock-absent case that proved nothing
-------------------------------------

A whole-loop run with the clock absent from power-up gave no load current with or without the
detector, because both latches powered up at 0. The supervisor bench's clock-absent case loads qpb
and qn with 100 fF so that the latches come up at +1, and there the hold keeps the load under
0.23 mA.

Gear stalls on a leg turning off against 250 mA
-----------------------------------------------

A gatedrive bench replay of the loop's both-high event (state 0 carrying +250 mA, then both legs
high) completes in about 3 ns under the trapezoidal rule, but stalls under Gear and under backward
Euler, with a largest step of 10 ns or 1 ns. A single leg's nfet turning off against 260 mA, with
its node on the pfet's body diode at VDDH + 1.25 V and the pfet's gate pulled to VDDH + 0.68 V,
stalls as well. The both_legs_switch_gap row ran under the trapezoidal rule and so did not catch
it. The guard keeps the loop out of the both-high state.

A one-leg deck (one gate driver and one leg, the 20 µH speaker pulled to VDDH, the leg turned high
after 0.32 A has built up) repeats it at tt and ff_cold: the run stops 2 ns after the input edge
with a step of 1e-22 s. There the nfets' gate falls through 1 V in about 0.5 ns and the node rises
at about 20 V/ns. The Miller current of the bridge pfets pushes their gate node to VDDH + 0.74 V,
so the drain junction of the driver's 600/0.5 pull-up pfet is forward-biased. The stall goes away
in each of these diagnostic changes, which are not in the design: the gate node held by an ideal
source, an ideal diode holding the leg's node near VDDH, or the pull-up's well tied to 5.1 V. It
stays with a 2 Ω gate resistor (gone at tt, not at ff_cold), a slower turn-off pre-driver (gone at
tt only), a 900 µm pull-up, an ideal diode from the gate node to VDDH, reltol 1e-4, abstol 1e-7 or
gmin 1e-10. A 1,200 µm pull-up ran through at both corners, but the junction is still 0.6 V
forward, so that is not taken as a fix. A forward-biased drain junction on VDDH also injects into
the substrate in silicon. The mirror case, a pfet turning off against current out of the node,
ran through but slewed the node down at 13.4 V/ns and pulled the nfets' gate 0.39 V below vss
(the leg bench's deck at ss_hot with the nfet case left without current).

The cure limits the node's slew where it starts, in the turn-off of the device that carries the
current. The gate driver now turns each bridge device off in two steps. A weak device (24 µm nfet,
60 µm pfet) and a diode-connected replica of 1/40 of the leg's nfets (1/37 of its pfets) take the
gate to its Miller plateau and across it. The replica pulls hard while the gate is far from
the plateau and, on the plateau, carries a fixed share of the leg's current, so the node moves at a
few V/ns. The strong clamp (200 µm nfet, 1,000 µm pfet) joins only once the partner sense sees the
gate below threshold, which is always before the partner turns on, so the off gate is still held
hard against the partner's own edge. The partner senses, the break-before-make, the VDD-absent hold,
the clock-loss detector and the guard on both-high decisions are unchanged.

The leg bench is that one-leg deck with both cases side by side, under Gear: an nfet turning off
against current flowing into the node, and a pfet turning off against current flowing out, each
followed by the edge back. Its figures come from ``signoff sim signoff/bordrive.toml leg`` at each
corner on commit 26a1ff1 (schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - load current at the hard edge (mA)
     - 313 to 320
     - 250 to 258
     - 255 to 262
     - 346 to 352
   * - node slew, nfet turning off (V/ns)
     - 5.6
     - 3.9
     - 4.7
     - 6.8
   * - node slew, pfet turning off (V/ns)
     - 4.1
     - 2.7
     - 3.2
     - 5.2
   * - fastest slew of any edge (V/ns)
     - 6.7
     - 3.9
     - 5.3
     - 8.9
   * - pfets' gate above VDDH (V)
     - 0.20
     - 0.17
     - 0.21
     - 0.19
   * - nfets' gate below vss (V)
     - 0.12
     - 0.12
     - 0.13
     - 0.12
   * - least dead time (ns)
     - 1.98
     - 3.79
     - 3.09
     - 1.13
   * - largest input-to-node delay (ns)
     - 7.7
     - 12.3
     - 10.1
     - 5.6
   * - Newton iterations
     - 8,895
     - 8,325
     - 8,554
     - 10,092

The same deck with the previous driver did not finish in 10 minutes at tt. The fastest edge
(8.9 V/ns at ff_cold) is a pfet turning on against the current with the node on the nfets' body
diode, which the slow turn-on edges already set. The slower turn-off costs delay. An nfet turning
off with current flowing out of the node, then the pfet turning on, reached the node's midpoint
9.2 ns after the input at ss_hot, where the previous driver took 7.0 ns. The project's rows hold
the gate excursion to 0.3 V, the slew to 10 V/ns (half the slew that stalled) and the run to
30,000 Newton iterations at every corner.

In the whole loop (``signoff sim signoff/bordrive.toml loop --corner tt`` on commit 26a1ff1, ota1
and int1 extracted) the slower edges cost 1.1 points of efficiency and 1.5 ns of edge delay:

.. list-table::
   :header-rows: 1

   * - Loop bench at tt
     - Previous driver
     - Slewed turn-off
   * - efficiency (%)
     - 89.77
     - 88.63
   * - latest edge delay (ns)
     - 4.94
     - 6.47
   * - Newton iterations
     - 458,180
     - 461,190

The same run gave a mean output of 1.5058 V, a least dead time of 1.91 ns and 76,156 accepted and
25,537 rejected time points.

At ss_hot (the same command with ``--corner ss_hot``, same commit) the loop read 85.0% efficiency,
an edge delay of 10.3 ns, a least dead time of 3.85 ns and a mean output of 1.5230 V in 445,832
Newton iterations. The gatedrive bench now runs under Gear (``signoff sim signoff/bordrive.toml
gatedrive`` at each corner on commit 30eb341). Its both-legs case gives a least gap of 1.12 ns at
ff_cold to 3.8 ns at ss_hot in 275,599 to 276,415 Newton iterations, about what the trapezoidal rule
took.

Trapezoidal rule with damping is no cure
----------------------------------------

To win back Gear's cost, the loop bench was run for 100 periods at tt with the trapezoidal rule and
xmu = 0.4. It took 85,400 Newton iterations against 151,100 with Gear, but 46 of 85 bridge states
differed and the mean output read 1.14 V against 1.53 V. The comparators' regeneration needs Gear.

Settling read at its window's floor
-----------------------------------

The settling measure started its first window at the moment both supplies reached 90%, so a loop
that settled sooner read exactly the window's half length, 25 µs. Its windows now run from the
start of the run, each window mean is placed at its true centre (half a period earlier than
before), and the window's own lag for a clean step (24.5 periods) is taken off, so the figure is the
time of the clean step that the output matches. A first reading from the windows alone still sat at
that lag, 24.5 periods after the clock (loop bench at tt).

Trim DAC too slow to start
--------------------------

The first DAC's pfet unit gates, about 10 pF, followed VDD during the ramp and only the 25 nA
diode current pulled them down, so the DAC settled 37.6 µs after power-up (scratch deck at tt). The
trim_loop bench opens its window at 20 µs, which is part of why it read 146 mV against the DAC
bench's 158.7 mV. A native follower now drives the units' gate, and the DAC settles in 12.6 to
15.5 µs (trim_start bench).

Follower loop rang at ff_cold
-----------------------------

With 0.3 pF on the diode's drain, the clocked trim_dac bench at ff_cold showed the units' gate
swinging 0.34 to 0.47 V and a 16.9 mV common-mode shift, while a DC-held deck looked stable. The
drain capacitance is now 0.8 pF, which holds the gate within 0.5 mV.

Mirror lost current to its drain voltage
----------------------------------------

The unit diode's drain sat near 1.05 to 1.25 V while the units' drains sit at vcm_ota, about 0.3 V,
which cost 8 to 14% of the unit current at L = 5 µm. The follower keeps the diode's drain within
0.2 V of the units' gate, and at L = 7 µm the error is about 1%, 6% at ss_cold. The bias cell's
ib_dac also fell 7% at ss_cold with L = 2 µm fingers, and W/L 2/4 fingers hold it to 0.95 to
1.04 µA.

Fingers on a model bin edge
---------------------------

7 µm fingers sit on a bin edge of the kit's models, and at ff the pfet picked a bin with a negative
Pclm. The sign-off's ng_nomodcheck hides the warning. Every ratio device is now made of 8/7
fingers.

Comparator offset deck too coarse
---------------------------------

With reltol 1e-3 the measured flip point of a comparator moved by 0.05 step, and a first ramp of
±0.125 step missed 5 of 10 samples. The deck keeps reltol 1e-4. Its staircase now runs from 0.2 to 0.8 step in steps of 0.025.

Trim loop at code 0 stalls
--------------------------

With the trim DAC sized for mismatch, the whole loop with cal asserted at code 0 (trim_loop bench at
tt) stopped advancing at 8.6 µs, where the time step fell to about 1e-19 s. There outp sat at 4.48 V
and outn at -0.08 V, so leg A was turning high against the load current with its node on the
pfet's body diode, the case of the Gear stall above. The same bench at code 63 takes 255 CPU-seconds,
and the old DAC's code 0 ran through, so the stall depends on where the loop's states fall, not on
the DAC. The bench's time limit was cut to 12 minutes so that a stalled run ended early.

With the slewed turn-off of the gate driver (Gear stalls on a leg turning off against 250 mA, above)
the code-0 run goes through. ``signoff sim signoff/bordrive.toml trim_loop --corner tt`` on commit
30eb341 (ota1 and int1 extracted) read −158.4 mV at code 0 in 245,185 Newton iterations and
+160.8 mV at code 63 in 243,539, each in about 350 CPU-seconds. The time limit is back at 30
minutes, room for a slower machine.

Whole-chip runs at ff_cold take twice the iterations
----------------------------------------------------

In the clean-clone CI run the loop bench took 840,607 Newton iterations at ff_cold against 458,647 at
tt, and the idle bench 621,813 against 300,613. The clocked common-mode benches show the same ratio
with the comparators removed, so the cause had to lie in the integrators, the clock generator or the
bias.

The time points themselves differ little (loop bench on commit 4887905, 88,540 accepted and 28,718
rejected at ff_cold against 74,776 and 25,160 at tt). The difference is in Newton. We counted the
device loads at each attempted time point through ngspice's shared library, with an external
voltage source whose callback runs once an iteration. In 66 periods of the loop deck at ff_cold, 507
time points failed to converge, each after about 100 iterations, and took 51,237 of the 125,744
iterations. At tt only 7 failed. Without them ff_cold costs about 7% more than tt. Note that
ngspice raises any iteration limit below 100 to 100, which is why itl4 changes nothing.

The failures sit on the clock edges. The clock generator alone, with the harness clock buffer and
lumped switch loads, repeats them (448 failed points in 40 periods at ff_cold, 1 at tt), and they
follow the temperature: the same deck takes 65,398 iterations at tt, 82,721 at tt and −40 °C,
67,006 at ff and 27 °C, and 114,440 at ff_cold. Even the harness buffer alone, two inverters after
a 1 ns source ramp, fails twice a period at ff_cold. After the ramp's breakpoint the step doubles
until one step spans the whole switching of both inverters, and with the steep characteristics at
−40 °C Newton cycles instead of converging. The step is then cut by eight and goes through. No
option removed these failures (gmin 1e-10, rshunt, abstol 1e-9, vntol 1e-4, reltol 3e-3, chgtol,
trtol 3, maxord 1 or 3, the trapezoidal rule).

The harness clock source now has a 0.1 ns edge, so the buffers switch while the steps after the
breakpoint are still small and the buffer alone shapes the clock edge. In the 66-period loop deck
this took ff_cold from 125,744 to 106,336 iterations and tt from 70,508 to 65,602. The failures
left (339 in that deck) sit in the clock generator's own edges: the strobe, p1 and p2 starts, each
driven by a slow stage (s1, e3, r1) into a fast gate. They have no fix yet and stand in
signoff/pending under run_time.

Idle bench crawls through the supply ramp
-----------------------------------------

The idle deck at tt on commit 49db5fb, with the extracted ota1 and int1, had not finished after 15
minutes, where the CI run on commit d72b162 took 344 s. Run to 2.54 µs alone, it took 190,948
iterations for 3,707 accepted and 1,187 rejected points. From about 1.9 µs, with VDD near 0.7 V
and no clock yet, the clock generator's ok1, m2s and p1d sit near 0 V and step back and forth at
almost every time point, and the steps fall to about 0.1 ns. The loop deck crosses the same interval
in 81 points. Before the clock starts the two decks differ only by the input levels and two 0 V
sources in series with the input, and the idle deck stays as slow with the loop's input, without
its noise source, or with the clock 26 periods late (105,000 to 108,000 iterations to 2.34 µs). So
the stall looks numerical rather than a property of the circuit.

It comes with the extracted wiring. The same deck to 2.34 µs takes 1,424 iterations with the
schematic ota1 and int1, 1,359 without the 373 extracted wiring capacitors, and 1,276 without only
the seven that couple one clock phase to another inside int1 and ota1 (for example 1.86 fF from p1
to p2 and 4.2 fF from p1dh to p2dh). The sequence deck at tt, whose clock runs from the start of the
ramp, had not finished after 9 minutes with either clock edge, where a CI run took about a minute.
The crawl comes from the KLU solver. The idle deck to 2.6 µs with ngspice's default sparse solver
took 1,269 iterations for 307 accepted points, where reltol 1e-4, maxord 1, abstol 1e-10, vntol
1e-4, trtol 1, gmin 1e-10 or cshunt 1e-15 with KLU had not reached it after four minutes. The idle
and sequence decks now use the default solver: the whole idle run at tt took 291,673 iterations
(49,924 accepted, 16,531 rejected points), and the two sequence cases 72,560 and 24,743. The loop,
trim loop, supervisor, gate driver and leg benches keep KLU, which crosses the ramp in them.

OTA1 layout lost 7° of phase margin to its wiring
-------------------------------------------------

The first drawing of ota1 placed each channel jumper at the first free position from the left,
which stretched the folding and output tracks across the cell, and put the input pair at the far
end from the sinks. Its extracted netlist carried 1,108 fF of wiring and gave 78.8° in p1 at tt and
72.7° at ff_cold. Jumpers placed where they lengthen their tracks least and the input pair placed
above the sinks gave 81.8° and 75.5°. Wider input fingers (8 of 20 µm) and two-finger cascodes then
took the extracted transistors from 110 to 86 and the margin to 84.2° and 78.0°.

MIM top-plate via too close to the plate
----------------------------------------

The top-plate via3 of each ota1 MIM capacitor landed 0.6 µm from the capm edge, which broke capm.11
in Magic and capm.2b_a in KLayout. The capacitors moved 1 µm away from the channel, so the via sits
1.6 µm from capm. The int1 array's first vss screens between rows broke the same rules in 132
places and are now 0.5 µm wide in a 2.95 µm gap.

int1 ratio deck sampled in the wrong phase
------------------------------------------

The first charge-transfer deck read y1 in the middle of p1, so it counted the left plates' direct
coupling to the summing nodes, which carries no net charge over a period in the loop. The first
layout read −0.145% there against −0.015% when sampled at the end of p2, where every left plate
sits at vcm_in or the tap's midpoint. The deck now samples at the end of p2.

Bottom-plate lines coupled into the other summing node
-------------------------------------------------------

In the first int1 array the bottom-plate lines in the channels ran beside the next column's top
plates and coupled 0.3 to 1.6 fF into the other half's summing node, −0.0125% on Cin : Cfb. A vss
line next to each column and vss screens between rows took the layout's share to −0.003%. A summing
track under the p2 switches' gate pads took 0.35 fF more of p2 on one side, about 0.08 mV of y1 a
period. A vss track directly under the switches took it to 0.0024 mV.

Summing side of int1 not symmetric
----------------------------------

The first drawing of int1 placed its array point-symmetric and ran one track order across the whole
cell, so the p and n halves saw different wiring. The extracted netlist gave the right plates on
vgp's side 64.1 fF to vss against 44.8 fF on vgn's, and wrong-side couplings of 19.7 fF (rin_n to
vgp) and 13.7 fF (rfb_n to vgn) without partners. Every period these carried a charge of the plate
capacitance times vcm_ota less the OTA's input common mode into the summing nodes, which moves by
0.22 V over the output range, so int1_transfer read 1.08% at tt against 0.24% on the schematic
(`signoff sim signoff/bordrive.toml int1 --corner tt`, with and without --schematic). The cell is
now a mirror image about its centre column, and a pair of tracks crosses over at the centre. Every
mirrored pair of net-to-net capacitances then agreed within 0.43 fF, and the extracted cell read
0.32% at tt, 0.45% at ss_hot, 0.32% at ss_cold and 0.31% at ff_cold, against 0.24%, 0.39%, 0.24%
and 0.25% on the schematic (commit f34a5d0).

What was left showed only in the periods where the bench steps its input. A copy of the int1 bench's
deck at tt that prints every period's error and takes a 0.5 ns largest step (the bench's is 2 ns)
gave extracted and schematic errors within 7 µV of each other in the other periods, and up to 34 µV
apart in those. The bench reads y1 at the end of p1, so the new input reaches y1 through the direct
coupling of each Cin left plate to the summing nodes, which is undone in the next p2. lin_p coupled
0.48 fF to vgn and 0.06 fF to vgp, because only vgn's strips passed over the p half's Cin units on
their way to the tracks. With ota1 from its schematic, taking the four capacitors between lin_p or
lin_n and vgp or vgn out of the extracted int1 brought those periods back within 7 µV of the
schematic. The Cint1 units at the ends of the Cin and Cfb columns now put a vgp strip over one Cin
column and a vgn strip over the other, so lin_p couples 0.33 fF to vgn and 0.21 fF to vgp (commit
eb0302f). Those periods now differ from the schematic by at most 12 µV, and the bench reads 0.27% at
tt, 0.41% at ss_hot, 0.28% at ss_cold and 0.26% at ff_cold.

Magic generator traps
---------------------

With ``topc 0`` or ``botc 0`` the MOS generator shifts the device by 0.155 µm (nfet) or 0.18 µm
(pfet) while the guard ring stays centred. Fingers, their gate strips and their source and drain
columns come unjoined, and a guard ring has metal 1 only on the sides given by ``viagl``, ``viagr``,
``viagt`` and ``viagb``. ``getcell`` places a child's bounding box corner, not its origin, at the
box. Magic's MIM contact does not stack a via4, so the top plate goes up through a metal 4 tab
beside capm. The thin device's unused lower gate pad is under metal 1's minimum area, so it gets a
metal 1 patch. Netgen does not permute a MIM's terminals, so the schematic names the top plate
first as drawn.

Both comparators high at 0.55 V input
-------------------------------------

The loop bench at 0.55 V input (a copy of the loop deck at tt with VDDH 3.6 V, schematic summer
and comparators, extracted first integrator) set both quantizer outputs at 78.128 µs, and the guard
in the gate drivers kept the bridge in its zero state. Just before that strobe the summer gave
comparator P −27.6 mV and comparator N −66.6 mV, so both should have decided 0, and the 273 other
strobes of the run decided right wherever the input exceeded 0.3 mV. In both comparators ob won
although xa led xb by 0.1 V at the start of the decision. Through the regeneration the integrator
took steps of about 50 ps, against 20 to 35 ps at every other strobe of the run. The same copy with
reltol 1e-4 ran 175 strobes with no wrong decision and no both-high period (its states took another
path, so the strobe is not repeated exactly). The StrongARM bench decides a 1 mV input right at
every corner with the default tolerance, so we take the event as an integration error of the loop
benches' tolerance, not a circuit fault. The StrongARM still has a weakness here: with its inputs
near 0.25 V its pair lifts xa and xb to VDD within about 0.1 ns, so the input acts only briefly
and the cross-coupled pair decides most of the race, which also explains why the input-referred
offset does not fall with a wider pair (doc/mismatch.rst). A weaker tail (2/0.15) lowered the
offset spread by about a third at tt but slows the top of the input range past 5 ns at ss_cold.
The same copy at VDDH 3.3 V still stalls, which the gate driver with the slewed turn-off is meant to
cure.

A sign search cannot end within half a step
-------------------------------------------

The first trim search was the plain 6-bit successive approximation on the sign of the sinc²
output. On a stand-in loop with the DAC's half-LSB offset current it always stopped on the low side
of zero, with the residue anywhere from 0 to −1 step, and seven of fifteen cases of the logic bench
failed (a residue of −0.6 step where −0.4 step was one code away). The half-LSB current is part of
every code's output, so it moves the codes and the zero crossing together and the search still
ends one step wide. The search now takes one more window at the other neighbour of the last trial
code and keeps whichever of the two codes gives the smaller filtered output, so the residue stays
within half a step wherever the offset falls. The extra window costs 576 periods (225 µs).

The sinc² window of 512 periods is too short on the model
---------------------------------------------------------

With a window of two 256-period halves the trim search put two of the eight boundary cases of the
logic bench on the far code (a residue of 0.58 step, model at its typical figures, where a step is
2.09 mV). The estimate is not limited by the window's own 1/N² error. Near zero output the loop
makes a sparse pattern of +1 and −1 pulses whose volt-seconds depend on the load current, and the
spread of one window's estimate falls only as about 1/√N: 0.30, 0.20 and 0.15 mV at the output
for halves of 256, 512 and 1024 periods (24 windows each at a fixed offset). Halves of 512 periods
still failed one case (0.60 step). The search now uses halves of 1024 periods, which passes every
case, and a search takes 7 × 2112 periods, 5.8 ms.

THD+N of the model read through a plain record
----------------------------------------------

The model bench first took THD+N from a plain 8-period record, and six noise seeds at tt gave 0.072%
to 0.162%, each 1 kHz period of a record reading anywhere from 0.06% to 0.46%. A sigma-delta output
carries far more noise above 20 kHz than in band, and the sidelobes of a plain record leak it into
the band bins. The measure now weights the record with a four-term Blackman-Harris window and
leaves out the main lobes of the tone and DC. With it the same records read 0.062% to 0.097%.

Comparator decisions near zero at ss_cold
-----------------------------------------

The comparator deck of the model bench at ss_cold decided high at −1.0 and −0.5 mV, low at 0 to
1.0 mV and high again from 1.5 mV on, identically in both StrongARMs, so the first high was not a
threshold and the bench stopped. The offset is now the staircase level below which the share of
low decisions lies.

The staircase first ran over ±20 mV in 0.5 mV steps. In the trim bench's mismatch samples half the
StrongARMs at tt and two of ten at ff_cold had their threshold outside it (up to 27 mV at the input
of comparator N), and the bench stopped. The staircase now runs over ±80 mV in 2 mV steps, 81
periods. A 4 mV step, tried to halve the deck, read the nominal offsets as ±2 mV, and that alone
moved the model's THD+N at tt from 0.086% to 0.102% over a 16-period record. In one sample at tt and ss_hot, comparator N alternated its decision from one period to
the next over 8 mV of the 2 mV staircase (−12 to −4 mV at tt), which the first spread bound of
5 mV refused. The StrongARM keeps some memory of its last decision, about a tenth of a step.
Another sample at ss_hot made one lone high decision at −36 mV with its threshold at +1 mV. The
threshold is now the boundary that the fewest decisions contradict, and more than three
contradicting decisions fail the deck. At VDDH 4.05 V and ss_hot (the 4 Ω configuration) three of
ten samples still fail it, with 11 to 22 decisions against the input, while the same samples at
VDDH 2.7 V decide cleanly. That case is not traced and stands in signoff/pending.

Dead time of the 30-unit leg at VDDH 4.5 V
------------------------------------------

The 4 ohm configuration's first loop run at tt (30 units a leg, VDDH 4.5 V, gate driver as in the
8 ohm part) read dead_min_ns −0.20 ns, and the gatedrive bench with both legs switching at once
read 0.31 ns. The leg bench split the cause in two: the 8 ohm leg at VDDH 4.5 V kept 1.06 ns of
dead time and the 30-unit leg at VDDH 3.3 V kept 1.23 ns, against 1.98 ns for the 8 ohm part at tt.
A higher VDDH strengthens the weak devices of the partner sense, so the sense trips farther from
the rail, and twice the gate load leaves the turned-off gate longer between its sense threshold and
0.5 V. The partner-sense devices of the 4 ohm configuration are 4 µm long instead of 2 µm, which
gave 1.88 ns at tt, 1.10 ns at ff_cold and 2.82 ns at ss_hot on the leg bench. The same lengths in
the 8 ohm part cost it its both-legs row (−0.26 ns at tt, with a 1.28 V glitch on the gate that
should stay off), because the clamp on the turned-off gate joins only once its sense trips. The
length is therefore a parameter of each configuration's load file, and the 8 ohm part keeps 2 µm.

The 4 µm sense still left 0.149 ns in the loop at ff_cold, in the first periods after the clock
arrives with 92 mA in the load. The leg bench with a short build (``--at build=0.15u``, 35 mA)
showed it at ff_cold: −0.28 ns with 4 µm and −0.19 ns with 2 µm. With little current the gate of
the device turning off leaves its plateau early and its last volt is slow, because the weak
turn-off device alone pulls twice the gate of the 8 ohm leg. The 4 ohm load file now doubles the
weak and replica turn-off devices and makes the sense 6 µm long, which gave 1.74 ns at 35 mA and
2.06 ns at 667 mA on the leg bench and 2.15 ns in the loop at ff_cold.

Loop efficiency with the load resistance typed in
-------------------------------------------------

The loop bench's script took the load power as the speaker voltage squared over 8 Ω, so the first
4 ohm run at tt read 45.4% where the load took twice the power it reported. The script now takes
the power as the resistor's own voltage times its current (i(vspeaker)), and a unit test feeds it
the same bridge voltage into 4 Ω and 8 Ω.

Comparator decisions overturned by the time step at VDDH 4.05 V
---------------------------------------------------------------

The trim bench of the 4 ohm configuration stopped in three of ten mismatch samples at ss_hot:
the comparator staircase deck (2 mV steps over ±80 mV) read comparator P high at −80 mV and low
at +68 mV in sample 4. The same sample at VDDH 2.7 V decided cleanly, although VDDH reaches only
the level shifters of the clock generator, whose strobe edge came out the same within 0.1 ns. The
StrongARM decides within the 0.5 ns rise of the strobe, and with the default reltol of 1e-3 the
time step taken across that edge set which side won: the tail and the reset devices switch
together, and another placement of time points on the clock generator's VDDH edges moved the
step. A 0.5 ns step limit, reltol 1e-4, reltol 3e-4, trtol 1 and a 1 ns edge on the bench's clock
source each gave a clean staircase in sample 4 (thresholds −7 mV for P and −13 mV for N against
−8 and −18 mV at VDDH 2.7 V); reltol 3e-4 cost the least (48 s against 39 s a run) and also
cleaned sample 6. The comparator deck of the model and trim benches now runs at reltol 3e-4. In
the nominal decks of the 8 ohm part this moved the comparators' offsets from +1 to −1 mV at ss_hot
and ss_cold and from −1 to +1 mV at ff_cold (half a step of the staircase either way). Between the
clean-clone CI run of commit f7be92c and ``signoff sim signoff/bordrive.toml model`` on commit
24d2007, which also differ in the model bench's loop deck and by about 1 ps in the timing deck's
figures, the model's THD+N at those corners went from 0.069%, 0.066% and 0.094% to 0.063%, 0.071%
and 0.098%.

High-side gate above VDDH with the 30-unit leg
----------------------------------------------

With the 30-unit leg, the high-side gate rose 0.304 V above VDDH at ss_cold (leg bench, the
device turning on as the node slews up past VDDH), against the 0.3 V of leg_gate_overshoot. The
clamps that hold the off gates were those of the 15-unit leg, so they held twice the gate through
the same width. Scaling both clamps and the stages that drive them by 1.5 gave 0.191 to 0.242 V on
the leg bench, but with both legs switching at once a gate that should stay off rose 1.17 V and
the gap fell to −0.25 ns at tt and −0.38 ns at ss_hot (gatedrive bench). Scaling the high-side
clamp and its last stage alone, with the low-side clamp left as it was (clamp_scale, 1 in the 8 ohm
load file and 1.5 in the 4 ohm one) kept 3.19 ns at tt and 4.55 ns at ss_hot with both legs
switching, and gave 0.205 to 0.238 V over the corners on the leg bench
(``signoff sim signoff/bordrive_4ohm.toml leg`` and ``gatedrive``, schematic gate driver).

Efficiency sweep without the load file
--------------------------------------

sweeps/efficiency.toml, the configuration of ``make efficiency``, named no load file once the
speaker resistance and the bridge leg moved into the configurations' load files, so its loop deck
had neither speaker_ohm nor a bridge_leg subcircuit (found on reading the file; the sweep was not
run in that state). The sweep now includes the 8 ohm load file.

Repeated time points in the comparator deck
-------------------------------------------

In the clean-clone CI run of commit 394df86 the 4 ohm trim bench stopped at tt sample 10: the
comparator staircase deck, now at reltol 3e-4, took steps so short near its end (at 33.399 µs of
its 33.984 µs) that wrdata wrote four time points equal to ten digits, and the measure
refuses a time that does not increase. The same deck on that sample repeats it: after the
breakpoint at the end of the clock source's falling edge, 85.5 periods in, ngspice took seven steps
of 0 to 11 fs. The clock generator's delay chains also set most of the deck's time points, about
400 a period.

The deck (benches/model_comparators.sp) now strobes both comparators from a pulse source with the
generator's 0.11 ns edge, whose corners are breakpoints, and drives them with a ramp of 2 mV a
strobe in place of the staircase. The levels and decisions are read inside ngspice with ``meas``,
1 ns either side of and half a period after each strobe, away from its breakpoints, so no time point is
printed at all. On tt sample 1 of the 8 ohm part the deck takes 12,439 accepted and 1,545 rejected
time points against about 35,000 accepted before, and runs at reltol 1e-4 with a 1 ns step limit
decide all 162 strobes the same way there and at ss_hot sample 3, as does a run at reltol 1e-3
at ss_hot. The 4 ohm part's tt sample 10 now trims to -1.36 mV.

OTA gains of the model bench read at half bias
----------------------------------------------

The model bench's OTA deck had two copies of each OTA, one open-loop for the gain and one in unity
feedback for the offset, on one bias line. Each OTA has its own diode on that line, so each copy
ran at half its current, and the gains read 71.4 and 61.1 dB at tt where the OTAs give 74.5 and
64.3 dB on their own line (a dummy ota1 added beside the new deck's one brings it back to 71.4 dB).
With mismatch the open-loop copy was worse: its inputs were tied at vcm_ota, so the sample's
offset times the gain railed it, and the trim bench took OTA1 gains of 35 to 47 dB (tt samples
1 and 2). benches/model_ota_dc.sp now has one copy of each OTA on its own line, in unity feedback
through 1 GH with the AC drive through 1 F, so the operating point is the offset's and the AC
sees the open loop.
.984 µs) that wrdata wrote four time points equal to ten digits, and the measure
refuses a time that does not increase. Not mended yet: the deck's printed precision or a last strobe
farther from the stop are the candidates, and signoff/pending lists the sample.

Top cell chosen in the load file
--------------------------------

A top cell of its own for each part, chosen by a wrapper subcircuit in the configuration's load
file, left every whole-chip bench without the drawn cells: the sign-off finds the drawn cells a
deck uses by following the deck's own instances, and it does not read a file given in
``[spice] include``, so it dropped the schematics of ota1 and int1 and put nothing in their
place (``Error: unknown subckt ... int1`` in ``signoff sim signoff/bordrive.toml loop`` at tt). An
ngspice ``.if`` around the harness's instance of the top cell left the kit's rrdl, cp1f and other
parameters undefined at every corner, as it had before. The whole-chip benches now place bordrive,
whose gate drivers and legs are the wrappers part_gatedrive and part_leg that each load file
defines from the part's own cells.

Gate oxide of the off bridge device on a body diode
---------------------------------------------------

In the 4 ohm part the leg bench reads a gate-to-drain voltage of 5.85 V at tt and 6.31 V at
ff_cold on the nfets that stay off while the node sits on the pfets' body diode, and 5.51 and
5.98 V on the pfets in the mirror case, against the kit's 5.5 V rating of the g5v0d10v5 gate oxide
(``signoff sim signoff/bordrive_4ohm.toml leg`` on commit b338e8e, schematic). ss_hot and ss_cold
read 5.37 and 5.44 V, and the 8 ohm part at most 4.90 V (ff_cold). The stress is not a ringing
edge. For the whole dead time, about 2.5 ns, the node stands flat at VDDH plus the body diode's
drop, 1.33 V at 670 mA and −40 °C (1.03 V on the nfets' diode), and the off gate sits up to 0.12 V
past its own rail. The plateau is set by the diode's current, so a slower edge would not lower it.
Below 5.5 V at VDDH 4.95 V the node may stand at most about 0.4 V past the rail, which no junction
diode does at these currents, so the partner's channel must already conduct when the node arrives.
A turn-on of the partner started by the node's own arrival was not tried, because the node stands
1.1 V past the rail within 0.2 ns of reaching it. Not mended yet: the row leg_gate_drain_oxide of
the 4 ohm part stands in signoff/pending.

Lockout trip that followed VDDH
-------------------------------

The first undervoltage lockout compared the thick sense nfet, its gate on VDD, with a 1 Mohm
resistor from VDDH into an inverter on VDDH. The resistor's current at the inverter's threshold
was about VDDH/2 over 1 Mohm, so the trip moved from 1.20 to 1.39 V as VDDH went from 2.7 to
4.95 V at tt, and with the corners on top it spanned 1.195 to 1.393 V (uvlo bench). That range
could not clear the 1.3 V sag of the supervisor bench and still release below 1.55 V. A pfet
across the resistor now detects the switching point, so the resistor sees only that pfet's
gate voltage and the trip current no longer scales with VDDH. The trip then spans 1.35 to
1.47 V over the corners and VDDH from 2.7 to 4.95 V, and the release 1.39 to 1.51 V
(``signoff sim signoff/bordrive.toml uvlo --at vddh=...``, schematic).

Reset release after a sag at ss
-------------------------------

The first restart row took the power-on reset's own bound, at most 10 µs from VDD back at 90% to
por_b high. After a sag to 1.1 V the supervisor bench read 9.9 to 10.1 µs at ss_cold, because at
ss the lockout lets go at 1.49 to 1.51 V, above 90% of 1.62 V, and only then does the reset's
capacitor start to charge. The restart row allows 15 µs, which still leaves the trim search its
time.

Time points of the whole-chip decks
-----------------------------------

The loop deck takes about 260 accepted time points a period at tt, and 60% of the steps have their
largest move on a clock generator node, most on the slow delay nodes e1, e2, e3, s1 and r1. The
clock generator alone, with its loads, takes 260 points a period too. That does not make it the
cause. Loop decks of 60 periods at tt (a copy of the deck of ``signoff sim signoff/bordrive.toml
loop`` on commit b5812e4) gave:

=============================================  ==========  ========  ========  =========
Run                                            Newton      Accepted  Rejected  Steady
                                               iterations  points    points    points a
                                                                               period
=============================================  ==========  ========  ========  =========
as built                                       56,793      10,228    3,205     258
clock generator replaced by smooth ideal       63,143      10,527    4,068     223
phases (experiment only)
chgtol 1e-13                                   33,054      5,533     1,007
chgtol 3e-13                                   23,600      4,239     407
bypass=1                                       57,421      10,426    3,236
=============================================  ==========  ========  ========  =========

With ideal phases the comparators, the gate drivers and the integrators set nearly as many points,
so a faster clock generator would save little. A looser charge tolerance cuts the points by half,
but the switched-capacitor loop then loses its charge balance: in the 180-period deck with chgtol
1e-13 the mean output wandered about 0 V and never settled, against 1.504 V as built. KLU in the
idle deck crawled through the supply ramp again (about 1 ns a step near 1.5 µs), so the idle and
sequence decks keep ngspice's default solver.

A later look at the accepted points of the 180-period loop deck at tt (clean-clone run of commit
f5e028e) placed them in time: 39 a period before the clock arrives, where the 10 ns largest step
sets them, and about 315 a period once it runs, 180 of them in the 25 ns after each rising clock
edge and 90 in the 10 ns after each falling one, where the edges of the clock generator, the
comparators, the gate drivers and the bridge follow one another. About three quarters of the
analysis time is device evaluation. The supervisor chain without the integrators, with its bridge
held at +1, still takes about 265 points a clocked period. The cost of a run is therefore its
clocked periods. Copies of that CI run's decks, 100-period loop at tt and supervisor case 6 at tt
(commit f5e028e, extracted ota1 and int1), run on a machine shared by eight such runs:

=========================================  ==========  ========  ========  ==========  =============
Run                                        Newton      Accepted  Rejected  CPU         Figure
                                           iterations  points    points
=========================================  ==========  ========  ========  ==========  =============
loop, as built                             138,049     24,559    8,052     547 s       1.505 V
loop, reltol 2e-3                          95,448      16,900    4,801     444 s       1.139 V
loop, trapezoidal                          86,134      15,100    3,932     365 s       −1.177 V
loop, bypass=1                             137,111     24,470    8,020     518 s       1.505 V
supervisor case 6, as built                194,066     30,318    12,088    146 s       0.365 mA
supervisor case 6, bypass=1                193,014     30,112    11,853    117 s       0.366 mA
supervisor case 6, reltol 2e-3             142,381     21,250    8,042     118 s       0.162 mA
supervisor case 6, chgtol 1e-13            131,397     18,035    6,210     111 s       0.154 mA
=========================================  ==========  ========  ========  ==========  =============

CPU is user time under /usr/bin/time (the loop copies ran without ``set num_threads=1``). The loop's
figure is its mean output over the last 64 periods, the supervisor's its sag_load_ma. In the loop,
the looser tolerance and the trapezoidal rule lose the integrators' charge, as chgtol did. The
supervisor chain has no integrator and its figure stays far under its 10 mA either way, but the
[spice] options serve every bench of a part, so none of them is used. Device bypass kept the Newton iterations and the figures of the sequence (ss_cold), supervisor
(ff_cold, cases 4 and 7) and loop (ff_cold of the 8 Ω part, ss_hot of the 4 Ω part) benches. Set
for every bench of both parts (commit 55eaef8), its clean-clone run took 89.6 minutes and 11.6
CPU-hours (41,415 s user and 260 s system) but read SIGNOFF FAIL: the trim DAC start deck settled in
40 µs against 18, the OTA DC deck refused OTA1's common mode in 8 of 40 trim samples, the timing deck
at ss_hot saw leg A not toggle cleanly, the noise deck read 149 µVrms at ff_cold against 102, and the
4 Ω idle deck read 29.2% at tt against 22.5%. Bypass is therefore set only in the loop, supervisor
and sequence decks, whose figures it kept; the clean-clone run of that change is not made yet. What
was cut besides is what no figure reads: the loop deck's periods after its window (300 to 180, then
to 132 with an 80-period window that reads the mean output within 0.3% of the 128-period one), the
trim bench's block decks, the second clock-loss detector and the 28 bridge instances a leg that are
identical copies.

Least gap at the first switching after the clock arrives
--------------------------------------------------------

A 180-period loop deck at tt with the bridge devices as m=15 arrays (a copy of the deck of
``signoff sim signoff/bordrive.toml loop`` on commit b5812e4, run outside CI) read a least gap of
0.36 ns at 10.948 µs, against 1.90 ns with the 15 unit instances. Both legs switched together at
almost no load current in the first periods after the clock arrived. outn was dragged to −0.56 V
while hsb was still 0.5 V from VDDH, and lsb crossed 0.5 V 0.36 ns after hsb did. The steps there
were about 0.05 ns, so the event is resolved, not interpolated. The pfet's Vgs magnitude was 0.5 V, well
under its threshold, so no current was shared, but the row's 0.5 ns measure is missed in that
event. The clean-clone run of commit 5809e92 read no_overlap as met at every corner. Not traced
yet: the partner sense of the gate driver lets the low side start while the high-side gate is held
back by the node's own fall.

THD+N at the top of VDDH at the slow and typical corners
--------------------------------------------------------

The model bench ran THD+N only at each corner's own VDDH, and the four corners pair VDDH 3.6 V only
with ff, so tt and ss never ran where the quantizer's step at the output is largest. It also sized
the tone from the nominal gain of 3 (103 to 104 mW at the slow corners) and judged one noise seed.
With the tone sized for 100 mW, eight seeded records of 64 tone periods averaged in power, and the
bridge and timing decks read again at 3.6 V, the design of commit 6798d3a read 0.0994% at tt,
0.1045% at ss_hot and 0.1062% at ss_cold (``signoff sim signoff/bordrive.toml model``, row
thd_n_top_vddh). Most of it lies in tones of the shaped quantization error near 17 and 19 kHz
(0.070% of 0.099% in four records at ss_cold).

The first suspect was the second integrator, which takes y1 in p1, before int1's transfer. Taking
it after the transfer gives exactly the loop of a summer weight a1 raised by a2, from 0.55 to
0.70, so it was tried on the model that way, and it made the figure worse. The in-band noise
transfer is set by a2 and the quantizer's gain, and the tap filter does not change it, but the
filter carries part of each feedback step into the next period. That lag is excess loop delay: it
raises the noise transfer function's gain out of band (a linear estimate gives a peak of 2.0
against 1.4 without the lag at ss_cold), so the quantization error is larger and more tonal, and a
larger a2 or a lower threshold, which shape harder in band, raise that peak further and let the
zero-input loop leave the zero state more often.

The attempts, on the model with the block figures of the present design's model bench runs and
VDDH 3.6 V at ss_cold (eight records each, about ±0.005% from the seeds; switching from 4,000
periods at zero input):

===========================================  =======================  ============================================
Change                                       THD+N                    Zero-input switching
===========================================  =======================  ============================================
as built (Vth 0.5 step, a1 0.55, a2 0.15)    0.1062%                  12.2% at tt
int2 after int1's transfer (a1 0.70)         0.1144%                  not run (tt 0.1050%)
a1 0.44                                      0.1145%                  not run
a2 0.18, 0.20, 0.225                         0.0962, 0.1002, 0.1043%
tap τ × 0.7                                  0.0961%                  not taken: τ at ff_cold would fall to 0.24 T
Vth 0.4 step                                 0.0994%                  16.4% at tt
Vth 0.4 step and a2 0.18                     0.0868%                  18.5% at tt, 21.9% at ff_cold
resonator, 15 to 44 fF from y2 into int1     0.153 to 0.413%          9% at tt
direct path from the taps, 0.3 step, a2 0.2  0.0773%                  17.0% at ff_cold, 4 Ω 15.1% at tt
direct path, 0.3 step, a2 0.18               0.0838%                  4 Ω 14.2% at tt
direct path, 0.3 step, a2 0.165              0.0895%                  4 Ω 13.3% at tt, 8 Ω 15.0% at ff_cold
===========================================  =======================  ============================================

Vth 0.4 step with a2 0.18 was built first and met the row (0.0779% at tt, 0.0919% at ss_hot,
0.0862% at ss_cold), but the 4 Ω part's transistor idle deck then read 27.5% at tt against its 25%
row, so it was taken out. The resonator puts the noise-transfer zeros in the band but takes the
loop gain at 1 kHz from about 25,000 to about 110, and the tone's harmonics come back.

The direct path from the taps is what the lag calls for: two 53 fF plates in the summer for each
comparator take the divider taps as they stand at the end of p2, with the loop's opposite sign,
which takes the delayed part of the feedback out of the next decision (0.3 of a step per step).
It lowers the out-of-band peak, so a2 can rise. With a2 at 0.2 it was built and met the row
(0.0759% at tt, 0.0780% at ss_hot, 0.0757% at ss_cold), but its zero-input pattern made the idle
deck's four-start window stand less well for the long run, which is a listed miss
(model_idle_window_current) of both parts. Over twelve noise seeds on the model the window's
distance from the long run averaged:

=====================  ========  ============  ============  ========  ============
Loop                   8 Ω, tt   8 Ω, ss_cold  8 Ω, ff_cold  4 Ω, tt   4 Ω, ff_cold
=====================  ========  ============  ============  ========  ============
as built               0.043 mA  0.089 mA      0.222 mA      0.118 mA  0.152 mA
direct path, a2 0.165  0.182 mA  0.129 mA      0.073 mA      0.057 mA  0.149 mA
direct path, a2 0.18   not run   not run       not run       0.264 mA  0.414 mA
direct path, a2 0.2    not run   not run       not run       0.334 mA  0.536 mA
=====================  ========  ============  ============  ========  ============

So a2 is 0.165 (Ca2 0.66 units), where the worst corner of each part is no worse than as built.
With it the model bench reads 0.0872% at tt, 0.0880% at ss_hot and 0.0903% at ss_cold with VDDH
at 3.6 V, and 0.0580 to 0.0879% at the four corners' own VDDH (``signoff sim signoff/bordrive.toml
model`` on commit f5e028e). The zero-input loop switches a little more often: the transistor idle
deck reads 1.71 mA and 15.8% at tt against 1.54 mA and 11.7% in the clean-clone run of commit
394df86, and the 4 Ω part's 1.72 mA and 22.5% against 1.27 mA and 13.3% in that of commit
5809e92. The 4 Ω part's THD+N falls to 0.144 to 0.163%, which still misses the row.
