..
   ===========================================================================
   characterisation.rst  How the Liberty models are characterised
   ===========================================================================

================
Characterisation
================

1 Netlists and models
=====================

Every cell is simulated from its own layout. Magic reads the kit's ``.mag``
view with the kit's ``sky130A.magicrc`` and writes the netlist with
``ext2spice lvs`` and ``cthresh 0``, which keeps every coupling capacitor.
The file goes to ``build/extracted/CELL.spice`` exactly as Magic wrote it,
after checks that its port list equals the cell's pins in the kit LEF and
that every device names a known sky130_fd_pr model. ``signoff`` simulates
the same files (``netlist`` in ``signoff/jiload.toml``).

The device models are the kit's ``libs.tech/combined`` files. For each corner
``jiload models`` writes ``build/models/CORNER.spice``, which holds the
corner's parameters and ``.include`` lines for the fet parameters, the nominal
resistor and capacitor parameters, the global models, the fet models and the
kit's legacy corner file (``corners/tt.spice`` at tt). The legacy file alone
holds the models of the four sky130_fd_pr__special_nfet_01v8 devices of
dfxtp_1. The include loads in under a second against about 10 s for the
whole ``sky130.lib.spice`` section, and ``tests/test_models.py`` finds the
same delay with both to the last printed digit on inv_1 and on a dfxtp_1
clock-to-output point. A cell with a device outside these models does not
load, and its run fails.

2 Simulation
============

Each worker process holds one libngspice session with one thread and its own
run folder ``build/run/wN``. The pool has ``JILOAD_JOBS`` workers, a whole
number of at least 1. A cell's testbench (``jiload/spice/decks/cell.sp``) is
parsed once per worker and kept loaded, and a session holds up to 16 such
circuits and switches between them with ``setcirc``, so a worker serves any
cell at no cost. Each point is set through ``alter`` commands on the input PWL
sources and the load capacitors. Vectors are read from memory.

The characterisation is a set of jobs: one per arc (its grid and refinement
passes), one per cell for the pin capacitance and one per cell for the
time-step check. A job asks for a list of points and is resumed once all of
them are back, and its next request is queued at once, so no arc waits for
another arc's pass. Requests deeper into a job go ahead of shallower ones,
which keeps the arcs that need most passes moving while the first grids fill
the workers. A point that two jobs ask for is simulated once, and results do
not depend on the order or the number of workers, so the Liberty is the same
at any ``JILOAD_JOBS``. On a terminal the progress is one line rewritten in
place; in a log it is a line for every tenth of the jobs.

Table 1 gives the settings of a delay point.

.. list-table:: Table 1. Transient settings of a delay point
   :header-rows: 1

   * - Setting
     - Value
   * - Input edge
     - straight ramp starting at 50 ps, 0 to 100% in slew / 0.6
   * - Largest time step
     - the least of 11% of the ramp and 0.03 ps per fF of load, held between
       1.15 ps and 20 ps
   * - End of the run
     - every measured output within 2% of its final rail (one ``stop when``
       with a condition for each output, which stops once all hold)
   * - Time limit
     - ramp + 2 ns + 40 ps per fF of load, past which the point fails
   * - Side inputs
     - held at the rails of the side state
   * - Outputs
     - every output carries the point's load, and every output that the side
       state sensitises is measured in the same run

Delays are taken from 50% of the input to 50% of the output, and slews
between 20% and 80% of the output, as the written library states. Crossing
times are interpolated between ngspice's time points by a cubic Hermite piece
(slopes from the neighbouring samples), which falls back to a straight line
where the piece turns back inside its interval. The output must rest
within 10% of its starting rail before the edge and cross its 50% level
exactly once after it. A point whose simulation or measurement fails is an
error naming the cell, pin, outputs, side state, edge, slew and load. It never
gets a value, and its cell is left out of the written library, which
``jiload lib`` accepts only when the cell stands in ``signoff/pending``.

