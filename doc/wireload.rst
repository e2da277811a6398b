..
   ===========================================================================
   wireload.rst  Wire-load groups from placed designs
   ===========================================================================

===============
Wire-load model
===============

1 Designs
=========

The fanout-length table is measured on two designs that the project writes
for a spread of fanouts. Each is synthesised by Yosys and placed by OpenROAD
through OpenROAD-flow-scripts on the sky130hd platform, up to detailed
placement (the flow's ``place`` target, which ends with ``3_place.odb``).
``jiload placement`` runs the designs one after the other with ``NUM_CORES``
set from ``JILOAD_JOBS``, each in its own folder under ``build/placement/``.
Table 1 gives the designs.

.. list-table:: Table 1. Designs
   :header-rows: 1

   * - Design
     - Function
     - Registers
     - Clock period (ns)
     - Core utilisation
   * - ``crc32_byte``
     - CRC-32 (polynomial 04C11DB7) over one byte a clock, with init, valid
       and a residue match
     - 33
     - 5.0
     - 40%
   * - ``mac8``
     - 8 by 8 signed multiply-accumulate into 20 bits, with clear, enable
       and a sticky overflow
     - 38
     - 5.0
     - 40%

Ports stay unsigned in the Verilog, because OpenSTA's netlist reader refuses
the signed port declarations that Yosys writes back. Both designs gave the
same ``3_place.odb``, byte for byte, at 2 and at 4 cores.

2 Net measurement
=================

``jiload/wires/placed_nets.py`` runs inside OpenROAD's own Python and reads
the placed database. A net's driver is its output pin or input port, and its
sinks are its input pins and output ports, so the fanout is counted as
OpenSTA counts loads. Each pin sits where OpenROAD's network places it (the
mean of its shapes' centres, or a port's first pin). The Steiner length comes
from OpenROAD's own tree builder with its default alpha (0.3), which is the
tree that the resizer's parasitic estimate uses, and the half-perimeter
length is written beside it. Power, ground and clock nets are left out, as
are nets without a driver or a sink, and ``placement.json`` counts them by
reason. A clock net is one that OpenROAD marks as a clock or that reaches a
pin whose LEF use is CLOCK. Net names are written as OpenDB holds them, with
bus brackets escaped by a backslash (``state\[0\]`` for OpenSTA's
``state[0]``).

``tests/cases/placement/three_nets.def`` holds three hand-placed nets whose
lengths follow from the LEF pin shapes by hand (Table 2).
``tests/test_placement.py`` reads the case with the platform's LEF files and
checks every length to 1 nm and every count of left-out nets.

.. list-table:: Table 2. Hand-placed nets
   :header-rows: 1

   * - Net
     - Pins (um)
     - Fanout
     - Steiner (um)
     - Half-perimeter (um)
   * - n1
     - (0, 10) to (10, 10)
     - 1
     - 10
     - 10
   * - n2
     - (0, 30) to (20, 30) and (20, 50)
     - 2
     - 40
     - 40
   * - n3
     - (40, 60) to (40, 80), (60, 60) and (60, 80)
     - 3
     - 60
     - 40

3 Fanout-length table
=====================

``jiload wireload`` reads ``build/placement/nets.csv`` and writes
``build/wireload/wireload.json``. A nets file with a missing column, a
negative or unreadable length, or a fanout below 1 is an error. The table
holds the mean Steiner length of every fanout with at least five nets. A
fanout with fewer nets is listed with its count and is not averaged. The
slope is the least-squares slope of length over fanout across the upper half
of the table, whose middle entry of an odd table belongs to the upper half.
Every length that the project uses on its own side is read from
``wireload.json``, as OpenSTA looks it up from the groups: linear between
entries, the last length plus the slope times the extra fanout beyond the
end, and the first length less the slope times the missing fanout below the
start, never below zero.

Table 3 gives the table of the run of ``jiload placement`` and ``jiload
wireload`` on 2026-12-19 at 6 cores (``reports/wireload.md``). The CI run of
the same day on a clean clone at two cores gave the same table and placed
crc32_byte in 46.2 s and mac8 in 50.5 s. Every run of ``jiload placement``
starts each design afresh, so that the times are those of a whole flow.

