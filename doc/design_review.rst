..
   ===========================================================================
   design_review.rst  Design review findings and their tests
   ===========================================================================

=============
Design review
=============

1 Review of the plan
====================

The plan (Jiload architecture) went through a design review before any design
work, in three independent passes. Each pass had no part in the plan, was given only the
requirements and the plan, and hunted one kind of failure across the whole
design (ordinary operation, then limits, errors and mode changes, then the
budgets) with short probes of OpenSTA 3.1.0, ngspice 45 and the kit's files.
The plan was fixed for every finding, and DR-2 and DR-11 were confirmed again
by a separate probe.

2 Findings of the first review
==============================

Table 1 lists the twelve findings with the figures of the review probes
(Design review of the architecture, DR-1 to DR-12). Severity is high where a
finding would ship a wrong figure or model, medium where it would stall a
step, and low where it would only cost time. A test marked as not yet written
belongs to the part named in parentheses, which a later issue builds.

.. list-table:: Table 1. Findings of the first review
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1 Wire figures are not in ``report_dcalc``
     - a21oi_1 drives an a21oi_1 A1 pin and ``report_dcalc`` prints nothing
       for the wire edge. At ``-digits 6`` in ns a 45 fs met1 branch delay
       rounds to 1 fs, which takes up to 2.5% of the 3% band.
     - high
     - Wire delay and sink slew are read from the timing graph after
       ``set_cmd_units -time fs``. A figure that cannot be read is an error.
     - ``jiload parity`` reads every wire delay and sink slew in fs.
       ``tests/test_parity.py``: the fanout-14 met1 net of a21oi_1, whose
       OpenSTA wire delay is 0.047 ps, agrees within 3%.
       ``tests/test_sta_dcalc.py``: a missing figure or an unread line
       fails.
   * - DR-2 An OpenSTA session keeps the first wire_load group
     - After ``set_wire_load_model -name Small``, naming a second group left
       ``report_net`` at 0.6885 fF of wire instead of 3.1 fF.
     - high
     - One OpenSTA process per wire_load group.
     - The wire-load round trip (``jiload roundtrip``) and the parity run
       (``jiload parity``) run one ``sta`` process per group.
       ``tests/test_roundtrip.py`` and ``tests/test_sta_dcalc.py`` check
       that two groups in two processes give different wire figures.
   * - DR-3 OpenSTA's wire delay and driver slew are not plain Elmore and
       table slew
     - buf_8 drives one buf_8 over 23.27 um at 0.0745 kohm/um. OpenSTA gives
       a wire delay of 12.206 ps against 13.294 ps by Elmore (8.2%) and a
       driver-waveform slew of 29.489 ps against a table slew of 27.968 ps at
       Ceff (5.4%).
     - medium
     - Wire delay and sink slew are the single-pole response to the fitted
       driver waveform, and the driver-waveform slew is carried, as in
       dmp_ceff_elmore.
     - ``jiload parity`` on every li1 net of the plan (reports/dcalc.md).
       The worst wire delay differed from OpenSTA's by 0.008% and the worst
       driver slew by 0.029%.
   * - DR-4 The driver pin's capacitance was missing from the pi model
     - ebufn_2 Z carries 2.754 fF. OpenSTA gives C2 = 2.754 fF and
       Ceff = 4.81 fF where the plan gave 2.22 fF, and the delays came out
       22% and 12.5% low.
     - medium
     - The driver pin capacitance sits at the near node, and the method is
       chosen by value at OpenSTA's 10\ :sup:`-3` thresholds.
     - ``tests/test_parity.py``: ebufn_2 A to Z on each side of each of the
       three thresholds, for both output edges (12 points, 5% either side),
       lands on the expected method and agrees with OpenSTA within 3% on
       every figure. The parity run holds the kit's ebufn_2 with C2 of
       2.754 fF.
   * - DR-5 The bench and the path decks used side states that the tables
       do not hold
     - fa_1 A to SUM rising is 123.7 ps at B = CIN = 0 (the planned bench
       state) and 144.8 ps at B = CIN = 1 (the slowest), 17% apart. a21oi_1
       B1 rising differs by 46% between states.
     - high
     - The characteriser records the winning state of each edge in
       ``build/lib/states.json``. The bench and the rewritten path decks set
       side inputs to it, and an arc whose edges win in different states
       runs one chain per edge.
     - ``tests/test_characterize.py`` (the slowest state is picked from
       unequal values in both orders). ``tests/test_reference.py``: fa_1 A
       to SUM runs one chain an edge, rising at B = CIN = 1 and falling at
       B = CIN = 0, from the recorded ``states.json``; a state missing for
       one edge or garbled fails. The hand check of a rewritten path deck is
       not yet written (timed paths).
   * - DR-6 Grid refinement tested only single-axis midpoints
     - A nand2_1 cell_rise grid cell (slew 0.651 to 1.5 ns, load 9.1 to
       24.0 fF) had its four edge midpoints within 2.5% and its centre 4.7%
       off (511.5 ps against 487.6 ps). 55 grid cells over the eight cells
       behaved alike.
     - medium
     - Every grid cell is tested at its centre against half the bound, and
       the point goes on the axis with the larger single-axis midpoint error.
     - ``tests/test_refine.py`` (a table whose centre error exceeds its edge
       errors, just past and just inside half the bound).
   * - DR-7 The unseen sample did not fit the CI sample or the data
     - One unseen net per class at fanouts 5, 7 and 12 needs 54 nets where CI
       ran 36, and fanouts up to 4 had none. A table ending at 6 made 12 both
       a claim-setting and an unseen fanout. numpy raises on percentiles of an
       empty set.
     - high
     - Fanouts are chosen by a fixed rule after the table is built, every
       band has unseen nets, CI runs every unseen net (about 72), and
       percentiles need at least five placed nets.
     - ``tests/test_wireload.py`` (a fanout with four nets is listed and not
       averaged, one with five is averaged). The test of the rule on tables
       ending at 5, 6 and 8 is not yet written (early-estimate study).
   * - DR-8 The flip-flop chain lost half its clock edges on each run
     - dfxtp_1 at fanout 2 on met2 with D toggling. Four clock rises give two
       Q rises, the next run has two clock rises and one Q rise, and from the
       third run tpHL is never measured, so the twelve-run limit ends with no
       mean.
     - medium
     - The clock is a fixed train of two periods whose edges take the shape
       of the shifted Q edge, and D is retimed to it.
     - ``tests/test_reference.py``: a dfxtp_1 chain at fanout 1 on
       ``jiload_met1`` settles in ngspice with both edges.
       ``tests/test_reference_chain.py``: the clock train captures a zero, a
       one and a zero a period apart. ``make reference``: dfxtp_1 at fanout 4
       on ``jiload_met1`` (reference bench, section 7).
   * - DR-9 The swapped-index fault could not fail
     - Planted in the wires writer, the swap reaches ``wireload.json``, the
       Liberty and the bench alike. OpenSTA clamps the fanout-12 length to
       zero and the round trip compares zero with zero.
     - high
     - The fault is planted in the Liberty's wire_load writer, and the round
       trip, bench and study take every length from ``wireload.json``.
     - The ``[[fault]]`` entry ``swap_fanout_index`` in
       ``signoff/jiload.toml``, whose patch swaps index and value in the
       Liberty writer's fanout_length lines and must make ``jiload
       roundtrip`` miss on the highest-fanout net. ``tests/test_roundtrip.py``
       plants the same swap and checks the miss.
   * - DR-10 Setup and hold bisection assumed its bracket
     - The kit's dfxtp_1 hold of D falling changes sign across its grid
       (7 of 9 points negative). A positive-only bracket holds no root, and
       twenty steps return the bracket end as the result.
     - high
     - The criterion is evaluated at both ends first, and a bracket that does
       not straddle it is an error naming the point.
     - Not yet written (characteriser constraints). Tests for a negative
       hold, a root outside the bracket (must fail) and a root just inside
       it.
   * - DR-11 The sizing study could not start and its minimum lay past the
       sweep
     - With Wn = 0.6 um a ratio of 0.5 asks for a 0.30 um pfet, below the
       0.42 um bin, and ngspice stops. With only 10 fF on the output the mean
       delay fell over the whole sweep (46.7 ps at 4, 45.6 ps at 6), so the
       minimiser stopped at its bound and the check passed.
     - high
     - Wn = 2 um and a chain of three identical inverters with 10 fF on the
       measured output. A best point at a sweep end, or a minimiser at a
       bound, is an unmet figure.
     - Not yet written (sizing study). The sizing run, and a test that a
       minimum at the bound fails.
   * - DR-12 The characterisation budget was low by 70%
     - The tables, refinement, centre checks and 42 constraint bisections
       come to about 11,000 transients, not 6,500 (about 15 min on two
       cores). A warm read of the cached kit Liberty takes 2.2 s, not under
       one.
     - low
     - The budget table totals about 35 min on two cores, inside the 60 min
       CI limit. No design change.
     - Wall time of the CI run, given in the closing note of each issue.

