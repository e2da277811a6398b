..
   ===========================================================================
   reference.rst  The reference bench
   ===========================================================================

===============
Reference bench
===============

1 Net
=====

The reference bench measures one net in ngspice as one stage of an infinite
chain of its own cell, and sets Jiload's and OpenSTA's estimates of the same
net beside it. A net is a studied cell driving its principal arc, a wire_load
group and a fanout. Table 1 gives the principal arcs. The receivers are
instances of the same cell on the arc's own input pin.

.. list-table:: Table 1. Principal arcs
   :header-rows: 1

   * - Cell
     - Arc
     - Sense run
     - Receiving pin
   * - a21oi_1
     - A1 to Y
     - negative_unate
     - A1
   * - mux2_1
     - S to X
     - both groups of the non-unate arc, a net each
     - S
   * - fa_1
     - A to SUM
     - both groups of the non-unate arc, a net each
     - A
   * - ebufn_2
     - A to Z, TE_B low
     - positive_unate
     - A
   * - buf_8
     - A to X
     - positive_unate
     - A
   * - dfxtp_1
     - CLK to Q
     - rising_edge
     - CLK

The written Liberty splits each non-unate arc into a positive_unate and a
negative_unate group (Design review, Table 2, case 1), and the bench runs
each group as a net of its own (``fa_1_met1_fo4_positive`` and
``fa_1_met1_fo4_negative``), with the estimates and OpenSTA on the same
group. Neither group is the slower on every edge: at fanout 4 on
``jiload_met1`` the reference gave fa_1 a tpLH of 460.81 ps in the positive
group and 844.49 ps in the negative one, and a tpHL of 710.67 ps and
630.84 ps (``jiload reference --fixed-set`` at tree 4ca27bd).

The wire takes its length from ``wireload.json`` for the fanout (linear
between entries and by the slope past the last), unless ``--length`` gives
another, and its per-unit R and C from the same file for the group's layer.
It is laid out as the library's ``balanced_tree``: one branch of length L/f
to each sink, each branch a uniform ladder of segments of at most 10 um whose
nodes hold half the wire on either side. Every receiver's outputs carry one
receiving pin's capacitance of the cell from the Liberty, so that its input
sees a loaded output. The driver's other outputs (COUT of fa_1) carry the
same load.

The first sink is the input of the next stage of the chain. The deck
(``jiload/spice/decks/net.sp``) therefore holds two identical stages: the
measured driver, its wire and its receivers, and, on its first sink, a second
driver with a wire and receivers of its own. With the first sink loaded by a
light receiver instead, a21oi_1 A1 to Y at fanout 4 on ``jiload_met1`` gave a
tpHL of 207.38 ps against 204.45 ps at the fifth stage of a directly
simulated chain (1.4%, past the check of section 5). With the second stage
it gave 204.54 ps.

Every driver and receiver has its side inputs at the state that
``states.json`` holds for the edge it makes or receives (DR-5). An arc whose
two edges are slowest in different states runs one chain for each edge, each
in its own state, as fa_1 A to SUM does (B = CIN = 1 rising, B = CIN = 0
falling). An inverting arc alternates its edges from stage to stage, so one
whose edges win in different states is an error that names it.

2 Fixed-point input slew
========================

Each estimate is computed at its own fixed-point input slew (Design review,
Table 2, case 2). Jiload computes the stage at an input slew of 100 ps,
takes the first sink's slew of each output edge as the next input slew of
the edge of the same direction, and stops when every input slew moves by at
most 0.05 ps or 0.05%, whichever is larger. The limit is twelve steps, past
which the net fails. An inverting arc's two edges iterate together, because
the rising sink slew feeds the rising input, which makes the falling output.
An edge-triggered arc has one fixed point (DR-13): the rising Q sink slew
feeds the rising clock, and both edges use it.

The fixed point of the project's Liberty drives the chain's first ramp,
Jiload's estimate on both Liberty files and OpenSTA's run. A cell missing
from the project's Liberty is estimated on the kit's Liberty only, and the
report says so.

OpenSTA runs one process a net, with the net's input port given its rising
and falling fixed-point slews by ``set_input_transition`` and no clock. The run fails unless OpenSTA holds those slews at the driver's
input pin and ``report_dcalc`` looks every table of the arc up at the slew of
its own input edge (DR-18). With a clock defined on the port, dfxtp_1's CLK
to Q is looked up at the clock's slew, and the run fails.