The time step is checked on every run. Each cell's first arc and side state
is simulated at the four corners of its kit grid with both input edges, and
again at a tenth of the step. Delay and slew must agree within 0.1% or 0.1 ps,
whichever is larger, and a cell that misses is left out of the library. The
report gives the worst share of the limit for each cell.

Results are cached in ``build/cache/spice`` under the SHA-256 of the ngspice
version, the deck with every file it includes, and the point's commands. An
entry whose stored key does not match, or that does not parse, is deleted and
the point simulated again.

3 Arcs and side states
======================

Arcs come from each output's ``function`` and the input pin list of the kit's
Liberty. For every input, each state of the other inputs in which the output
follows the input is a side state of that arc. A delay table holds, point by
point, the delay of the slowest side state for each output edge. The state
that wins the delay at most grid points of an edge is that edge's recorded
state, and the transition table holds its slew throughout, because the
reference bench and the timed paths set one state an edge. Taking each point's
own winner for the slew would make the table jump wherever states tie on
delay: on fa_1 A to SUM with a falling input, the states B = 0, CIN = 1 and
B = 1, CIN = 0 give delays within 0.2 ps of each other and slews 12% apart, and
refinement chased that jump for eight passes without converging. A non-unate
arc is split into a positive_unate and a negative_unate timing group, each
with the slowest state of its own sense, because OpenSTA reads one table pair
for both input edges of a group.

For each edge, ``build/lib/states.json`` holds the recorded state with the
number of grid points whose delay it wins, and the other states with theirs.
The reference bench and the timed paths set side inputs from this file.

The arcs of one input start from the kit grid of its first output. fa_1's SUM
load index lies 0.1% to 0.6% below COUT's, and with one grid a transient in
which both outputs switch (A, B or CIN with the other two inputs unequal)
gives the figures of A to COUT and of A to SUM negative_unate at once. Both
outputs then carry the point's load, and every output does so in every point,
so the tables hold the cell with its outputs loaded alike. Where both switch
this matters: fa_1 CIN to SUM (A = 0, B = 1, CIN falling, 10 ps, 22.97 fF) is
about 2.6% slower with COUT at 1 fF than with COUT at the same load
(``tests/test_shared_transient.py``). The reference bench must load the
outputs of a cell the same way.

4 Grid refinement
=================

The slew and load indices start from the kit's own index values. Each grid
cell is simulated at its centre, off the grid in both axes. Where the bilinear
value of any of the four tables misses the simulated centre by more than half
of the arc bound (2.5% or 1 ps, whichever is larger), the cell's single-axis
midpoints are simulated too, and the midpoint of the axis with the larger
midpoint error is added to that index. Refinement stops when every centre is
within half the bound, or after the last pass. The limit is four passes, one
more than the three that a21oi_1 B1 to Y, buf_8 and inv_1 took in the run
of ``reports/characterisation_tt_025C_1v80.md``. The
centres of the final grid are simulated once more and reported. An arc with a
centre still past the whole bound (5% or 2 ps) after its last pass is left
out of the written library, and ``jiload lib`` fails unless it stands in
``signoff/pending`` as ``flow:arc:CELL/CORNER/PIN->OUTPUT``, with ``/SENSE``
added for a split group and ``/enable`` or ``/disable`` for a three-state
arc. A row for an arc that is written again fails the run too.

5 Pin capacitance
=================

Input capacitance is charge over swing. The input switches with a 100 ps
edge while the output carries the smallest load of the grid, and the charge
delivered by the input source is integrated over the whole run. Each edge is
run in every side state that sensitises an arc of the pin, and the largest
charge is kept, so ``rise_capacitance`` and ``fall_capacitance`` include the
Miller charge of a switching output. ``capacitance`` is their mean.
``tests/test_capacitance.py`` compares inv_1 input A with a small-signal sweep
of the input level (charge from the integral of C(V)), which agreed within
0.6%.

6 Three-state outputs
=====================

