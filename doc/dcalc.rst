..
   ===========================================================================
   dcalc.rst  Wire-load delay calculator
   ===========================================================================

==========================
Wire-load delay calculator
==========================

1 Calculation
=============

``jiload/dcalc/`` computes one stage (a driving timing arc, its net and the
net's sinks) the way OpenSTA 3.1.0 does with a wire_load model and its
``dmp_ceff_elmore`` calculator. Every setting comes from the Liberty that
holds the cells (thresholds, ``slew_derate_from_library``, units,
``tree_type`` of the default operating conditions) and from the library that
holds the wire_load group. A setting that the calculation needs and the file
lacks is an error that names it. Libraries with ``k_`` scale factors are
refused, because the calculator does not scale with the operating
conditions. Internally every figure is in seconds, farads and ohms. Table 1
gives the steps, one file each.

.. list-table:: Table 1. Steps of the calculation
   :header-rows: 1
   :widths: 18 18 64

   * - Step
     - File
     - Calculation
   * - Wire
     - ``wireload.py``
     - Length from the group's fanout_length table, linear between entries,
       by the slope past either end and never below zero. R and C are the
       length times the per-unit values in the group library's units.
   * - RC network
     - ``network.py``
     - ``balanced_tree``: one branch of R/f and C/f per sink, the branch
       capacitance at the sink. ``worst_case_tree``: the whole wire and every
       sink behind one resistor. ``best_case_tree``: no resistance. The
       driver pin's own capacitance (ebufn_2 Z, 2.754 fF in the kit) sits at
       the near node.
   * - Moments and pi model
     - ``pi_model.py``
     - Admittance moments y1, y2 and y3 of the tree, carried through each
       resistor to the driver. C1 = y2\ :sup:`2`/y3, C2 = y1 - C1,
       Rpi = -y3\ :sup:`2`/y2\ :sup:`3`. Each sink gets its path resistance
       and Elmore delay.
   * - Driver and Ceff
     - ``ceff.py``, ``gate_model.py``
     - Rd from the slope of the delay table at C1 + C2 (a 1 fF step, scaled
       by -ln of the output threshold). The method is chosen by value
       (Table 2). The full method solves t0, dt and Ceff of a ramp behind Rd
       by Newton-Raphson (100 steps, 1% tolerance) after Dartu, Menezes and
       Pileggi. The gate delay and the driver-waveform slew come out of it.
   * - Wire delay and sink slew
     - ``ceff.py``, ``stage.py``
     - The response at each sink of one more pole at 1/Elmore to the fitted
       driver waveform, from the driver pin's threshold crossing to the
       sink's. Plain Elmore and the driver slew stand where the Elmore delay
       is below 10\ :sup:`-3` of the driver slew or the driver fit failed.
       A sink of another library is moved to that library's thresholds.

Crossing times are found by a bracketed Newton search to 1% of the crossing
time (20 steps), as OpenSTA does. Against exact crossings this costs the
driver slew up to 2.0% (buf_8 on li1 at fanout 4, 200 ps input, fall:
36.57 ps against 37.31 ps in ngspice), which the parity does not see because
both tools share it. Table 2 gives the choice of method.

.. list-table:: Table 2. Method by value
   :header-rows: 1
   :widths: 20 50 30

   * - Method
     - Chosen when
     - Gate delay and Ceff
   * - lumped
     - Rd < 0.01 ohm, Rpi < 10\ :sup:`-3` Rd, C1 < 10\ :sup:`-3` C2, C1 = 0
       or Rpi = 0
     - Table at Ceff = C1 + C2, wire delay by plain Elmore
   * - zero_c2
     - C2 < 10\ :sup:`-3` C1 and the load not lumped (a cell without a
       driver pin capacitance on li1, or on a long met1 or met2 net)
     - Ceff = C1, gate delay at the driver pin's threshold crossing of the
       one-pole waveform
   * - pi
     - otherwise
     - Ceff from the charge balance, gate delay from the table at Ceff

A fallback of the full method (a restart from C2, then C1 + C2) is recorded
with the stage and printed by ``jiload dcalc``.

2 Command
=========

``jiload dcalc`` prints every figure of one arc for both output edges, the
driver first and then each sink::

    jiload dcalc --liberty build/lib/jiload__tt_025C_1v80.lib --group jiload_li1 \
        --cell sky130_fd_sc_hd__a21oi_1 --from A1 --to Y --slew 0.1 --fanout 2

``--group-liberty`` names another library for the group, and ``--sense`` and
``--timing-type`` pick a timing group where the pins have several (fa_1 A to
SUM, ebufn_2 TE_B to Z). The slew is in the cells' library time unit.

3 Parity run
============

``make dcalc`` runs ``jiload parity``. It generates a netlist in which every
delay timing group of every cell drives a net of each fanout of the
wire-load table and of twice its last fanout, with receivers of the same
cell on the same pin, at the smallest, middle and largest input slew of the
arc's own index. It runs once on the kit's tt Liberty with the eight cells of
the study and the project's groups, and once on the project's Liberty with
its own cells. OpenSTA runs one process per group, because a session keeps
the first group it is given. Each driver keeps one timing edge into its
output pin and every other edge into that pin is disabled with
``set_disable_timing``, so the pin slew and the wire figures belong to the
tested timing group. OpenSTA builds every wire-load net as a balanced tree
until operating conditions are set, so the script sets the cells' library's
default operating conditions, whose tree_type both tools then use. The
driver's input net carries ``set_load 0``, and the run fails unless the slew
that OpenSTA holds at the driver's input pin equals the given slew within
single-precision rounding. The run covers the timing types combinational,
three_state_enable, three_state_disable, rising_edge and falling_edge. It
leaves the checks (setup, hold, pulse width and the like) out, as they have
no stage, and stops on any other type (preset and clear, which OpenSTA 3.1.0
leaves disabled, and latch arcs). Table 3 gives the figures and where
OpenSTA's come from.

.. list-table:: Table 3. Compared figures
   :header-rows: 1
   :widths: 20 45 35

   * - Figure
     - OpenSTA source
     - Judged as
   * - C2, C1
     - ``report_dcalc -digits 10`` Pi model line, library capacitance unit
     - difference over C1 + C2
   * - Rpi, Ceff
     - same line, library resistance and capacitance units
     - difference over the figure
   * - gate delay
     - ``report_dcalc`` ``Delay``, library time unit (the table at Ceff)
     - difference over the figure
   * - graph delay
     - timing edge ``delay_max_rise``/``_fall`` in fs (the vo crossing for
       zero_c2)
     - difference over the figure
   * - driver slew
     - ``report_dcalc`` ``Driver waveform slew``, printed in fs after
       ``set_cmd_units -time fs``
     - difference over the figure
   * - wire delay, sink slew
     - wire edge delay and sink pin slew from the timing graph in fs
     - difference over the figure

C2 and C1 are judged against C1 + C2 because OpenSTA prints C2 as exactly
zero for identical sinks without a driver pin capacitance, where the moments
leave a remainder of order 10\ :sup:`-29` F. Two zeros agree. Every figure
must agree within 3%, and a figure that cannot be read is an error.

The kit's cells are read beside a library cut from the project's Liberty
that holds only its header and wire_load groups (``jiload.liberty.groups``).
OpenSTA 3.1.0 takes the pin capacitances of a cell from the last library read
that holds it, so reading the project's whole Liberty after the kit's gave
a21oi_1 the project's A1 capacitance (2.622 fF falling against the kit's
2.279 fF) in a probe.