3 Chain emulation
=================

The chain follows the infinite inverter chain emulation of the reference
document (Infinite Inverter Chain Emulation, section 6.2.2). The first run's
input is a straight ramp at the fixed-point slew, 0 to 100% in slew / 0.6.
After each run, the first sink's waveform of each edge is shifted left by
that run's delay to the first sink and clipped to 0 and VDD, and becomes the
input edge of the next run through an ``alter`` of the driver input's PWL
source in the same ngspice session. The sink's edge starts at the last
sample before its 50% point that lies within 0.5% of VDD of the rail it
leaves, and ends at the first sample after its last 50% crossing that lies
within 0.5% of the rail it reaches. Both ends are set to their rails exactly, so each
input rests at 0 V or VDD before and after its edge. The edge is then
resampled on a uniform grid at 2% of its own 0 to 100% time, and never finer
than the run's time step. Every PWL corner is a breakpoint of the
simulator, so with the samples kept whole each run's corners reappear among
the next run's samples: the runs of a21oi_1 on ``jiload_li1`` at fanout 3
grew from 0.35 s to 9.7 s by the fourth, and with the grid they stayed near
0.7 s with delays within 0.03 ps of the whole samples.

Each edge of a run is a transient of its own, started from the operating
point with the input at the rail the edge leaves, as the characteriser's
points are. In a probe of the review, an edge that followed the other edge
within a few sink slews depended on how long the cell had rested: a21oi_1's
tpLH at fanout 4 on ``jiload_met1`` rose by 2.4 ps as the rest before it
went from 5 to 40 sink slews.

ngspice's shared library cuts a command at 1024 bytes without a message,
which holds some 25 corners of a PWL written out in an ``alter``. The corners
are therefore written into a vector one element at a time, and the source
takes the vector. Every command longer than 1023 bytes is refused.

Two successive runs have settled when the delay from the driver input to the
first sink of every edge moved by at most 0.05 ps or 0.05% of the later
delay, whichever is larger. A chain that has not settled after twelve runs
fails with its name, its last two delays and its run count, and is never
given a value. For an inverting arc the falling sink of a run feeds the next
run's falling input, which makes the rising output. Table 2 gives the
settings of a transient.

.. list-table:: Table 2. Settings of a chain transient
   :header-rows: 1

   * - Setting
     - Value
   * - Start
     - the operating point, then 50 ps at rest before the input edge
   * - Span of an edge
     - the estimate's delay to the sink and five of its sink slews after the
       input's 50% point
   * - End of the run
     - after the input edge, once the first sink is within 0.5% of VDD of
       its final rail (``stop when``)
   * - Lengthening
     - an edge whose first sink has not come within 0.5% of its rail before
       its span ends is never measured; its span is doubled and the
       transient made again, up to three times, after which the chain fails
   * - Largest time step
     - 2% of the 0 to 100% time of the fastest of the fixed-point input
       slews and estimated sink slews, held between 1.15 ps and 20 ps
   * - Measurement
     - the library's thresholds, 50% for delay and 20 to 80% for slew, at the
       driver pin and the first sink

The share of the ramp was chosen from probes of the fixed set, made before
each edge had a transient of its own, that ran each settled run again at a
tenth of the step. The sink slews moved by up to 5.3 times their limit (0.1%
or 0.1 ps) at 11% of the ramp (mux2_1), 1.0 times at 4% (fa_1) and 0.30
times at 2%. Every ``make reference`` makes the same check, and a figure
that moves past its limit fails the net. In the run of section 7 the worst
was 0.31 times the limit.

4 Flip-flop
===========

dfxtp_1's clock is a fixed train (DR-8). A first rise stores D = 0, and two
rises a period apart after it capture a one and then a zero, which give tpLH
and tpHL in every run. Every clock rise has the shape of the previous run's
shifted Q rising sink, and every fall, half a period after its rise, that of
the Q falling sink. A train built from the previous run's Q edges alone
would lose half its edges at each run.

