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
positions with a full ring of dummies, whose plates are both on vss. The cell is drawn as a mirror
image about its centre column, with the p half on the left and the n half on the right, so every
net of the p half sees the same wiring as its n partner. The centre column holds only dummies. Cin
and Cfb of both halves sit in the four columns beside it, and Cint1's units fill the columns
outside them in mirrored pairs. Each of the six groups still has its centroid exactly on the centre
unit, because the loop's gain is Cin : Cfb. Here is the core (the ring of dummies left out, p in
capitals, A for Cin, B for Cfb, P for Cint1, D for a dummy):

::

    P N P P D N N P N
    N P b A D a B N P
    D B a B D b A b D
    N P b A D a B N P
    P N N N D P P P N

Top plates (the summing side) leave on metal 5 strips per column, bottom plates on metal 4 lines in
the channels. A strip runs up from its lowest unit to the tracks above the array, so it passes over
the units above it and couples a little into their bottom plates. The p half's Cin units sit in two
columns, one with a vgn unit at its foot and the other with a vgp unit, so their bottom plates
couple to both summing nodes nearly alike. The columns right of the centre use the MIM cell
flipped, with their strips and channel mirrored too. The thick-oxide left-plate switches sit in one row below the array and the
right-plate nfets in one row above it, each row mirrored about the centre with source and drain
exchanged on the right. The cal level shifter is the one part outside the mirror, at the left end
of the lower row.

A horizontal track cannot be its own mirror image, so each half has its own track order, the right
half's being the left's with p and n exchanged. A pair that lands in both halves (vgp and vgn,
rin_p and rin_n, rfb_p and rfb_n on the summing side, outp and outn, lfb_p and lfb_n, lin_p and
lin_n below) swaps levels in a crossover at the centre, where one net steps up on metal 4 and the
other steps down on metals 2 and 1. The lower crossovers sit 2.5 µm right of the centre, clear of
the Cfb shorting switch's drops. A p net that lands in one half only (fbp, inp, inpa, calpa) shares
its level with its n partner in the other half.

Two more layout details carry accuracy. A vss line runs next to each column's bottom-plate lines
and between the array's rows, so a bottom-plate line does not couple into the next column's summing
nodes. A vss track runs directly under the right-plate switches, so the p2 clock couples equally
into both summing nodes.

The row int1_ratio_error measures Cin : Cfb by charge transfer (benches/int1_ratio.sp), sampled at
the end of p2, where every left plate sits at its reference, so that the plates' direct coupling to
the summing nodes, which cancels over a period in the loop, is not counted.

Planted fault
-------------

tests/faults/int1_layout_cfb_on_cin.patch wires one Cfb unit's top plate to the Cin net. LVS finds
seven capacitors where the schematic has six, so the fault check of signoff/int1.toml passes.

Figures
-------

The mirrored cell's figures come from `signoff run signoff/int1.toml` with layout/int1.tcl as of
commit eb0302f, those of the first drawing from its script on commit 4887905 (size from its GDS,
the ratio row from `signoff run signoff/int1.toml --only spec`). The pair differences sum the
wiring capacitance of each net pair in the netlist of `signoff extract signoff/bordrive.toml int1`
and compare it with the mirrored pair.

========================================  ================  ===============
Figure                                    first drawing     mirrored
========================================  ================  ===============
Size                                      262.4 × 194.7 µm  265.0 × 189.9 µm
Area (int1.area_um2)                      51,073 µm²        50,310 µm²
Wiring capacitance (int1.wiring_fF)       2,247 fF          2,297 fF
Largest p to n difference of a net pair   27.7 fF           0.43 fF
int1_ratio_error, 3σ of 10 samples        0.071% (ss_hot)   −0.058% (ss_cold)
========================================  ================  ===============

The largest difference of the first drawing was lfb_n against lfb_p to vss. In the mirrored cell it
is lin_n against lin_p, to vcm_in and to vss by the same amount.

See the README's results section for the figures of the run that the documents cite.