4 Results
=========

``reports/dcalc.md`` holds the worst and median difference of each figure on
each Liberty and the net of the worst, with the run that made it. The kit
run has 576 drivers a group (3456 arcs and 18144 sinks over the three
groups) and the project run 168. In that run (tree 46ea229) all 78120
figures agreed within 0.029%, the worst being the driver slew of fa_1 B to
COUT at fanout 5 on li1 (343.095 ps against 343.194 ps). ``report_dcalc`` is read with ten digits,
because six decimals of kohm round a 1.6 ohm met2 Rpi by 0.03% and would take
the whole 3% band below about 17 mohm.

5 Resistance round trip
=======================

``jiload roundtrip`` compares, for every net of its sample in every group,
the Rpi that ``report_dcalc`` prints and the Rpi of Jiload's own pi model
with r L / f\ :sup:`2` from ``wireload.json``, within 0.5%. In the run of
``make roundtrip`` made for this step on 2026-12-19, Jiload's Rpi agreed
within 0.00002% on all 24 nets (3 groups at fanouts 1 to 7 and 14), and a
Jiload Rpi planted twice too large missed on every net in
``tests/test_roundtrip.py``.

6 Second calculation
====================

The wire delay and sink slew of one met1 stage are compared with ngspice
(``jiload/dcalc/spice_check.py``, ``tests/test_spice_check.py``). The deck
drives the wire with the ramp that the calculator fitted (t0, dt) behind its
Rd, the wire laid out as the balanced tree assumes with each branch cut into
segments of at most 10 um and the sink pins at the branch ends. Table 4 gives
the figures of buf_8 A to X on ``jiload_met1`` at a 10 ps input slew, both
edges taking the single-pole response, from a run of the test module on the
committed Liberty.