.. list-table:: Table 3. Fanout-length table
   :header-rows: 1

   * - Fanout
     - Nets
     - Mean (um)
     - 10th percentile (um)
     - 90th percentile (um)
   * - 1
     - 729
     - 6.749
     - 2.565
     - 12.817
   * - 2
     - 165
     - 13.442
     - 5.062
     - 25.815
   * - 3
     - 72
     - 24.637
     - 11.734
     - 43.465
   * - 4
     - 24
     - 35.822
     - 14.364
     - 72.970
   * - 5
     - 15
     - 41.365
     - 21.291
     - 65.111
   * - 6
     - 12
     - 64.572
     - 48.826
     - 82.904
   * - 7
     - 10
     - 83.948
     - 50.552
     - 110.916

The slope over fanouts 4 to 7 is 16.7585 um per unit of fanout. Fanout 8 has
four nets and every higher fanout fewer, so the table ends at 7 although the
designs hold nets up to fanout 60. The report lists the placed length of each
such net beside the table's length. The slope overstates them: the one net
at fanout 60 is 372.6 um long where the table gives 972.1 um, and the net at
fanout 12 is 83.8 um against 167.7 um. An estimate past the table therefore
carries a length error of its own, which the early-estimate study reports
beside the error of the delay model.

4 Liberty groups
================

``jiload lib`` writes one wire_load group per layer into
``jiload__tt_025C_1v80.lib``, with that layer's per-unit R and C from
``fits.json`` (Wire R and C, section 2) in the library's units and the shared
table. The length unit is the micrometre. The operating conditions carry
``tree_type : "balanced_tree"``. No ``default_wire_load`` is written, so a
tool applies a group only where its script names one. Table 4 gives the
groups.

.. list-table:: Table 4. Wire-load groups
   :header-rows: 1

   * - Group
     - resistance (kohm/um)
     - capacitance (pF/um)
   * - ``jiload_li1``
     - 7.529410e-02
     - 8.768827e-05
   * - ``jiload_met1``
     - 8.928570e-04
     - 8.474925e-05
   * - ``jiload_met2``
     - 8.928570e-04
     - 7.797003e-05

OpenSTA 3.1.0 and Yosys read the written library with no warning
(``tests/test_liberty_writer.py``), and ``signoff`` reads it in its liberty
check.

5 Round trip
============

``jiload roundtrip`` reads the groups back through OpenSTA. A generated
netlist holds one net at each fanout of the table, one inside each gap
between entries, one at fanout 1 where the table starts above it, and one at
twice the last fanout. Each net is driven by buf_8 and loads inv_1 A pins.
One ``sta`` process per group reads the written Liberty, names the group with
``set_wire_load_model``, prints each net with ``report_net -digits 6`` after
``set_cmd_units -capacitance fF`` (the unit is read from ``report_units``),
and prints its driver with ``report_dcalc -digits 6``. Table 5 gives the two
figures that are compared, each within 0.5%.

.. list-table:: Table 5. Figures of the round trip
   :header-rows: 1

   * - Figure
     - OpenSTA
     - Value from ``wireload.json``
   * - Wire capacitance
     - ``report_net`` wire capacitance
     - c L(f)
   * - Rpi
     - ``report_dcalc`` Rpi of both edges, in the library's resistance unit
     - r L(f) / f\ :sup:`2`

Under ``balanced_tree`` every sink has a branch of R/f and C/f, and the
sinks here are equal, so the admittance moments give C2 = 0, C1 = C plus the
pins and Rpi = R/f\ :sup:`2`. ``tests/test_roundtrip.py`` checks that formula
against the moments. ``report_dcalc`` prints Rpi in kohm to six decimals,
and a net whose Rpi is too small for those digits to decide 0.5% is an
error. The run also fails where OpenSTA counts other than one driver and the
net's fanout in loads, and where a figure is missing or a line cannot be
read.

In the run of 2026-12-19 (``jiload roundtrip`` on the library above) all 24
nets agreed in wire capacitance to within 7e-7 of their value, the rounding
of the library's seven digits, and in Rpi to within 0.031% (met1 and met2 at
fanout 6), the rounding of the printed digits. A li1 resistance written 1000
times too large misses on Rpi at every li1 net, while every capacitance
still passes.

Jiload's own Rpi joins the comparison with the delay calculator, and until
then stands in ``signoff/pending`` (``flow:wireload:roundtrip_resistance``).

6 Fault
=======

The fault ``swap_fanout_index`` (``tests/faults/swap_fanout_index.patch``)
swaps index and value in the writer's fanout_length lines. ``signoff`` plants
it in a copy of the project, writes the library again with ``jiload lib`` and
runs ``jiload roundtrip``, which must print a miss on the highest-fanout net.
OpenSTA reads the swapped groups without a warning, so only the comparison
with ``wireload.json`` catches it. ``tests/test_faults.py`` checks that the
patch still applies to the sources without fuzz.