An output with a ``three_state`` function (ebufn_2's Z, disabled while TE_B
is high) has its combinational arcs characterised only in the states that
enable it, and two more arcs from each pin of the ``three_state`` function.
The deck can hold each three-state output at a level through a switch (1 ohm
on, 1 Tohm off), because a disabled output keeps whatever level the operating
point leaves on it. Every point of the cell sets the switch, open or closed,
so no point depends on the one run before it in the same session.

Table 2 gives the measurement of each three-state arc.

.. list-table:: Table 2. Three-state arcs
   :header-rows: 1

   * - Arc
     - Stimulus
     - Figures
   * - ``three_state_enable`` (TE_B falling)
     - the output floats in the operating point, is held at the rail it
       leaves from 100 ps to 1.07 ns, and TE_B's ramp starts at 1.1 ns; A is
       at the level then driven
     - delay and slew as for a combinational arc, at the point's load
   * - ``three_state_disable`` (TE_B rising)
     - the output held at half the supply throughout, A at the level driven
       before the edge
     - delay from TE_B's 50% crossing to the last time the current into the
       hold, in its sense before the edge, falls to 10% of its level before
       the edge

The enabled output's internal stack nodes keep the charge of an operating
point in which the output floated, as ``signoff``'s bench leaves them. Held at
the rail from the operating point on, the stack starts discharged and the
enable delay at 10 ps and 3.25 fF comes out 5% slower and the slew at 1.5 ns
7% faster than from a floating start (review of this change, Table 4 of the
design review). With the floating start the enable figures that ``signoff``
printed agree within 1%.

The held output takes no charge from its load, so the disable delay does not
depend on the load and the points of one slew share one transient. A disabled
output makes no edge, so the disable group's transitions are the scalar 0.
``signoff`` does not simulate disable arcs, and ``tests/test_constraint.py``
compares one point with a separate deck that measures the same current with
``.meas``. The kit's disable cell_rise rises with the input slew (157.1 ps at
1.5 ns) while this definition gives a release that falls slightly at the
slowest slews (121.8 ps at 1.5 ns), so the disable tables are the project's
own definition and are compared with the kit for information only.

An input edge that enables an output is also run with that output held at the
rail it leaves until 20 ps in the pin capacitance points, so that TE_B's
capacitance is taken with Z where the enable arc starts it.

The output's own capacitance is charge over swing with its driver off. A
second deck drives the output from a source with a 100 ps ramp, in every state
of the inputs that disables it (A at 0 and at 1 with TE_B high), and the
largest charge is kept. ``tests/test_capacitance.py`` compares it with a
small-signal sweep of the output level (within 7%). ``signoff`` requires a
three-state output to carry a capacitance and simulates its tables with the
index as the load outside the cell, so the tables are indexed that way. OpenSTA
adds the output's own capacitance to the load of the net before it reads
those tables, so it times ebufn_2 Z as if that capacitance were outside the
cell as well, which the extracted netlist already holds. The kit indexes its
ebufn_2 tables by the load plus the pin's 2.754 fF instead, so at a given index
value the kit's delays are those of a smaller load. This stands in
``signoff/pending`` as ``flow:liberty:ebufn_2_output_capacitance``, and the
reference bench and the timed paths must reckon with it.

7 Flip-flop
===========

A cell with an ``ff`` group (dfxtp_1) has one arc from its clock to each
output that follows the stored state, a ``rising_edge`` group whose two
states are the levels of D stored. Each point first stores the other level
with a clock pulse from 20 ps to 400 ps with 10 ps edges, moves D to the level
to store at 450 ps, and starts the measured clock edge at 1.5 ns. The data
moves a nanosecond ahead of the measured edge because the delay still
shortens by about 0.2 ps (of 272 ps) between data that moved 0.7 ns and 1 ns
ahead. The output is held at the stored level by a switch until 20 ps before
the measured edge. The flip-flop drives that level already, so the switch only
charges the load, which at 162 fF would otherwise still be 10% off its rail
when the edge starts (cell_fall at 10 ps came out 8.6% fast that way). The
output must rest at the other rail before the measured edge, or the point
fails. ``build/lib/states.json`` gives the timing type of every arc, and for
clock to output the state is the level of D stored.

