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
resistor and capacitor parameters, the global models and the fet models. It
loads in about 0.25 s against about 12 s for the whole ``sky130.lib.spice``
section, and ``tests/test_models.py`` finds the same delay with both to the
last digit. A cell with a device outside the fet models does not load, and
its run fails.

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
added for a split group. A row for an arc that is written again fails the run
too.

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

6 Results
=========

``jiload lib`` writes ``build/lib/characterisation.md`` and
``characterisation.json``. The report gives every arc's grid size, passes,
added points and worst centre, the propagation delays tpHL and tpLH and their
mean at the kit's index entries nearest 100 ps of input slew and 5 fF of load
(the objective of the sizing study), the transients and worker seconds of
each cell, the overhead ratio of the run (wall time times workers over the
summed transient time), the time-step check and the pin capacitances.
``make publish`` copies the report to ``reports/`` with the Liberty, and the
copy names the run that made it. ``jiload bench`` runs the kit grids as a
fixed batch and a whole characterisation from a cold start, and prints the
throughput and overhead ratio of each.

7 Cost
======

Table 2 gives the cost of each cell in three cold runs at eight workers on
this machine. The first is the characteriser before the shared transients
and the checked time step, with three passes and rounds separated by
barriers (commit 6c768ae with mux2_1 and fa_1 added). The second is the
present pool and refinement with the former step rule (1% of the ramp, held
between 0.5 ps and 5 ps) and one output a transient, the other output at
1 fF. Its step check left fa_1 (1.84 times the limit) and mux2_1 (2.42) out,
so that rule is not accurate enough. The third is ``jiload lib`` at commit
5f8bcfb, which ``reports/characterisation_tt_025C_1v80.md`` reports. Worker
seconds are the summed ngspice time of a cell's transients. The second run
shared the machine with two probe processes, so its seconds run a little
high.

.. list-table:: Table 2. Transients and worker seconds per cell
   :header-rows: 1

   * - Cell
     - 6c768ae
     - present pool, former step
     - 5f8bcfb
   * - a21oi_1
     - 2916, 147.1 s
     - 2924, 172.7 s
     - 2932, 275.5 s
   * - buf_8
     - 666, 167.0 s
     - 674, 271.0 s
     - 674, 195.6 s
   * - fa_1
     - 4716, 1383.1 s
     - 3772, 1467.7 s
     - 2774, 1216.5 s
   * - inv_1
     - 882, 18.3 s
     - 890, 25.5 s
     - 890, 27.6 s
   * - mux2_1
     - 2882, 278.4 s
     - 1498, 231.7 s
     - 1500, 238.0 s
   * - nand2_1
     - 1270, 51.5 s
     - 1278, 62.6 s
     - 1280, 73.3 s
   * - total
     - 13344, 2045.4 s
     - 11036, 2231.2 s
     - 10050, 2026.5 s
   * - wall time, overhead ratio
     - 346 s, 1.35
     - 348 s, 1.19
     - 271 s, 1.06

The shared transients take fa_1 from 3772 to 2774 transients. The checked
step is dearer than the former rule on the small cells, whose slow-ramp,
small-load points now run at 1.15 ps instead of 5 ps, and cheaper on fa_1 and
buf_8 at large loads. The first run's wall time includes its start-up.