3 Second review
===============

A second review of the plan raised four cases by reading it, and nothing was
simulated in that review. The project ran a short probe for each case that one
could show, and read the plan for the cases whose parts are not built.
Table 2 gives the outcome of each case (fixed, already handled, not built yet,
still open or wrong) and the rule that goes into the description of the part
that carries it.

.. list-table:: Table 2. Cases of the second review
   :header-rows: 1
   :widths: 16 12 32 10 30

   * - Case
     - Where in the plan
     - What the project ran or read
     - Outcome
     - Rule
   * - 1 One side state per output edge cannot serve both senses of a
       non-unate arc
     - Jiload architecture, sections 8 and 10
     - The side-state probe (Table 3). SUM rising took 207.2 ps for A rising
       and 633.2 ps for A falling, a factor of 3.06. mux2_1 X rising took
       170.2 ps for S rising and 253.9 ps for S falling (1.49). A
       ``report_dcalc`` run of OpenSTA 3.1.0 on a probe library with one
       non_unate arc gave A rising and A falling the same cell_rise value.
     - fixed
     - Each non-unate arc is characterised and written as a positive_unate
       and a negative_unate timing group, each holding the slowest side state
       of its own sense. ``states.json`` is keyed by input edge and output
       edge, and the bench and the path decks look states up by that pair.
       The characteriser does this, and tests/test_characterize.py checks
       the split on mux2_1 S to X without simulation. mux2_1 and fa_1 are
       characterised by a later issue, which runs the rule on them first.
   * - 2 The input slew of the estimate that is compared with the chain is
       undefined
     - Jiload architecture, section 9 with section 1 (steps 6 and 7)
     - Read sections 1, 6 and 9. The chain's first ramp takes Jiload's sink
       slew for the same stage, which depends on the stage's own input slew,
       and neither the dcalc step nor the study names the slew that the
       estimate and the OpenSTA run take. The case holds as written.
     - not built yet
     - The estimate's input slew is the fixed point of Jiload's own sink slew
       for the stage, found edge by edge (both edges together for an
       inverting arc). The chain's first ramp, the reported estimate and the
       OpenSTA run all take that slew.
   * - 3 No check compares the written wire_load resistance with its source
     - Jiload architecture, section 12 with section 5
     - Read sections 5, 6 and 12. The round trip compares only wire
       capacitance, and the parity check reads the same file in both tools.
       OpenSTA 3.1.0 on a probe group written twice with resistances 1,000
       times apart gave 0.0100 pF of wire in ``report_net`` both times and an
       Rpi of 10 and 10,000 kohm in ``report_dcalc``. The case holds as
       written.
     - fixed
     - The round trip also compares resistance (``jiload roundtrip``, with
       the delay calculator). For every group and every
       fanout of the sample, the Rpi of OpenSTA (one process per group) and
       of Jiload is compared with the Rpi computed from the per-unit R and C
       and the length in ``wireload.json``.
   * - 4 A fanout band can be claimed with no unseen net in it
     - Jiload architecture, section 9
     - A probe of the rule as written. On the table 1, 2, 3, 4, 6, 8 the
       unseen fanouts are 3 (lower half) and 15 (past the end), and the upper
       half has none. The rule also leaves open which half holds the middle
       entry of an odd table, and on 1 to 5 the lower half is empty when it
       goes up.
     - not built yet
     - Every band of a claimed class holds at least one unseen fanout, and
       the middle entry of an odd table belongs to the lower half. Where a
       band has no odd entry of the table, an odd fanout inside it that the
       table lacks is reserved with its interpolated length, and CI fails
       when a claimed class has a band with no unseen net.

