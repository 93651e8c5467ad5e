Drawn first integrator
======================

The first integrator sets the loop's gain and most of its offset and noise, so it is the first part
of bordrive that we draw. Its two cells are drawn by short Magic scripts, layout/ota1.tcl and
layout/int1.tcl, which place the kit's device generators and wire them by hand. ``make layout``
writes build/gds/ota1.gds and build/gds/int1.gds, and no GDS is kept in the repository.

Each cell has its own sign-off configuration (signoff/ota1.toml, signoff/int1.toml) with DRC in the
kit's KLayout deck and Magic's full rules, LVS against cells/ota1.spice and cells/int1.spice, and
one row judged on the cell alone on its extracted netlist. signoff/bordrive.toml lists both cells
with their layouts, so every bench of the whole chip (loop, idle, sequence, trim loop, the OTA1 and
int1 benches) simulates the extracted netlists with their wiring capacitance.

ota1
----

.. image:: ota1_layout.png

The folded-cascode OTA sits in two rows around one routing channel, about 278 × 69 µm. Source and
drain columns run straight into the channel on metal 1, gates join on metal 2 bars away from it, and
a net used by both rows crosses between its two tracks on metal 3.

* The input pair is drawn ABBA with a dummy finger at each end, in its own n-well tied to the tail
  as the schematic's body.
* The tail, the two top sources and the three bias pfets share one common-centroid array of fifteen
  32/4 units with end dummies, because they all mirror ib.
* The folding sinks and the common-mode sinks are ABBA pairs, the cascodes mirrored pairs.
* The eight thick-oxide CMFB switches sit in one row, mirrored between the halves, and the CMFB
  capacitors are placed symmetrically with an 11 × 11 µm dummy at each end.

Unused ports (p1, p2, vddh) are labelled on isolated metal pads and match as ports.

int1
----

.. image:: int1_layout.png

The 38 MIM units (Cin 3 + 3, Cfb 4 + 4, Cint1 12 + 12, 15.65 µm square) share one array of 11 × 7
positions with a full ring of dummies, whose plates are both on vss. Cin and Cfb of both halves sit
in a 5 × 3 core around a centre dummy, and each of the four groups has its centroid exactly on the
centre unit, because the loop's gain is Cin : Cfb. Cint1's units surround the core in point-symmetric
pairs. Top plates (the summing side) leave on metal 5 strips per column, bottom plates on metal 4
lines in the channels. The thick-oxide left-plate switches and the cal level shifter sit in one row
below the array, and the right-plate nfets above it.

Two layout details carry most of the accuracy. A vss line runs next to each column's bottom-plate
line and between the array's rows, so a bottom-plate line does not couple into the other half's
summing node. A vss track runs directly under the right-plate switches, so the p2 clock couples
equally into both summing nodes.

The row int1_ratio_error measures Cin : Cfb by charge transfer (benches/int1_ratio.sp), sampled at
the end of p2, where every left plate sits at its reference, so that the plates' direct coupling to
the summing nodes, which cancels over a period in the loop, is not counted.

Planted fault
-------------

tests/faults/int1_layout_cfb_on_cin.patch wires one Cfb unit's top plate to the Cin net. LVS finds
seven capacitors where the schematic has six, so the fault check of signoff/int1.toml passes.

Figures
-------

See the README's results section for the figures of the run that the documents cite.
