CI time and the benches' steps
==============================

CI runs ``make test`` and then ``make signoff``, which signs off the three configurations in
signoff/ side by side. Each ``signoff run`` starts one ngspice process for each bench, corner and
mismatch sample that a row needs, as many at once as the machine has cores, and reruns the row of
each [[fault]] at every corner once the other checks have ended. The wall time therefore cannot be
shorter than the longest single run, nor than the CPU total spread over the cores. The aim is
15 minutes of wall time for ``.ci/run`` on 8 cores in a clean clone.

Every figure below comes from ``/usr/bin/time signoff sim CONFIG BENCH --corner C`` with the core
drawn and extracted and the other blocks as schematics. The CPU time is the user time, which
includes about 2 s of signoff's own work a run. The machine is shared, and the load average stood
between 8 and 12 on its 8 cores during these runs, so the times may be longer than on a quiet
machine.

The prbs bench and its step
---------------------------

prbs runs PRBS-7 at CM 0.1 V to VDD - 0.1 V in 0.2 V steps, the top end always included: 8 common
modes at 1.6 V, 9 at 1.8 V and 10 at 1.98 V. The 50 mV points of the hand-over that lie off this
grid (0.55 V to 0.85 V) form the handover bench, which runs at ss_cold alone, because the two
pairs overlap least there (architecture, Headroom). prbs, handover and prbs_grid share the loop in
``benches/prbs_loop.inc``, which prints the standing current, supply current, delay (tpd_ns) and
errors at each common mode.

The source's edges are linear ramps of 250 ps, 150 ps from 20% to 80%. The largest time step of
the transient is 50 ps, a third of that edge. Before it was kept, the bench ran at ss_cold with
the old step of 20 ps and with 50 ps, the rest of the deck unchanged
(``signoff sim signoff/piadif.toml prbs --corner ss_cold``, the 50 ps run on a copy of the bench):

.. list-table::
   :header-rows: 1

   * - CM (V)
     - Errors, 20 ps
     - Errors, 50 ps
     - Delay, 20 ps (ns)
     - Delay, 50 ps (ns)
   * - 0.1
     - 0
     - 0
     - 1.39752
     - 1.39667
   * - 0.3
     - 0
     - 0
     - 1.40333
     - 1.40264
   * - 0.5
     - 0
     - 0
     - 1.42128
     - 1.42085
   * - 0.7
     - 0
     - 0
     - 1.42804
     - 1.42861
   * - 0.9
     - 0
     - 0
     - 1.46041
     - 1.45990
   * - 1.1
     - 0
     - 0
     - 1.45413
     - 1.45435
   * - 1.3
     - 0
     - 0
     - 1.45605
     - 1.45525
   * - 1.5
     - 0
     - 0
     - 1.46186
     - 1.46121

The delays agree within 0.85 ps and the supply current within 0.02 uA. The run took 547 s of CPU
time with the 20 ps step and 390 s with 50 ps. The step is not the only limit on the solver here:
around each edge the truncation error keeps the steps shorter than either value.

With the 50 ps step, prbs took 542 s at ff_cold (10 common modes, no errors, delay 1.210 ns to
1.284 ns) and handover 304 s at ss_cold (6 common modes, no errors, delay 1.417 ns to 1.462 ns).

The trip bench's load
---------------------

The trip benches (trip, trip_grid) never clock the flip-flop that the fixture hangs on OUT, yet at
ff_cold its nodes took over a quarter of the solver's iterations: 41736 against 29951 in a copy
without it. The trip benches now include ``benches/receiver.inc``, the source and receiver
without the flip-flop, and load OUT with 1.7 fF, the capacitance of the flip-flop's D input.
The other benches include ``benches/fixture.inc`` as before, which adds the flip-flop to
receiver.inc.

The old and new benches ran at ff_cold with the same seeds
(``signoff sim signoff/piadif.toml trip --corner ff_cold --samples 3``, the old one on a copy of
the bench, and without ``--samples`` for the plain run):

.. list-table::
   :header-rows: 1

   * - Run
     - Least hysteresis, old / new (mV)
     - Largest hysteresis, old / new (mV)
     - Worst trip point, old / new (mV)
   * - no mismatch
     - 22.945 / 22.870
     - 27.313 / 27.267
     - 13.694 / 13.660
   * - sample 1
     - 14.281 / 14.382
     - 16.915 / 16.880
     - 9.544 / 9.527
   * - sample 2
     - 14.948 / 14.988
     - 17.572 / 17.515
     - 19.370 / 19.312
   * - sample 3
     - 19.912 / 19.983
     - 23.855 / 23.947
     - 12.608 / 12.705