3.1 Side-state probe
--------------------

The side-state probe extracted fa_1 and mux2_1 with Magic 8.3 (``ext2spice
lvs``, ``cthresh 0``) and ran each state once in ngspice 45 with the tt fet
models at 1.80 V and 25 C. The input was a straight ramp of 100 ps from 20 to
80%, the output carried 5 fF, and delays were taken at 50%. Table 3 gives the
delay and the 20 to 80% output slew of every state of fa_1 A to SUM and of
mux2_1 S to X.

.. list-table:: Table 3. Side-state probe at 100 ps and 5 fF
   :header-rows: 1
   :widths: 10 16 10 10 12 12 12

   * - Cell
     - Side inputs
     - Input edge
     - Output edge
     - Sense
     - Delay (ps)
     - Slew (ps)
   * - fa_1
     - B = 1, CIN = 1
     - A rise
     - SUM rise
     - positive
     - 207.2
     - 80.9
   * - fa_1
     - B = 0, CIN = 0
     - A rise
     - SUM rise
     - positive
     - 174.6
     - 75.3
   * - fa_1
     - B = 1, CIN = 0
     - A fall
     - SUM rise
     - negative
     - 625.9
     - 77.5
   * - fa_1
     - B = 0, CIN = 1
     - A fall
     - SUM rise
     - negative
     - 633.2
     - 80.8
   * - fa_1
     - B = 1, CIN = 0
     - A rise
     - SUM fall
     - negative
     - 401.9
     - 76.3
   * - fa_1
     - B = 0, CIN = 1
     - A rise
     - SUM fall
     - negative
     - 434.2
     - 71.3
   * - fa_1
     - B = 1, CIN = 1
     - A fall
     - SUM fall
     - positive
     - 389.9
     - 73.5
   * - fa_1
     - B = 0, CIN = 0
     - A fall
     - SUM fall
     - positive
     - 532.6
     - 96.4
   * - mux2_1
     - A0 = 0, A1 = 1
     - S rise
     - X rise
     - positive
     - 170.2
     - 73.6
   * - mux2_1
     - A0 = 1, A1 = 0
     - S fall
     - X rise
     - negative
     - 253.9
     - 73.7
   * - mux2_1
     - A0 = 1, A1 = 0
     - S rise
     - X fall
     - negative
     - 350.4
     - 70.9
   * - mux2_1
     - A0 = 0, A1 = 1
     - S fall
     - X fall
     - positive
     - 356.7
     - 70.8