Setup, hold and the clock's minimum pulse width are found by bisection on the
kit's constraint grid (clock slew by data slew for setup and hold, clock slew
for pulse width), at the least load of the clock-to-output grid. The
criterion is that Q takes the stored level, crossing its 50% level once and
never back, with a clock-to-output delay at most 10% above that of a
reference run on the same slews in which the data keeps 2 ns clear of the
edge. Table 3 gives the offsets and their brackets.

.. list-table:: Table 3. Constraint runs
   :header-rows: 1

   * - Table
     - Offset
     - Bracket
   * - ``setup_rising``
     - data threshold crossing to the clock's, the data moving to the level
       stored (rise_constraint: D rising)
     - -1 ns to 2 ns
   * - ``hold_rising``
     - clock threshold crossing to the data's, the data leaving the level
       stored (rise_constraint: D rising), after resting at it for at least
       1 ns
     - -1.5 ns to 1.5 ns
   * - ``min_pulse_width``
     - threshold crossings of the clock's two edges (rise_constraint: high
       pulse, fall_constraint: low pulse); a pulse shorter than its ramps
       is a triangle that does not reach the rail
     - 1 ps to 3 ns

Both ends of a bracket are run before any step, and a bracket whose low end
passes or whose high end fails is an error that names the entry, because the
kit's hold of D falling runs from -0.52 ns to +0.14 ns and a bracket that
holds no root would otherwise return its end. The bisection stops when the
bracket is 0.5 ps wide, or after 20 steps, and the written value is the
passing end, so the cell works at it. The fastest entry of each table is run
again at a tenth of the time step, where the reference delay must agree
within 0.1% or 0.1 ps and the found value must still pass. An entry that
fails leaves its whole group out of the library, and ``jiload lib`` then
fails unless the group stands in ``signoff/pending`` as
``flow:constraint:CELL/CORNER/TIMING_TYPE``. ``signoff`` checks each
constraint at one grid point (the cell must work at the written value and be
disturbed 30% short of it), and ``tests/test_constraint.py`` compares the
setup at one point with a separate deck that steps D past the clock.

At slow clock slews the minimum pulse width is shorter than the clock's ramp,
so the pulse that still captures is a triangle that does not reach the rail
(a high pulse of 453 ps at 1.5 ns peaks at about 1.06 V). The kit gives the
full ramp there (833 ps and 2500 ps at 0.5 ns and 1.5 ns), so its pulses reach
the rails. The project keeps the capture bound, because a full-ramp floor would
leave the cell working 30% short of the written value, which ``signoff``
counts as a miss. For the low pulse at 1.5 ns the output is not captured below
the written width, and just above it the delay is shorter than the reference,
because the clock rises from above the low rail.

8 Results
=========

``jiload lib`` writes ``build/lib/characterisation.md`` and
``characterisation.json``. The report gives every arc's grid size, passes,
added points and worst centre, the propagation delays tpHL and tpLH and their
mean at the kit's index entries nearest 100 ps of input slew and 5 fF of load
(the objective of the sizing study), the transients and worker seconds of
each cell, the overhead ratio of the run (wall time times workers over the
summed transient time), the time-step check, the pin capacitances and the
flip-flop's constraints beside the kit's. ``make publish`` copies the report
to ``reports/`` with the Liberty, and the copy names the run that made it.
``jiload bench`` runs the kit grids as a fixed batch and a whole
characterisation from a cold start, and prints the throughput and overhead
ratio of each.

Table 4 gives, for each cell of the published Liberty, the arc that
``signoff run signoff/jiload.toml`` found furthest from its fresh ngspice run
(as a share of the arc bound of 5% or 2 ps) and the median error of the
cell's delay and slew entries against the kit's tables, from that run's
``models/reference.tt.csv``. The median over all 7320 entries is 7.60%, within
the 10% that ``signoff`` allows. ebufn_2 is furthest from the kit because of
the load index of its output (section 6).

