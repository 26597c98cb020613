Benches
=======

Each bench is a plain ngspice deck in ``benches/``, and ``benches/fixture.inc`` holds what they
share: the 50 Ω per side source with 150 ps edges (20% to 80%) and a sky130_fd_sc_hd__dfxtp_1 on
OUT. Every deck but tails scales its source by the termination that each corner gives, so that the
amplitude is set at the pins, with ``benches/termination.inc``. Signoff supplies the models and the
cells, and a configuration that lists a block gives its own netlist first, so the drawn core is
simulated from its extraction.

PRBS-7 is x^7 + x^6 + 1 from all ones, 127 bits at each common mode after 8 settling bits. The
tables are written by ``scripts/prbs.py`` into ``tests/cases/`` and run ten bits of the next cycle
past the last counted bit, because a filesource drops to 0 after its last point. Errors are
counted at each bit centre after the measured delay by ``benches/errors.inc``. The count is 127
when the delay cannot be measured or the transient ended before the last sample, for example on
"timestep too small".

The prbs, handover and prbs_grid decks share the loop in ``benches/prbs_loop.inc`` and differ only
in their common-mode grid (``benches/grid.inc``). prbs runs the 0.2 V grid from 0.1 V up, with
VDD − 0.1 V always included, and holds the rows function_cm_range, prbs_cm_ends and
supply_current. handover runs the six 50 mV points of the hand-over between 0.5 V and 0.9 V that
lie off that grid, at ss_cold, where the two pairs overlap least. prbs_grid runs every 50 mV point
and is a recorded run (``make prbs-grid``). Their largest time step is 50 ps, a third of the
source's edge; doc/ci.rst shows the run at ss_cold that agreed with the 20 ps step to 0.85 ps of
delay and no error.

The delay, spread and codes decks time each edge with ``benches/edge.inc``, which takes a rising
input edge to OUT rising and a falling one to OUT falling, and fails the edge when OUT was not on
the other side of VDD/2 until the input crossed. breakdown times the same edge at the fold
(FN1 − FN2 through zero), the latch (HA − HB through zero), OX and OUT with
``benches/stages.inc``.

The trip bench finds both trip points at ten common modes in one ngspice start, with slow ramps
(a coarse pass of 3 mV per 50 ns and a fine pass of 0.1 mV per 50 ns around each coarse trip
point), and the flip-flop unclocked. It holds the input for 40 ns after each move of the common
mode before it ramps, because a step of a volt in 20 ns kicks the fold nodes and can flip the
latch. A trip point that it cannot find fails the run.

The enable bench raises EN from a sky130_fd_sc_hd__buf_1 under PRBS-7 at CM 0.1 V, 0.9 V and
VDD − 0.1 V, and at CM 0.9 V again with the EN edge a quarter, a half and three quarters of a bit
later, so that the release of the output hold meets every phase of a bit. It then lowers EN under
a held one. ``benches/enable.inc`` gives the enable time and the wrong bits, and
``benches/rails.inc`` checks every node of the macro against the rails and every device's
terminals against each other.

The standing current and the tail currents are read in piadif_fold, which stays schematic while
only the core is drawn. The headroom and noise benches read devices of the core by name, which the
extracted netlist renumbers, so they run with ``--schematic`` and no row holds them.

``make test`` checks the PRBS tables and runs every measurement include on small ngspice decks in
``tests/cases/`` with a known answer (delays, bit errors, wrong-way outputs, a transient that stops
early, an enable time, trip points of a switch with hysteresis, the common-mode grids) and with
garbled or missing input, which must fail.