B = CIN = 0 gives a rising SUM for A rising, as B = CIN = 1 does, because SUM
follows A whenever B equals CIN. The slowest SUM rise over every state comes
from A falling (633.2 ps at B = 0 and CIN = 1), so a table that keeps the
slowest state per output edge would hold the negative sense and overstate an
A-rising path by the same factor of 3.06. For SUM falling the positive sense
is slowest (532.6 ps against 434.2 ps). OpenSTA builds both input edges of a
non_unate group from the one cell_rise and cell_fall pair, so no choice of
state per output edge can serve both senses. The kit's own Liberty writes
fa_1 A to SUM and mux2_1 S to X as separate positive_unate and negative_unate
groups.


4 Reviews of later changes
==========================

The wire step (Wire R and C) was reviewed after it was first built, because
Magic could not give the extracted RC network that the plan names for the
playback. The wire-load step (Wire-load model) and the delay calculator
(Wire-load delay calculator) were reviewed after they were first built as
well. For each, one reviewer with no part in the step was
given the requirements of the step and the change, ran its own probes of the
tools, and reported the findings that Table 4 sums up, one row per reviewed
change.

.. list-table:: Table 4. Reviews of later changes
   :header-rows: 1
   :widths: 16 34 30 20

   * - Change
     - Findings and failing cases
     - Fix
     - Test or run
   * - Wire R and C (``jiload wires``). The playback reference is built by
       the project from Magic's ``.res.ext`` resistors and the net's lumped
       ``.ext`` capacitance, because ``ext2spice extresist on`` writes no
       resistor for a lone wire and Magic writes every resistance node with
       zero capacitance.
     - High: the reference had the ladder's 10 um pitch and the ladder's own
       capacitance spread, so the playback could not fail. With all
       capacitance moved to the far node in both, li1 700 um went from
       1271.7 ps to 2285.0 ps in each and still passed. Low: the reference
       pitch decided the reference (li1 700 um slew +6.0% at a 350 um pitch,
       +20.4% with end labels only, against a 0.5 um ladder). Low: Magic's
       lone-wire model is exact in closed form (C within 2.3e-6, R within
       2.4e-7 over all 30 wires), so the fit, unseen and hand checks test the
       reading and units only. Low: with 1 kohm of source resistance, met1 r
       15% high moved the delay by 3.9% and passed. Low: nothing yet carries
       the per-unit units into the Liberty. No fault was found in the shipped
       r and c, in the effect of the taps on R and C, or in a 10 um ladder
       against a 0.5 um one (0.005%).
     - Taps every 1 um, and the capacitance placed on the label nodes by
       Magic's locations in separate code, so the reference is ten times
       finer than the 10 um ladder. The report and the datasheet say that
       the capacitance placement is the project's, and that the closed-form
       checks test reading and units. The source stays at the 1 kohm of the
       specification. The units go into the Liberty with the wire-load
       groups, whose wire capacitance and Rpi ``jiload roundtrip`` reads
       back through OpenSTA.
     - ``tests/test_wires.py``: a li1 ladder with its capacitance at the far
       end fails the playback on delay and slew, the location placement is
       checked against a hand calculation on the recorded met1 20 um wire, and the met1 ladder
       is checked against a modal solution.
   * - Wire-load model (``jiload placement``, ``wireload``, ``roundtrip``).
       Two designs placed by OpenROAD, the fanout-length table, the
       wire_load groups in the Liberty and their round trip through
       OpenSTA, with the fault ``swap_fanout_index``.
     - Medium: the round trip passed a li1 group resistance written 1000
       times too large (all 24 nets passed), although OpenSTA's
       ``report_dcalc`` gives Rpi = r L / f\ :sup:`2` exactly for these
       nets (li1 fanout 1: 0.508194 kohm from both). Low: no net between
       table entries or below the first was built, so OpenSTA's lookup was
       never compared there (a probe table of 2, 5 and 9 agreed with the
       project's lookup at fanouts 1 to 12). Low: the slope overstates the
       few placed nets past the table (fanout 60: 372.6 um placed, 972.1 um
       from the table). Low: the report named no tool versions, a nets file
       could list one net twice, and net names keep OpenDB's escaped
       brackets. Sound: all 1042 Steiner lengths within 0.0003 um of
       ``estimate_parasitics -placement``, every fanout equal to OpenSTA's
       load count, the left-out nets, the units, a capacitance swap between
       groups caught at -3.35%, the fault caught at -98.98% on fanout 14,
       and a byte-identical ``3_place.odb`` at 2 and 8 cores.
     - The round trip reads Rpi from ``report_dcalc -digits 6`` in the
       library's resistance unit and compares it with r L / f\ :sup:`2`
       within 0.5%, and fails where the printed digits are too coarse to
       judge that. Jiload's own Rpi joins it with the delay calculator
       (``flow:wireload:roundtrip_resistance``). The test netlist adds a net
       inside each gap of the table and at fanout 1 where the table starts
       above it. The report lists the placed lengths of every fanout with
       too few nets beside the table's length, and names OpenROAD and Yosys.
       A net given twice is an error. Net names stay as OpenDB writes them.
     - ``tests/test_roundtrip.py``: a li1 resistance 1000 times too large
       misses on Rpi only, Rpi by r L / f\ :sup:`2` against a moments
       calculation, digits just too coarse fail, a table of 2, 5 and 9 gets
       nets at 1, 3 and 7. ``tests/test_wireload.py``: a net given twice
       fails.
   * - Wire-load delay calculator (``jiload dcalc``, ``jiload parity``).
       Jiload's own calculator after OpenSTA's dmp_ceff_elmore, the 3%
       parity run with ``report_dcalc`` on the kit's and the project's
       Liberty, Jiload's Rpi in the round trip, and the fault
       ``drop_wire_resistance``. The kit's cells are read beside a cut of
       the project's Liberty holding only its groups, and each driver keeps
       one timing edge into its output pin.
     - Medium: OpenSTA 3.1.0 builds every wire-load net as a balanced tree
       until operating conditions are set, so the parity run could not see
       tree_type (project Liberty with worst_case_tree, li1 fanout 14: Rpi
       15153.5 ohm in Jiload against 77.3 ohm, 798 of 1280 figures missed).
       Medium: a pin's rise_capacitance_range was ignored (inv_1 A with a
       range of 2 to 6 fF: C1 3.015 fF against 6.592 fF, 40 of 48 figures
       missed). Medium: ``reports/dcalc.md`` was not written yet and a
       round-trip figure cited a report without it. Low: the report parser
       could not read a one-dimensional table block. Low: preset, clear and
       latch arcs fell outside the plan without a word (dfrtp_1 RESET_B to Q
       188.7 ps in Jiload, 0 in OpenSTA). Low: six printed digits round a
       1.6 ohm Rpi by 0.03% and take the whole band below about 17 mohm.
       Low: the method table and the printed C2 of moment rounding misled.
       Sound: the shipped run (78120 figures within 0.031%), other
       thresholds and derates, a driver pin capacitance in the full method,
       ebufn_2 to fanout 80, non-unate and falling-edge arcs, long, short and
       zero-length wires, slews outside the index, groups and sinks in other
       libraries and units, the input-slew check and both faults.
     - The script sets the cells' library's default operating conditions.
       The upper end of a capacitance range is taken, as OpenSTA's max
       analysis does. ``reports/dcalc.md`` is published and the round-trip
       figure names its run. The parser reads one-dimensional blocks. The
       plan stops on a delay timing type it does not cover. ``report_dcalc``
       is read with ten digits. The method table and ``jiload dcalc``'s C2
       were reworded.
     - ``tests/test_parity.py``: worst_case_tree and best_case_tree agree
       with OpenSTA, a capacitance range of 2 to 6 fF gives C1 at 6 fF and
       agrees, and dfrtp_1's clear arc is refused.
       ``tests/test_sta_dcalc.py``: a one-axis table block is read and a
       garbled one fails.

   * - Characterisation of mux2_1 and fa_1 (``jiload lib``). One job per arc
       on a pool with no barrier between rounds, sessions that keep every
       loaded cell, one transient for every output of a side state with all
       outputs at the point's load, a time step set against a run at a tenth
       of it, and arcs past the whole bound left out and listed.
     - Medium: the other output's load moves the figures. fa_1 CIN to SUM
       (A = 0, B = 1, CIN falling, 10 ps, 22.966 fF) gives 661.14 ps with
       COUT at the same load and 679.07 ps with COUT at 1 fF (2.6%, 0.53 of
       the bound), and the bench must follow whichever convention the tables
       hold. Medium: a transition table taken from the largest slew of any
       state left the bench's state behind (mux2_1 A1 to X falling, 164.20 ps
       in the table against 151.91 ps in the recorded state, +8.1%). Medium:
       the step check ran on the first arc and state only, and a step rule
       three times coarser passed it on a21oi_1 (0.69) while A2 to Y in its
       own state missed (1.19). Medium: a worker that died left the run
       waiting forever. Medium: fa_1's COUT and SUM kit load indices differ
       by 0.1 to 0.6%, so only 84 of 1764 grid points were shared. Low:
       ``JILOAD_JOBS=1_0`` was read as 10, and the documentation held two
       unfilled values. Sound: results equal at 1, 2 and 8 workers in random
       orders, each point simulated once, a failed deck or point leaves no
       job waiting, ``stop when`` with two conditions stops once both hold,
       results equal after 20 decks pushed a cell out of a session, and the
       leave-out rule and its stale-row check.
     - Every output carries the point's load, written in the method with the
       2.6% figure so that the bench follows it. The transition table takes
       the recorded state's slew at every point. The step check also runs
       every arc and side state at its smallest slew and load. A wait looks
       for dead workers and fails the run, and the pool is stopped on an
       error. The arcs of one input start from its first output's grid.
       ``JILOAD_JOBS`` takes ASCII digits only. The values were filled in.
     - ``tests/test_shared_transient.py``: the COUT load convention at the
       review's point. ``tests/test_characterize.py``: the recorded state's
       slew in both orders, the step check's points, the shared grid.
       ``tests/test_pool.py``: a killed worker fails the run.
       ``tests/test_scheduler.py``: ``1_0`` and `` 4`` are refused.

   * - Characterisation of ebufn_2 and dfxtp_1 (``jiload lib``). Enable and
       disable arcs of a three-state output with a hold switch in the deck,
       the output's own capacitance with its driver off, clock to output
       after a preset pulse, setup, hold and pulse width by bisection on a
       10% push-out, and the kit's legacy corner file in the model include.
     - High: the measured clock edge started while the output was still
       settling from the preset (1.62 V at 162 fF), so cell_fall at 10 ps
       and 162 fF came out 749.9 ps against 820.7 ps with the edge 5 ns
       later (-8.6%). High: the enable arc held Z at its rail from the
       operating point, which leaves the stack nodes discharged, where
       ``signoff``'s bench lets Z float first. A=1 at 10 ps and 3.25 fF gave
       72.60 ps against 69.11 ps (+5.05%), and the slew at 1.5 ns 214.5 ps
       against 231.6 ps (-7.4%). Medium: OpenSTA adds Z's own capacitance
       to the load of tables indexed by the load outside the cell (A to Z
       rise 214.0 ps against 170.9 ps at 122 ps and 5.91 fF). Medium: pulse
       widths at slow clocks are triangles that do not reach the rail (453
       and 919 ps at 1.5 ns against the kit's 2500 ps). Low to medium: a
       failed constraint entry left the whole cell out. Low: states.json
       held no timing type. Low: TE_B's capacitance was taken with Z
       floating (4.2527 against 4.3337 fF). Low: no time-step check on
       constraint runs. Low: three wording faults in the method. Sound: the
       offsets, table senses and index order, both bracket ends against the
       kit's extremes, a single pass-to-fail step in scans across whole
       brackets, stop times (5 ns more changed nothing), the data move after
       the preset, the hold switch set by every point (results equal
       whatever ran before), the disable delay's independence of load, and
       the model include.
     - The output of a flip-flop is held at the stored level until 20 ps
       before the measured edge (820.7 ps now). The enable output floats in
       the operating point, is held from 100 ps to 1.07 ns and the ramp
       starts at 1.1 ns; ``signoff``'s enable figures now agree within 1%.
       The double count stands in ``signoff/pending`` with a ``tool:``
       reason and is written in the method. The capture bound of the pulse
       width is kept and its triangles written in the method, because a
       full-ramp floor would leave the cell working 30% short of the written
       value. A failed entry leaves its group out, listed as
       ``flow:constraint:CELL/CORNER/TIMING_TYPE``. states.json gives the
       timing type. Enabling edges in the capacitance points start Z at the
       rail it leaves. The fastest entry of each constraint table is run
       again at a tenth of the step. The wording was corrected.
     - ``tests/test_constraint.py``: synthetic bisections and jobs, the
       stimulus crossings, the step check of a constraint, a group left out
       whole, setup against a separate deck (73.28 against 73.36 ps) and the
       disable delay against a separate deck.
       ``tests/test_characterize.py``: the constraint pending key and its
       stale row. ``signoff run`` on the two cells after the fixes.
   * - Reference bench (``jiload reference``). Chain emulation of one net
       with a second stage on its first sink, fixed-point estimates on both
       Liberty files, OpenSTA per net, the flip-flop's clock train, and the
       seven-stage and time-step checks.
     - High: ``--length`` reached only the simulated wire, so the runs were
       sized from the table's length (buf_8 on li1 at fanout 4 and 2000 um
       did not settle in a window lengthened three times), and the report
       did not say that the estimates stay at the table's length.
       Medium-high: the positive_unate group alone is not the slower half of
       a non-unate arc (fa_1 at fanout 4 on met1: tpLH 460.76 ps against
       837.7 ps in the negative group; mux2_1 slower in the negative group
       on both edges). Medium: each run cost more than the one before, as
       the input's PWL corners came back among the next run's samples
       (a21oi_1 at fanout 4 on met1: 0.45, 1.32, 2.62 and 7.98 s). Medium:
       a21oi_1's tpLH depended on the rest after the other edge (323.45 ps
       at 5 sink slews, 325.15 ps at 20 and 325.81 ps at 40), and the
       seven-stage chain, spaced from the same span, moved with it.
       Low-medium: a fixed point that failed stopped the whole fixed set.
       Low: the time step follows the estimate's slews (ebufn_2's falling
       sink slew 78.89 ps estimated against 59.96 ps simulated). Sound: the
       second stage on the first sink (a third moved tpHL and tpLH by 0.014
       and 0.012 ps), the seven-stage check on mux2_1 and ebufn_2 at fanout
       7 on li1, fa_1 at fanout 13 on li1 (three runs a chain), the
       flip-flop's captures at fanout 13 on li1, the DR-18 checks and the
       handling of a chain that fails.
     - The estimates stay at the table's length, as a wire-load estimate is
       made and the study needs, and the report says so for every net of
       another length; its runs are sized from Jiload's stage at the
       simulated length. Both groups of a non-unate arc run as nets of their
       own. Each shifted edge is resampled at 2% of its own ramp. Each edge
       is a transient of its own from the operating point, in the emulation
       and in the seven-stage chain. A failed fixed point or OpenSTA run
       stays with its net. The step rule is kept, because every ``make
       reference`` checks each settled run at a tenth of its step.
     - ``tests/test_reference.py``: a longer wire sizes the runs and not the
       estimates, both groups of fa_1 and mux2_1, a fixed point that fails
       stays with its net. ``tests/test_reference_chain.py``: one transient
       an edge, the resampled grid and its bounded corner count.
       ``make reference`` (reference bench, section 7).