.. list-table:: Table 4. Sign-off figures per cell
   :header-rows: 1

   * - Cell
     - Furthest arc
     - Share of the bound
     - Median error against the kit
   * - a21oi_1
     - A2 to Y fall slew, between grid points
     - 0.25
     - 5.58%
   * - mux2_1
     - S to X negative_unate fall slew, between grid points
     - 0.23
     - 7.58%
   * - fa_1
     - CIN to COUT fall slew, between grid points
     - 0.16
     - 8.49%
   * - ebufn_2
     - TE_B to Z enable rise slew, between grid points
     - 0.20
     - 10.67%
   * - buf_8
     - A to X rise delay, between grid points
     - 0.11
     - 8.89%
   * - dfxtp_1
     - CLK to Q fall delay, between grid points
     - 0.15
     - 5.06%
   * - inv_1
     - A to Y fall slew, between grid points
     - 0.12
     - 9.39%
   * - nand2_1
     - A to Y rise slew, between grid points
     - 0.27
     - 8.68%

9 Cost
======

Table 5 gives the cost of each cell in four cold runs at eight workers on
this machine. The first is the characteriser before the shared transients
and the checked time step, with three passes and rounds separated by
barriers (commit 6c768ae with mux2_1 and fa_1 added). The second is the
present pool and refinement with the former step rule (1% of the ramp, held
between 0.5 ps and 5 ps) and one output a transient, the other output at
1 fF. Its step check left fa_1 (1.84 times the limit) and mux2_1 (2.42) out,
so that rule is not accurate enough. The third is ``jiload lib`` at commit
5f8bcfb. The fourth is ``jiload lib`` of the commit that adds ebufn_2 and
dfxtp_1, which ``reports/characterisation_tt_025C_1v80.md`` reports. Worker
seconds are the summed ngspice time of a cell's transients. The second run
shared the machine with two probe processes, so its seconds run a little
high.

.. list-table:: Table 5. Transients and worker seconds per cell
   :header-rows: 1

   * - Cell
     - 6c768ae
     - present pool, former step
     - 5f8bcfb
     - ebufn_2 and dfxtp_1 added
   * - a21oi_1
     - 2916, 147.1 s
     - 2924, 172.7 s
     - 2932, 275.5 s
     - 2932, 268.3 s
   * - buf_8
     - 666, 167.0 s
     - 674, 271.0 s
     - 674, 195.6 s
     - 674, 173.1 s
   * - dfxtp_1
     -
     -
     -
     - 867, 714.7 s
   * - ebufn_2
     -
     -
     -
     - 497, 105.0 s
   * - fa_1
     - 4716, 1383.1 s
     - 3772, 1467.7 s
     - 2774, 1216.5 s
     - 2762, 1010.2 s
   * - inv_1
     - 882, 18.3 s
     - 890, 25.5 s
     - 890, 27.6 s
     - 890, 25.1 s
   * - mux2_1
     - 2882, 278.4 s
     - 1498, 231.7 s
     - 1500, 238.0 s
     - 1500, 227.0 s
   * - nand2_1
     - 1270, 51.5 s
     - 1278, 62.6 s
     - 1280, 73.3 s
     - 1280, 63.0 s
   * - total
     - 13344, 2045.4 s
     - 11036, 2231.2 s
     - 10050, 2026.5 s
     - 11402, 2586.4 s
   * - wall time, overhead ratio
     - 346 s, 1.35
     - 348 s, 1.19
     - 271 s, 1.06
     - 344 s, 1.06

The shared transients take fa_1 from 3772 to 2774 transients. The checked
step is dearer than the former rule on the small cells, whose slow-ramp,
small-load points now run at 1.15 ps instead of 5 ps, and cheaper on fa_1 and
buf_8 at large loads. The first run's wall time includes its start-up.
dfxtp_1 costs the most per transient, because every point first runs the
preset pulse, its 42 constraint entries take 16 runs each (the reference,
both bracket ends and 13 steps), and six of them are run again at a tenth of
the step.