.. list-table:: Table 4. Jiload against ngspice on the distributed met1 wire
   :header-rows: 1

   * - Fanout, edge
     - Jiload wire delay
     - ngspice wire delay
     - Difference
     - Jiload sink slew
     - ngspice sink slew
     - Difference
   * - 2, rise
     - 47.479 fs
     - 45.770 fs
     - +3.73%
     - 33.424 ps
     - 33.430 ps
     - -0.02%
   * - 2, fall
     - 47.477 fs
     - 45.769 fs
     - +3.73%
     - 25.892 ps
     - 25.899 ps
     - -0.03%
   * - 7, rise
     - 89.502 fs
     - 84.062 fs
     - +6.47%
     - 87.205 ps
     - 87.224 ps
     - -0.02%
   * - 7, fall
     - 89.493 fs
     - 84.054 fs
     - +6.47%
     - 46.905 ps
     - 46.914 ps
     - -0.02%

Fanout 7 misses the 5% bound and is listed in ``signoff/pending``
(``flow:tests:spice_check_distributed_met1``). The gap is the wire-load
model's, not the calculator's: the balanced tree puts each branch's
capacitance at its sink, so its Elmore delay is R/f (C/f + Cpin) where the
distributed branch has R/f (C/2f + Cpin), 6.472% more at this point. With the
branch capacitance at the sink in the deck as well, ngspice and Jiload agree
within 0.03% on both edges. A planted factor of 2 on the wire delay misses by
far more than the bound, and swapping the edges is caught on the sink slew
(the two edges' wire delays differ by 0.01%). Halving the time step moves
both figures by less than 10\ :sup:`-6`.

7 Fault
=======

The fault ``drop_wire_resistance`` (``tests/faults/drop_wire_resistance.patch``)
gives every branch of the balanced tree zero resistance. ``signoff run``
plants it in a copy and runs ``jiload parity``, which must print a miss of the
wire delay on the longest met1 net. In a run of the patched copy 38174 of
78120 figures missed, among them the wire delay of the fanout-14 met1 net
(0 ps against OpenSTA's 0.049 ps) and its Rpi (0 against 0.917 ohm).

8 Benchmark
===========

``make bench`` runs ``jiload dcalcbench`` after the worker-pool bench. It
computes every driver pin of every signal net of both placed designs on the
kit's Liberty under ``jiload_met1`` (every timing group into the pin, both
edges, one input slew of 0.122474 ns for every arc) and times one OpenSTA
process that reads the same Liberty and netlists and computes every arc,
read time included. Jiload reads a view of the Liberty cached under the
file's SHA-256 (``reader.library_view``). Table 5 gives the run at tree
46ea229, the best of three on each side.

.. list-table:: Table 5. Delay calculation time on the placed designs
   :header-rows: 1

   * - Figure
     - Jiload
     - OpenSTA
   * - nets, arcs
     - 1012, 5217
     - 1012, 5281
   * - Liberty read (s)
     - 0.105 (cached view; 14.7 s cold)
     - in the total
   * - netlist read and link (s)
     - 0.195
     - in the total
   * - compute (s)
     - 0.439
     - in the total
   * - total (s)
     - 0.738
     - 0.565

The ratio is 1.31 against the aim of 1, so the aim stands in
``signoff/pending`` (``flow:bench:dcalc_ratio``). OpenSTA computes every arc
for min and max and 64 arcs on nets with no load, which Jiload lists instead.
Most of OpenSTA's time is its own Liberty read. Jiload's compute comes to
about 84 us a stage, where a probe that timed OpenSTA's ``find_delays`` alone
gave 0.04 to 0.07 s for its 10562 computations, about 5 us each.