5 Findings of the review of the revised plan
============================================

Table 5 lists the five findings of the review of the revised plan (Design
review of the architecture, DR-13 to DR-17) with the test or run that each
needs. The delay calculator carries DR-14 to DR-16.

.. list-table:: Table 5. Findings of the review of the revised plan
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-13 The flip-flop's input slew had no fixed point
     - dfxtp_1 has only a rising CLK arc, so Q's falling slew would drive a
       falling clock edge that has no arc. At 9 fF cell_fall is 319.9 ps at
       Q's rising slew and 335.8 ps at its falling one, 5% apart.
     - medium
     - The rising Q sink slew feeds the rising CLK input for both edges of
       the estimate, the chain's clock train and the OpenSTA run.
     - ``tests/test_reference.py``: dfxtp_1's fixed point has one slew, the
       rising Q sink slew, at which both edges are estimated, while the
       falling Q slew lies below 0.7 times it.
   * - DR-14 OpenSTA slowed the driver's input edge with a wire load
     - Under the kit's Small group ``set_input_transition 0.01`` left
       0.01663 ns at a21oi_1 A1, and the gate delay came out 4.8% slow.
       Under ``jiload_li1`` the project's probe found 12.247 ps for a given
       10 ps and a gate delay of 118.118 ps against 117.357 ps.
     - high
     - The driver's input net carries ``set_load 0``, and the run fails
       unless OpenSTA holds the given slew at the driver's input pin.
     - Every ``jiload parity`` run checks the slew of every driver.
       ``tests/test_sta_dcalc.py``: a held slew of 12.247 ps against 10 ps
       given fails, and equal slews pass.
   * - DR-15 ``report_dcalc`` mixes units and rounds Rpi
     - After ``set_cmd_units -time fs`` Delay and Slew stay in ns while the
       driver waveform slew is printed in fs. Without ``-digits 6`` Rpi is
       0.01 for 0.013395 kohm.
     - high
     - ``report_dcalc`` is read with ``-digits 10`` (six would round a
       1.6 ohm Rpi by 0.03%), each line in its own unit.
     - ``tests/test_sta_dcalc.py`` parses two recorded logs made after
       ``set_cmd_units -time fs``, one in ns and pF and one in ps, fF and
       ohm, to SI units, and fails on an Rpi of fewer than six decimals.
   * - DR-16 C2 cannot be judged as a relative difference
     - OpenSTA prints C2 = 0.000000 for identical balanced-tree sinks with
       no driver pin capacitance, where the moments give about -4e-31 F.
     - medium
     - C2 and C1 are judged by their difference as a share of C1 + C2.
     - ``tests/test_parity.py``: C2 is exactly zero in OpenSTA and below
       10\ :sup:`-25` F in Jiload on a met1 net, with no difference, and
       ebufn_2's 2.754 fF is compared on both sides of each threshold.
   * - DR-17 The CI budget did not hold the two dearest cells
     - fa_1 and mux2_1 took 7610 transients and 1482 s of worker time at
       eight workers, so CI came to 54 to 62 minutes on two cores.
     - high
     - The budget is built from measured costs, with one transient for all
       outputs of a side state, a time step set against a fine-step run,
       chain runs that stop when the last sink settles, and the CI time
       given in each closing note.
     - The CI wall time on two cores in each closing note. The time-step
       check of every ``jiload lib`` run (section 2 of the characterisation
       method), and ``tests/test_step_check.py``.