D moves with a 10 ps edge once the estimate's delay to the sink and two sink
slews have passed after a rise, so the receivers, whose D pins share the
driver's D source, capture too. It then rests 1.05 ns before the next rise,
as in the characteriser's clock-to-output points, because the delay still
moves by 0.2 ps between data that moved 0.7 and 1 ns before the edge. The
period is the longer of the slower edge's span and that rest, each with the
next rise's lead, so that Q and its sinks settle before the next rise.

5 Checks
========

A chain of seven identical stages, each stage's first sink driving the next
stage and its other sinks loaded receivers, is simulated directly from a
ramp at the fixed-point slew and measured at the fifth stage, one transient
an edge from the operating point, as in the emulation. The emulation's
settled delays through the first four stages size the run. tpHL, tpLH
and their mean to the first sink must agree with the emulated net within 1%
or 0.5 ps, whichever is larger. ``make reference`` runs the check on a21oi_1
A1 at fanout 4 on ``jiload_met1`` and on buf_8 at the table's last fanout on
``jiload_li1``, and a miss fails the command.

6 Estimates and report
======================

Each figure of Table 3 is reported for the reference, for Jiload on the
project's Liberty, for Jiload on the kit's Liberty and for OpenSTA's
``report_dcalc``. An estimate's figure holds when it is within the
specification's stage limit of the reference, 5% or 2 ps, whichever is
larger. A figure past it is a finding of the bench, not a failure of the run.

.. list-table:: Table 3. Figures of a net
   :header-rows: 1

   * - Figure
     - Reference
     - Estimate
   * - tpHL, tpLH to the driver pin
     - driver input to driver pin at 50%
     - gate delay
   * - tpHL, tpLH to the sink
     - driver input to first sink at 50%
     - gate delay and wire delay of the first sink
   * - Means
     - half the sum of tpHL and tpLH
     - the same
   * - Sink slew of each edge
     - 20 to 80% at the first sink
     - the first sink's slew

