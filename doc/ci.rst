CI time and the benches' steps
==============================

CI runs ``make test`` and then ``make signoff``, which signs off the three configurations in
signoff/ side by side. Each ``signoff run`` starts one ngspice process for each bench, corner and
mismatch sample that a row needs, as many at once as the machine has cores, and reruns the row of
each [[fault]] at every corner once the other checks have ended. The wall time therefore cannot be
shorter than the longest single run, nor than the CPU total spread over the cores. The aim is
15 minutes of wall time for ``.ci/run`` on 8 cores in a clean clone.

The whole ``.ci/run`` of this release, run as ``bash .ci/run`` with ``CI=true`` and an empty HOME
in a fresh clone, with no other simulation on the machine, took 1369 s (22.8 minutes) of wall time
and 9438 s of user and 84 s of system time (158.7 CPU-minutes), measured with ``/usr/bin/time``
around it. That misses the aim of 15 minutes, and the estimate below (154 CPU-minutes) came close
to the CPU time. The three sign-offs ran side by side, so the 8 cores were busy for most of the
run, and the wall time is about the CPU time over the cores plus ``make test`` and the tail of the
longest configuration, piadif.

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

The trip bench
--------------

The trip bench finds both trip points at ten common modes in two transients. The coarse pass
ramps the input from -50 mV to +50 mV and back at 3 mV a step, and the fine pass ramps through
windows from 3.5 mV short of each coarse trip point to 3.5 mV past it at 0.1 mV a step. OUT
carries the flip-flop of ``benches/fixture.inc``, unclocked. A copy of the bench that loaded OUT
with 1.7 fF, the capacitance of the flip-flop's D input, took 29951 iterations at ff_cold against
41736 and moved the trip points by up to 0.114 mV, but the specification requires the flip-flop
as the load, so the benches keep it.

Where the time goes
~~~~~~~~~~~~~~~~~~~

The numbers below come from ngspice's own counters (``rusage``) on the deck that
``signoff sim signoff/piadif.toml trip --corner ff_cold`` writes, with the core extracted, run
again on copies of the bench that were not kept. The iteration counts repeat exactly from run to
run, while the CPU time of the same deck varied by a third with the load on the machine.

.. list-table::
   :header-rows: 1

   * - Deck at ff_cold, no mismatch
     - Time points
     - Iterations
   * - coarse pass
     - 1619
     - 19832
   * - fine pass
     - 2569
     - 21197
   * - coarse pass on ramps that stay inside the hysteresis (no trip)
     - 857
     - 1781

A time point of a ramp costs about two iterations, and each of the 40 times OUT switches costs
about 900 iterations and 40 time points. The switching therefore takes nearly nine tenths of the
run, and the ramps and the settling after each common-mode move about a tenth. Narrower fine
windows or a shorter settle can save only from that tenth. The coarse trip points lay up to
1.2 mV from the fine ones on either side (plain run at ff_cold), so the fine windows cannot be
made narrower than about 1.5 mV each side in any case, which would save about 1700 iterations,
4% of the run.

Copies tried and not kept
~~~~~~~~~~~~~~~~~~~~~~~~~

Every change below was compared with the bench as it stands, trip point by trip point. The
solver options were set in the control block just before each ``tran``, because the reset in
``termination.inc`` drops any set before it.

.. list-table::
   :header-rows: 1

   * - Copy of the bench
     - Iterations at ff_cold
     - Largest move of a trip point (mV)
   * - as it stands
     - 41975
     - the reference
   * - ``trtol=20``
     - 37144
     - 0.058
   * - ``abstol=1e-10``
     - 39095
     - 0.065
   * - ``itl4=40``
     - 41975
     - 0
   * - flip-flop clock held high in both passes
     - 30034
     - 0.102
   * - clock held high in the coarse pass only
     - 34614
     - 0.065
   * - as the last, with reltol=1e-2, abstol=1e-10, vntol=1e-5 and trtol=20 in the coarse pass
     - 32740
     - 0.094

With its clock held high the flip-flop's master latch stays shut, so OUT switches one inverter
instead of three nodes. In the coarse pass this changes only where the fine windows are placed,
and it cuts that pass from 19832 to 12305 iterations. It was run on the plain run and samples 1
to 3 at ff_cold and ss_cold (``signoff sim signoff/piadif.toml trip -j 1 --corner ff_cold
--samples 3``, and the same at ss_cold, on the bench and on the copy). At ss_cold it took 21210
iterations against 24801. Of the 160 trip points, three moved by more than 0.1 mV, the largest
by 0.129 mV (the up trip of sample 2 at ff_cold, CM 1.0 V), so the copy does not meet the bench's
own 0.1 mV and was not kept.

A move of this size appears without any change to the circuit. Shifting the fine windows of the
bench as it stands by 0.05 mV, half a fine step, with nothing else changed, moved the trip points
of samples 1 and 2 at ff_cold by up to 0.095 mV. The fine pass decides at one of its 0.1 mV steps, and the steps
fall where the window starts, so any change that moves a coarse trip point moves the fine
results by up to about a step. A cheaper trip bench therefore needs the agreement between old
and new benches to allow about 0.13 mV, or a fine pass that is itself finer.

The pwd bench's step
--------------------