6 Findings of the review of the bench, study, paths and sizing plan
===================================================================

Table 6 lists the four findings of the review of sections 9 to 11 of the plan
(Design review of the architecture, DR-18 to DR-21) with the test or run of
each. The reference bench carries DR-18 for the delay calculation and DR-21.
A test marked as not yet written belongs to the part named in parentheses,
which a later issue builds.

.. list-table:: Table 6. Findings of the review of the bench, study, paths and sizing plan
   :header-rows: 1
   :widths: 14 30 8 26 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-18 An ideal clock hid the clock edge from OpenSTA
     - OpenSTA's ideal clock gave r1/CLK a slew of 0 on a dfxtp_1, inv_1,
       dfxtp_1 path (326.3 ps against 347.5 ps with the deck's 50 ps edge).
       With a clock defined, dfxtp_1's cell_rise came out 282.5 ps against
       319.4 ps at a 96.4 ps slew.
     - high
     - The reference's OpenSTA run defines no clock, and every run of
       ``jiload.sta.dcalc`` fails unless ``report_dcalc`` looks each table up
       at the given slew of the arc's input edge.
     - ``tests/test_reference.py``: a dfxtp_1 net passes with no clock and
       fails with a clock on its port. ``tests/test_sta_dcalc.py``: a CLK
       index slew other than the given one fails on a recorded log, and a
       live dfxtp_1 run at 30 ps rise and 20 ps fall is looked up at 30 ps.
       The path run is not yet written (timed paths).
   * - DR-19 The sizing circuit was ambiguous and its junction areas unset
     - With 10 fF on the third inverter's output the best point moved from
       3.17 to 2.0, and without junction areas the verdict changed.
     - medium
     - The measured inverter carries the third inverter and 10 fF, and every
       device has its areas and perimeters.
     - Not yet written (sizing study).
   * - DR-20 The unseen-sample gate passed when every claim was dropped
     - A branch of the whole length L instead of L/f made the upper classes
       miss on their claim-setting nets, so they were never claimed and their
       unseen nets never judged.
     - high
     - The claimed classes are committed, and the branch-length fault must
       fail the study.
     - Not yet written (early-estimate study).
       ``tests/test_reference.py`` checks the branch resistance of a li1
       net from ``wireload.json``.
   * - DR-21 The reference row of the budget could not hold the unseen nets
     - fa_1 A to SUM on li1 took 4.8 to 20.7 s a run at fanouts 3 to 13 on
       one core, and the fanout-13 run did not settle in 2.5 ns.
     - high
     - Each run's window is sized from the estimate and lengthened by a
       fixed rule when a sink has not settled, and the cost of the bench is
       measured on two workers.
     - ``tests/test_reference_chain.py``: a short window is run again with
       every span doubled and never measured, and a sink that never settles
       fails naming the net and run. ``make bench`` (reference bench,
       section 8) gives the cost of every cell at fanouts 3, 7 and 13 on
       ``jiload_li1`` on two workers.