Every estimate is computed at the table's length, as a wire-load estimate
is. With ``--length`` the reference runs another length (the study runs the
placed nets' percentile lengths), so an estimate's error then holds the error
of the length too, which the report says. The runs of such a net are sized
from Jiload's stage at the simulated length.

``jiload reference CELL GROUP FANOUT [--length UM]`` runs one cell's nets
and writes ``build/reference/NET.md`` and ``NET.json``. A net whose fixed
point, chain or OpenSTA run fails carries its failure in the report, and the
other nets go on. OpenSTA runs one process a net so that a failure stays with
its net. ``make reference`` runs the fixed set (the six cells at fanout 4 on ``jiload_met1``) and the check
nets, with the time-step check, and writes ``build/reference/reference.md``
and ``reference.json``. A net of the fixed set that fails must be listed in
``signoff/pending`` as ``flow:reference:NET`` with its failure, and a listed
net that passes must lose its row.

7 Fixed set
===========

Table 4 gives the fixed set as ``jiload reference --fixed-set`` measured it
at tree 4ca27bd on 2026-12-20 (``reports/reference.md``). Every net settled
in three or four runs. The delay column gives each estimate's worst delay
error against the reference (tpHL, tpLH or a mean, to the pin or the sink),
the slew column its worst sink slew error. OpenSTA's ``report_dcalc`` agreed
with Jiload on the project's Liberty within 0.001% on every figure.

.. list-table:: Table 4. Fixed set against the reference
   :header-rows: 1

   * - Net
     - Runs
     - Reference tpHL / tpLH to sink (ps)
     - Project Liberty, delay
     - Project Liberty, slew
     - Kit Liberty, delay
     - Kit Liberty, slew
   * - a21oi_1 met1 fo4
     - 4
     - 204.49 / 329.94
     - +1.50%
     - -10.25%
     - -9.14%
     - -18.94%
   * - mux2_1 met1 fo4, positive
     - 3
     - 430.48 / 306.85
     - +2.88%
     - -10.45%
     - -15.19%
     - -35.11%
   * - mux2_1 met1 fo4, negative
     - 3
     - 434.78 / 356.47
     - +6.02%
     - +7.51%
     - -10.45%
     - -26.10%
   * - fa_1 met1 fo4, positive
     - 3 and 3
     - 710.67 / 460.81
     - +2.98%
     - +3.51%
     - -10.24%
     - -15.64%
   * - fa_1 met1 fo4, negative
     - 3
     - 630.84 / 844.49
     - -1.63%
     - -10.02%
     - -9.18%
     - -25.18%
   * - ebufn_2 met1 fo4
     - 4
     - 184.66 / 220.17
     - +25.43%
     - +35.68%
     - +10.67%
     - +3.83%
   * - buf_8 met1 fo4
     - 4
     - 120.13 / 107.84
     - -2.05%
     - +1.49%
     - +8.53%
     - +18.67%
   * - dfxtp_1 met1 fo4
     - 3
     - 379.24 / 399.05
     - -0.64%
     - +10.64%
     - -7.20%
     - -16.01%
   * - buf_8 li1 fo7
     - 4
     - 146.03 / 147.77
     - +2.77%
     - +10.08%
     - +11.93%
     - +15.63%

On the project's Liberty every delay holds the stage limit except ebufn_2's
(+25.4%, with its sink slews up to +35.7%) and the negative group of mux2_1
(tpLH to the pin, +6.0%), and the sink slews of six other nets break it by up
to 10.6%. The project's ebufn_2 tables
are indexed by the load outside the cell while OpenSTA and Jiload add Z's
own capacitance of about 5 fF to it, which ``signoff/pending`` holds as
``flow:liberty:ebufn_2_output_capacitance``. The kit's Liberty breaks the
limit on a delay of every net, from -15.2% to +11.9%.

The two checks against a directly simulated chain of seven stages gave the
figures of Table 5, in the same run.

.. list-table:: Table 5. Emulated net against the fifth stage of seven
   :header-rows: 1

   * - Net
     - tpHL emulated / direct (ps)
     - tpLH emulated / direct (ps)
     - Mean difference (ps)
   * - a21oi_1 met1 fo4
     - 204.488 / 204.593
     - 329.938 / 329.973
     - -0.070
   * - buf_8 li1 fo7
     - 146.031 / 146.033
     - 147.773 / 147.776
     - -0.003

Every settled run of the set moved by at most 0.31 times its limit when run
again at a tenth of its step (mux2_1, positive group).

8 Cost
======

``make bench`` measures the reference on two workers with no cache, for
every studied cell at fanouts 3, 7 and 13 on ``jiload_li1``, the dearest
layer (``build/reference/bench.md``). Table 6 gives the worker seconds of
each cell's nets (both groups for mux2_1 and fa_1), the cost of a chain run
(one transient an edge, or the flip-flop's train) and the ratio of the
settled chains to their ramp runs, from ``jiload reference --bench`` at tree
4ca27bd on 2026-12-20. The 24 nets took 542.7 worker-s in 158 transients,
22.6 worker-s a net and 416.8 s of wall time, and every net settled in three
or four runs with no window lengthened.

.. list-table:: Table 6. Cost of the reference on jiload_li1, two workers
   :header-rows: 1

   * - Cell
     - Fanout 3 (worker-s, a run, ratio)
     - Fanout 7
     - Fanout 13
   * - a21oi_1
     - 2.2, 0.56, 5.7
     - 4.3, 1.07, 7.2
     - 8.8, 2.19, 5.5
   * - mux2_1
     - 6.4, 0.91, 7.2
     - 13.2, 2.20, 5.3
     - 35.0, 5.00, 5.3
   * - fa_1
     - 14.9, 1.66, 5.3
     - 45.2, 5.02, 4.8
     - 104.5, 11.61, 5.0
   * - ebufn_2
     - 5.2, 1.29, 5.3
     - 11.3, 2.83, 5.3
     - 18.3, 4.57, 7.4
   * - buf_8
     - 9.7, 2.43, 6.3
     - 23.9, 5.97, 10.0
     - 51.3, 12.83, 7.3
   * - dfxtp_1
     - 28.2, 9.39, 4.4
     - 51.4, 17.13, 4.6
     - 109.0, 36.34, 4.8

A settled chain costs 4.4 to 10 times its ramp run. It takes three or four
runs, and those after the ramp take longer than the ramp, their inputs
holding a corner every 2% of the edge's own ramp where the ramp has two. The fixed set
with its seven-stage and time-step checks took 301.7 worker-s in 72
transients (``jiload reference --fixed-set`` at tree 4ca27bd, 170.9 s on
four workers).