pwd times 38 pulses of a 1010 pattern to the picosecond at CM 0.1 V and VDD - 0.1 V. Its largest
time step is now 30 ps instead of 20 ps. Both steps, and 50 ps, ran on the bench at the two
crossings that hold the row (``signoff sim signoff/crossings.toml pwd -j 1 --corner
ss_hot_1v98_high``, and ``signoff/piadif.toml`` at ff_hot, the longer steps on copies of the bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - pwd_ps at CM 0.1 V, 20 / 30 / 50 ps step
     - pwd_ps at VDD - 0.1 V, 20 / 30 / 50 ps step
     - CPU a run, 20 / 30 ps step (s)
   * - ff_hot
     - 44.09 / 44.85 / 45.10
     - 22.63 / 23.06 / 24.92
     - 41.1 / 34.0
   * - ss_hot_1v98_high
     - 28.85 / 28.91 / not run
     - 16.86 / 16.21 / not run
     - 42.5 / 34.9

The 30 ps step moves pwd_ps by at most 0.76 ps and saves about a sixth of the run. The 50 ps step
moved it by 2.29 ps, more than the picosecond that pwd resolves, so it is not used.

The tails bench's sweep
-----------------------

tails reads the currents of both input pairs' tails at CM 0.1 V to VDD - 0.1 V in 10 mV steps.
Under ``ngbehavior=hsa`` a dc sweep solved each of its 141 points at ss_cold afresh, and the log
showed dynamic gmin stepping at every one of them, which took 53 s. The bench now ramps the
common mode at 10 mV/us in a transient, where each point starts from the last, and
``linearize`` reads the currents back on the same 10 mV grid. At that rate a node of 15 fF that
follows the common mode draws 0.15 nA, against tails of over 100 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - tail_ratio, dc sweep
     - tail_ratio, ramp
     - CPU a run, dc sweep / ramp (s)
   * - ss_cold
     - 0.822271
     - 0.822400
     - 52.6 / 5.2
   * - sf_cold
     - 0.878983
     - 0.878752
     - 16.4 / 4.3
   * - fs_cold
     - 0.883508
     - 0.883341
     - 14.3 / 5.2
   * - ff_cold
     - 0.950975
     - 0.950717
     - 84.7 / 5.8

These came from ``signoff sim signoff/piadif.toml tails -j 1 --corner ss_cold`` (and
``signoff/crossings.toml`` at sf_cold and fs_cold), the dc sweep at fs_cold and ff_cold from its
deck run again in ngspice. The ratio moves by at most 2.6e-4.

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
     - 34 to 35
     - 7.0
     - ff_hot, ss_hot_1v98_high, with the 30 ps step (41 s to 43 s there with 20 ps)
   * - tails
     - 7
     - 4 to 6
     - 0.7
     - ss_cold, sf_cold, ff_cold, with the ramp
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
     - 154
     -

The trip runs are 155 in piadif (30 samples and a plain run at each corner), 5 for the fault
tracking_one_to_one, 5 in piadif_core and 7 at the crossings. Per run the trip bench took 11 s at
tt, 22 s at ss_cold, 24 s at ss_hot, 25 s at ff_hot (the four corners in one run of 82 s, shared
by their wall times) and 36 s at ff_cold.

``make test`` took 138 s of CPU time and 142 s of wall time, before any sign-off starts. A
schedule of these runs in the order signoff takes the rows, with every run sharing the 8 cores
equally, gave 22.4 minutes for the three sign-offs side by side (each with its default of one
worker a core) and 26.8 minutes one after another, with pwd at 56 s and tails at 54 s a run.
Giving piadif 6 workers and the others 2 each gave 26.2 minutes, because piadif then leaves cores
idle once the small configurations end. The shorter pwd and tails runs take 10 CPU-minutes off
the total, or about 1.2 minutes of wall time on 8 cores. The schedule was not worked out again,
so with ``make test`` and the layout .ci/run comes to about 24 minutes, and the aim of 15 minutes
is not reached. The trip bench's 150 locked samples are the largest part, then prbs and enable.

These per-run times agree with the second release's CI, which gave prbs 797 s to 1132 s a corner
for 16 common modes with the 20 ps step. The same CI recorded 128 CPU-minutes in all, which is
less than its prbs and trip benches alone would take at these per-run times, so that total
should be taken with care.

Recorded runs outside CI
------------------------

``make prbs-grid`` runs PRBS-7 on the whole 50 mV grid (0.1 V to VDD - 0.1 V, the top end always
included) at the five locked corners, with its results in ``build/prbs_grid/spec``. No row holds
it, and it is run on the final cells of each release.

On this release's cells (the output gate's release bleed was then 16 um long, which no bench with
EN high can see) every one of the 165 common modes gave no error: 33 at tt, 29 at ss_cold and at
ss_hot, and 37 at ff_cold and at ff_hot. The delay at +-100 mV ran from 1.240 ns to 1.355 ns at tt,
1.277 ns to 1.329 ns at ss_cold, 1.452 ns to 1.574 ns at ss_hot, 1.108 ns to 1.200 ns at ff_cold
and 1.285 ns to 1.520 ns at ff_hot, and the supply current at tt from 0.878 mA to 1.225 mA. The five
corners ran side by side (``make prbs-grid JOBS=5``) next to the mismatch records and other runs,
and took 37 minutes (ss_hot) to 49 minutes (ff_cold) of wall time on the crowded machine.