Over the ten common modes of these four runs, the hysteresis moved by at most 0.114 mV and the
offset by at most 0.085 mV, about one step of the fine pass (0.1 mV). The three samples took
161 s of CPU time on the old bench, and the plain run and three samples 143 s on the new one, so
a run costs about a third less.

Two other changes to the solver were tried on a copy of the bench at ff_cold and not kept.
``.option itl4=20`` left the iterations exactly as they were (41736), so the rejected steps come
from the truncation error, not from the iteration limit. The trapezoidal method took 12% fewer
iterations and moved the hysteresis by up to 0.06 mV, and every other bench integrates with gear.

The fine pass spends most of its steps in its windows, which run from 3.5 mV short of each coarse
trip point to 3.5 mV past it. Windows that end 0.5 mV past it lost the trip point at six of the
ten common modes of the plain run at ff_cold, and windows that end 1.5 mV past it still lost two
(CM 0.1 V and 0.8 V) there and some in sample 1, so the windows stay as they were. The cause is
probably the latch's slow regeneration just past its trip point, which the shorter window cuts
off before OUT crosses. This was not traced further.

Estimated CI time
-----------------

With prbs on the 0.2 V grid, its longest run (542 s at ff_cold) no longer sets the wall time.
The CPU total does. The table counts a run for each corner and sample that a row needs, in the
three configurations, and the rows of both [[fault]] entries again at every corner. Where a bench
was not measured at every corner, the corner named stands in for the others.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - CPU a run (s)
     - CPU (min)
     - Measured at
   * - trip
     - 172
     - 11 to 36
     - 67.5
     - the five corners; 25 s assumed at the crossings
   * - prbs
     - 5
     - 390 to 542
     - 38.9
     - tt (471 s), ss_cold, ff_cold; ss_hot and ff_hot as ss_cold and ff_cold
   * - enable
     - 6
     - 198
     - 19.8
     - ff_cold
   * - pwd
     - 12
     - 56
     - 11.2
     - sf_hot, ss_hot_1v98_high
   * - tails
     - 7
     - 54
     - 6.3
     - ss_cold
   * - spread
     - 5
     - 74
     - 6.2
     - ss_cold
   * - handover
     - 1
     - 304
     - 5.1
     - ss_cold
   * - function
     - 1
     - 245
     - 4.1
     - tt
   * - fast
     - 1
     - 100
     - 1.7
     - tt
   * - delay
     - 7
     - 7
     - 0.8
     - fs_hot, ss_hot_1v98_high
   * - model
     - 1
     - 18
     - 0.3
     - not measured (the README's figure)
   * - DRC, LVS and the LVS fault of piadif_core
     -
     -
     - 2.5
     - not measured (assumed)
   * - sign-off in all
     -
     -
     - 164
     -

The trip runs are 155 in piadif (30 samples and a plain run at each corner), 5 for the fault
tracking_one_to_one, 5 in piadif_core and 7 at the crossings. Per run the trip bench took 11 s at
tt, 22 s at ss_cold, 24 s at ss_hot, 25 s at ff_hot (the four corners in one run of 82 s, shared
by their wall times) and 36 s at ff_cold.

``make test`` took 138 s of CPU time and 142 s of wall time, before any sign-off starts. A
schedule of these runs in the order signoff takes the rows, with every run sharing the 8 cores
equally, gives 22.4 minutes for the three sign-offs side by side (each with its default of one
worker a core) and 26.8 minutes one after another. Giving piadif 6 workers and the others 2 each
gave 26.2 minutes, because piadif then leaves cores idle once the small configurations end. With
``make test`` and the layout, .ci/run comes to about 25 minutes, so the aim of 15 minutes is not
reached by these changes. The trip bench's 150 locked samples are the largest part, then prbs,
enable and pwd.

These per-run times agree with the second release's CI, which gave prbs 797 s to 1132 s a corner
for 16 common modes with the 20 ps step. The same CI recorded 128 CPU-minutes in all, which is
less than its prbs and trip benches alone would take at these per-run times, so that total
should be taken with care.

Recorded runs outside CI
------------------------

``make prbs-grid`` runs PRBS-7 on the whole 50 mV grid (0.1 V to VDD - 0.1 V, the top end always
included) at the five locked corners, with its results in ``build/prbs_grid/spec``. No row holds
it, and it is run on the final cells of each release.

At tt (``signoff sim signoff/piadif.toml prbs_grid --corner tt``) the 33 common modes from 0.1 V
to 1.7 V gave no errors, a delay of 1.350 ns to 1.462 ns and a supply current of 0.871 mA to
1.218 mA, in 1551 s of CPU time and 27 minutes of wall time. A corner at 1.98 V has 37 common
modes, which at the 54 s a common mode that prbs took at ff_cold comes to about 35 CPU-minutes,
and the bench's time-out is 90 minutes.
