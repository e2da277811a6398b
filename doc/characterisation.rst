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
run folder ``build/run/wN``. The pool has ``JILOAD_JOBS`` workers. A cell's
testbench (``jiload/spice/decks/cell.sp``) is loaded once per worker and
serves every point through ``alter`` commands on the input PWL sources and
the load capacitors. A worker keeps its deck loaded while the queue holds
parts of the same deck, so a deck is parsed again only when a worker moves
to another cell, and each run starts with the deck that the last one ended on.
Vectors are read from memory.

Table 1 gives the settings of a delay point.

.. list-table:: Table 1. Transient settings of a delay point
   :header-rows: 1

   * - Setting
     - Value
   * - Input edge
     - straight ramp starting at 50 ps, 0 to 100% in slew / 0.6
   * - Largest time step
     - 1% of the ramp, held between 0.5 ps and 5 ps
   * - End of the run
     - the output within 2% of its final rail (``stop when``)
   * - Time limit
     - ramp + 2 ns + 40 ps per fF of load, past which the point fails
   * - Side inputs
     - held at the rails of the side state
   * - Other outputs
     - 1 fF each

Delays are taken from 50% of the input to 50% of the output, and slews
between 20% and 80% of the output, as the written library states. The output
must rest within 10% of its starting rail before the edge and cross its 50%
level exactly once after it. A point whose simulation or measurement fails
is an error naming the cell, arc, side state, edge, slew and load. It never
gets a value, and its cell is left out of the written library, which
``jiload lib`` accepts only when the cell stands in ``signoff/pending``.

Results are cached in ``build/cache/spice`` under the SHA-256 of the ngspice
version, the deck with every file it includes, and the point's commands. An
entry whose stored key does not match, or that does not parse, is deleted and
the point simulated again.

3 Arcs and side states
======================

Arcs come from each output's ``function`` and the input pin list of the kit's
Liberty. For every input, each state of the other inputs in which the output
follows the input is a side state of that arc. A table holds, point by point,
the slowest side state for each output edge, and the transition table takes
the slew of that same state. A non-unate arc is split into a positive_unate
and a negative_unate timing group, each with the slowest state of its own
sense, because OpenSTA reads one table pair for both input edges of a group.

The winning state of each edge is written to ``build/lib/states.json`` under
the arc and the key ``INPUT_EDGE->OUTPUT_EDGE``, with the number of grid
points it won. The reference bench and the timed paths set side inputs from
this file.

4 Grid refinement
=================

The slew and load indices start from the kit's own index values for the arc.
Each grid cell is simulated at its centre, off the grid in both axes. Where the
bilinear value of any of the four tables misses the simulated centre by more
than half of the arc bound (2.5% or 1 ps, whichever is larger), the cell's
single-axis midpoints are simulated too, and the midpoint of the axis with the
larger midpoint error is added to that index. Up to three passes are made.
The centres of the final grid are simulated once more and reported.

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

``jiload lib`` writes ``build/lib/characterisation.md`` with the grid size,
passes, added points and worst centre of every arc, and the pin capacitances.
``make publish`` copies it to ``reports/`` with the Liberty, and the copy names
the run that made it.
