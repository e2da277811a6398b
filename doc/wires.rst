..
   ===========================================================================
   wires.rst  Per-unit wire resistance and capacitance
   ===========================================================================

==================
Wire R and C
==================

1 Test wires
============

The per-unit resistance and capacitance of each routing layer come from
straight wires that Magic draws and extracts with the kit's
``sky130A.magicrc``. ``jiload/extract/extract_wire.tcl`` paints one
minimum-width rectangle over field, so the substrate is its only neighbour,
and ``jiload wires`` runs one Magic process per wire. Table 1 gives the wires.

.. list-table:: Table 1. Test wires
   :header-rows: 1

   * - Layer
     - Magic type
     - Width (um)
     - Fit lengths (um)
     - Unseen lengths (um)
   * - li1
     - locali
     - 0.17
     - 10, 20, 50, 100, 200, 500, 1000
     - 30, 300, 700
   * - met1
     - metal1
     - 0.14
     - 10, 20, 50, 100, 200, 500, 1000
     - 30, 300, 700
   * - met2
     - metal2
     - 0.14
     - 10, 20, 50, 100, 200, 500, 1000
     - 30, 300, 700

Each end carries a label (A and B) that is a square of the wire's width, and
tap labels T1, T2 and so on are placed every 1 um between them. Capacitance
to substrate is read from the wire's node in the ``.ext`` file that
``extract all`` writes. Resistance comes from ``extresist``, which breaks the
net at every label and writes the resistors between them to the ``.res.ext``
file. The resistance between A and B is found by nodal analysis of that
network. A wire whose ``.ext`` holds other than one node, any coupling
capacitor or no capacitance, or whose network has no path from A to B, is an
error that names the wire.

Only A is made a port. Magic 8.3.629 crashes in ``extresist`` when both ends
are ports, because the two ports of one net are shorted.

2 Fits
======

R(L) = R0 + r L and C(L) = C0 + c L are fitted by least squares over the fit
lengths of each layer. Resistance is taken between the label centres, half a
width inside each end, so R0 comes out near minus one square of sheet
resistance, and C0 near the perimeter capacitance of the two end faces.
Residuals below 10^-12 of the largest value are solver round-off and are
written as zero, so that the report does not change with the numerical
library. The unseen lengths must lie inside the fitted range, and the report
gives the fit's error at each of them. The specification sets no bound on
that error.

Magic's model of a lone wire over field is exact in closed form. In the
review of this step (Design review, section 4) every wire of Table 1 came out
at C = a W L + 2 p (L + W) and R = s (L - W) / W, with a
the area capacitance, p the perimeter capacitance and s the sheet resistance
of the technology file, to within a few parts in a million. The residuals, the
unseen errors and the hand check below therefore show whether Magic's output
is read and scaled correctly, not whether the model is right. The wires are
isolated, so the per-unit capacitance holds no sidewall or overlap part and is
the lowest that a routed net of the layer sees.

The fit of each layer is compared with a hand calculation from the extract
section of ``sky130A.tech``, read for the default variant of its first style.
r must lie within 2% of the sheet resistance over the width, and c within 2%
of the area capacitance times the width plus two perimeter capacitances.
``tests/test_wires.py`` also checks R and C of a 10 um and a 100 um met1 wire
against these values with one square less resistance and the two end faces'
capacitance.

3 Playback
==========

No tool reads the fitted model, so the 700 um wire of each layer is played
back in ngspice (``jiload/spice/decks/wire.sp``). A ramp of 20 ps from 0 to
1.8 V drives each network through 1 kohm. The delay runs from the source's 50%
to the far end's 50%, and the slew is the far end's 20 to 80% time. The run
lasts ten times the source-plus-wire resistance times the wire capacitance and
takes 4000 steps. Table 2 gives the two networks.

.. list-table:: Table 2. Networks of the playback
   :header-rows: 1

   * - Network
     - Resistors
     - Capacitors
   * - Extracted
     - Magic's ``.res.ext`` resistors between the labels (700 segments)
     - the ``.ext`` capacitance placed on the label nodes by location
   * - Fitted ladder
     - R(700 um) in 70 equal segments
     - C(700 um), each node taking half the wire on either side

Magic does not write the extracted network as a netlist. ``ext2spice extresist
on`` drops every resistor of a lone wire, because its labels are one node in
the ``.ext`` file, and every node of the ``.res.ext`` file carries zero
capacitance. The project therefore places the capacitance. Each label node
takes the wire from halfway to its neighbours, by the locations that Magic
writes for it, scaled so that A and B sit at their drawn centres. The
reference is split ten times finer than the ladder and built by other code,
so a ladder that is split or loaded wrongly misses. ``tests/test_wires.py``
plants one such ladder on li1, with all of its capacitance at the far end, and
the playback fails it on delay and slew.

The ladder must lie within 5% or 2 ps, whichever is larger, of the extracted
network on both figures. ``tests/test_wires.py`` also checks the ngspice
figures of the met1 ladder against a modal solution of the same network in
numpy (within 0.5%) and the delay against Sakurai's formula for a driven line
(within 5%).

The 1 kohm source resistance is larger than the 625 ohm of a 700 um met1 or
met2 wire, so on those layers the playback is much less sensitive to r than
to c. In the review probe a resistance 15% high moved the met1 delay by 3.9%
and passed. The hand check bounds r to 2% on every layer.

4 Results
=========

``jiload wires`` writes ``build/wires/fits.json`` and ``build/wires/wires.md``.
``make publish`` copies the report to ``reports/wires.md``, and ``make test``
fails when a new run does not reproduce it. A hand or playback check that
misses is written as ``flow:wires:hand:LAYER`` or ``flow:wires:playback:LAYER``
and must stand in ``signoff/pending`` with its measured value, and a row
there whose check passes is an error.
