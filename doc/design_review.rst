Design review
=============

The plan of Piadif was read before any design work by reviewers who had no part in it and who
got only the specification and the plan. They worked concrete cases through it and reported the
faults that they could show. The plan was fixed before the first circuit. The table below keeps
each finding, the fix and the test or run that covers it. Where a covering run is not built yet,
the item stands in signoff/pending.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The standing current in HA and HB was 2 I_F - I_N + I_P, 500 uA at CM 0.1 V and 100 uA at
       1.7 V. A diode and cross-coupled load trips at a fixed current ratio, so the hysteresis
       spread by 8.5 over common mode, more than the 4:1 window of the two hysteresis rows.
     - blocks the specification
     - Fold sources carry a fixed part plus a copy of the switched NMOS tail, so the standing
       current is constant over common mode. Hysteresis centred near 19.5 mV at tt.
     - trip bench at CM 0.1, 0.6, 0.7, 0.8, 0.9 V and VDD - 0.1 V at every corner
       (hysteresis_min, hysteresis_max); prbs.standing_ua at every grid point and
       prbs.standing_ratio
   * - 2
     - With the whole tail on the NMOS pair, +-100 mV steered more current to one side than the
       150 uA fold source. The cascode cut off and one edge lost 0.3 ns to 1.3 ns.
     - blocks the specification
     - Top fold sources track the switched tail and keep a 220 uA floor. Bottom sinks carry
       1.25 I_T.
     - delay, spread and pwd at CM VDD - 0.1 V
   * - 3
     - The PMOS pair's drains landed on diode-held HA and HB, so at CM 0.1 V and 125 C the pair
       had no VDS.
     - blocks the specification
     - The PMOS pair folds into NMOS sinks held near 0.2 V by NMOS cascodes.
     - prbs (errors_ends) and pwd at CM 0.1 V at every corner
   * - 4
     - At ss, -40 C and 1.6 V the pairs do not overlap, and the 0.2 V grid stepped over the
       dead band.
     - likely miss
     - Low-density pairs, 0.1 V tails, wells tied to the common sources, grid points every 50 mV
       from 0.5 V to 0.9 V, trip points at 0.6, 0.7 and 0.8 V.
     - spread and prbs at ss_cold (`make ss-cold`, first circuit, schematic): 282 ps of spread and
       no bit errors at any of 14 common modes; both run in CI at ss_cold on the drawn core now
   * - 5
     - The model's delay was fitted from one amplitude, one equation in two unknowns, with no
       common-mode term.
     - likely miss
     - Fit at +-50 mV and +-200 mV at each compared common mode, compare at +-100 mV.
     - model bench (model_delay)
   * - 6
     - The trip row by slow transients cost 5.3 CPU hours against the 4 that CI allows.
     - likely miss of the CI time
     - Trip points by a coarse ramp within one ngspice start, flip-flop unclocked.
     - CPU time of each bench at tt in the README; CI wall time
   * - 7
     - The supply split summed to 810 uA, not the stated 0.9 mA, and ignored common mode.
     - margin
     - Split restated at the worst common mode.
     - prbs.idd_ma at every grid point at tt (supply_current)

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At ss, -40 C and 1.6 V a switch reference of VGS_N + 0.1 V puts the switch's source at
       1.56 V, so the PMOS tail has 0.04 V and the NMOS tail, its copy, is short over the whole
       upper common-mode range.
     - blocks the specification
     - The switch reference is a replica of the PMOS pair's upper limit: a PMOS diode at the
       switch's density and 0.1 V of poly drop below it (MREP, RREF), so the switch's source
       never rises above VDD - 0.1 V. The replica's body is at its source, as the switch's is.
     - the project's own row tail_sum (bench tails): the two pairs' currents over common mode
       at every corner; spread and prbs at ss_cold, outside CI
   * - S2
     - Replacing ff at -40 C by a crossing corner that missed would leave ff, 1.98 V, -40 C
       unchecked, and that is the corner with the least hysteresis margin.
     - process
     - All five locked corners stay. A crossing that misses is mended and kept as an extra row
       of the project's own configuration, or listed as unmet.
     - the crossing runs outside CI (`make crossings`, Crossings) and signoff/crossings.toml

Changes made while building
---------------------------

These changed the architecture after the review, so the same kind of cases were worked through
them. Each has a failure note in doc/failures.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The latch pulls its low node to 0.03 V to 0.1 V. An NMOS cascode draining from HA or HB
       then has no VDS, FP collapses, the flip waits for FP to recharge, and the hysteresis
       halves at high common mode.
     - blocks the specification
     - The NMOS cascodes drain into FN1 and FN2, which stay near VDD - 0.3 V. Checked at ss,
       -40 C, 1.6 V (a DC operating point run by hand on the schematic): FN 1.28 V to 1.40 V, FP 0.14 V to 0.18 V, both
       cascodes saturated with the latch node at 0.03 V.
     - trip (hysteresis_min over common mode), delay and spread
   * - C2
     - The NMOS pair's gm/ID is 1.5 times the PMOS pair's, so the hysteresis fell by a third
       where the NMOS pair works.
     - likely miss
     - 290 Ohm poly resistors in the NMOS pair's sources. Both tails still carry the whole I_T.
       The drop of 21 mV costs the NMOS pair that much headroom at low common mode, where the
       PMOS pair carries the tail.
     - trip at every corner; spread at ss_cold
   * - C3
     - The output mirror's PMOS diode turned fully off, so one output edge lagged the other by
       235 ps at ss, -40 C and 1.6 V.
     - blocks the specification
     - A 5 uA standing current in the diode.
     - pwd at every corner
   * - C4
     - A diode and cross-coupled latch that carries the whole standing current needs a width
       ratio close to its offset of about 1.1, so its hysteresis is a small difference and moves
       with every mV of latch VT.
     - likely miss
     - A 10 uA bleed from the VBN line on each latch node (XMBA, XMBB in piadif_fold) takes part
       of the standing current past the latch. Worked through: on the low node the bleed falls
       into triode with the node at 0.02 V to 0.1 V and takes what is left, so the low state
       holds, and its own mismatch moves the offset by 0.4 mV to 0.6 mV (one sigma).
     - trip at every corner, with 30 samples (hysteresis_floor, trip_point)
   * - C5
     - A triode PMOS set FN's distance from VDD, 0.25 V cold and 0.43 V hot, so either the fold
       sources or the NMOS pair at the top common mode lost saturation.
     - likely miss
     - A poly resistor (XRPC) in the cascode replica's stack gives 0.27 V at the line's 10 uA at
       every corner. Worked through at ss_cold CM 0.1 V (fold sources), ss_hot CM 0.1 V (PMOS
       cascodes under a latch node at 1.04 V) and ff_hot CM 1.88 V (NMOS pair).
     - headroom bench at the five corners
   * - C6
     - The fold source line's NMOS mirror sat at VBPF, 0.37 V cold and 1.03 V hot, so channel
       length modulation moved the fold sources by 10% against the sinks over the corners, and
       the standing current in HA and HB with them.
     - margin
     - An NMOS cascode at VCN (XMNPC in piadif_bias) holds the mirror's drain near the fold
       nodes' level. The line is 18 uA, so the fold sources take 12 fingers for 220 uA.
     - trip at every corner (hysteresis_min, hysteresis_max)

Review of the first circuit
---------------------------

The first circuit was measured as it landed, on the schematic, at the locked corners, at eight
crossings and with 300 mismatch samples at ss_hot and ff_cold. The findings and what became of
them are below. Unless a row says otherwise, the figures after the fix come from the drawn and
extracted core in the receiver, with the other blocks on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Input offset sigma 9 mV to 11 mV at every corner; in 300 samples the worst trip point
       passed 45 mV in 7 at ss_hot and 2 at ff_cold. Fold sinks, fold sources, tracking sources
       and the latch made over 90% of it.
     - likely miss
     - Fold sinks at L = 1 um (twenty times their area), fold sources at L = 0.35 um (twice
       their area), the fold source line cascoded so that it tracks the sink line, the latch at
       L = 0.4 um. The offset sigma is now 4 mV to 7 mV and the worst trip point of 30 samples
       20.7 mV to 35.2 mV over the corners.
     - trip_point at every corner; the 300-sample runs at tt, ss_hot and ff_cold in Matching and
       hysteresis (largest 40.8 mV, none over 45 mV)
   * - R2
     - The hysteresis moved 1.16 mV per mV of VT difference in the latch and ran from 0.01 mV to
       60 mV under mismatch; nothing judged a part that lost its hysteresis.
     - blocks a usable product
     - Latch at L = 0.4 um and about 0.25 V of overdrive in two wide fingers a device, with a
       10 uA bleed on each latch node. The latch's share of the hysteresis spread fell by about
       a factor of three. The project's own row hysteresis_floor holds every sample to 5 mV. It
       misses at ff_cold, where one of the 30 samples keeps 3.8 mV and 7 stay under the
       specification's 10 mV. With 300 samples at ff_cold, 12 keep less than 5 mV, so the floor
       stays open, with its attempts in the failure note on the hysteresis floor.
     - hysteresis_floor (own row, 30 samples at every corner, pending); Matching and hysteresis
   * - R3
     - 9.55 mV of hysteresis at fs, -40 C, 1.6 V, CM 0.7 V, and about 10.5 mV at the two ff
       crossings at 1.6 V.
     - misses a row at a crossing
     - The resized latch raised the hysteresis there; the crossing run on the drawn core is in
       Crossings, and each case that missed is a row of signoff/crossings.toml.
     - signoff/crossings.toml, run by CI; make crossings
   * - R4
     - Saturation margin under 50 mV on the fold sinks, fold sources, PMOS tail, NMOS pair at
       ff_hot and the NMOS tail at ss_cold.
     - margin
     - FP raised by 40 mV (XMNCR), FN held 0.25 V to 0.3 V below VDD by a poly drop in place of
       a triode PMOS. Every device meant to be saturated keeps 50 mV at every
       corner but the two tails at ss_cold (NMOS tail in the dead band, PMOS tail at the top
       common mode), which belong with tail_sum.
     - headroom bench, run on the schematic at the five corners and recorded in Headroom
   * - R5
     - Pulse-width distortion 108 ps to 109 ps at ff_hot, because the rise and fall paths of
       the output converter differ by one mirror.
     - margin
     - PMOS mirror at L = 0.25 um, a larger standing current in its diode, and a mirror ratio
       that centres the distortion. At most 45 ps at every corner.
     - pwd at every corner; failure note on the output paths
   * - R6
     - prbs and tails read core devices by name; a PRBS run that stopped early could print 0
       errors.
     - measurement
     - Currents read in piadif_fold; the patterns run ten bits past the last counted bit; the
       count fails when the transient ended before its last sample.
     - prbs and tails on the drawn core; the project's tests of errors.inc
   * - R7
     - No figure for the time from EN to good data or for the disabled current. On the drawn
       core, OUT read up to 18 zeros as ones after EN rose, because EN rising kicks the switch
       reference above VDD and the NMOS tail starves until it comes back.
     - missing figure
     - The enable bench, with the project's own rows enable_time (200 ns at most),
       disabled_current (1 uA at most), disabled_output and enable_false_ones. An output hold in
       piadif_bias keeps OUT low until the switch reference has come back.
     - enable bench at every corner; Enable; failure notes on the false ones and the hold timer
   * - R8
     - delay and spread took the first crossing of VDD/2 in either direction.
     - measurement
     - Each edge is timed in its own direction, and a point fails when OUT did not start on the
       other side.
     - delay and spread; the project's tests of edge.inc

The macro has no feedback amplifier and no self-biased block. IREF feeds the bias, and the
replica stacks that set the cascode levels and the switch reference are open loop, so no
stability or start-up row applies.

Review of the first release
---------------------------

The first release was measured as it landed, with the core drawn, at the five locked corners, at
more crossings and under stimulus that the benches do not use. The findings below are the ones
that missed a row or left a margin. The fixes are in this release, each with the run that covers
it. Figures after the fix are from the drawn and extracted core with the other blocks on the
schematic, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Hysteresis 9.11 mV at ff, -40 C, 1.6 V, low res and cap, and 41.5 mV at ss, 125 C,
       1.98 V, high res and cap, on a grid of 0.1 V steps; the trip bench's six common modes
       missed where the extremes lay.
     - misses a row at a crossing
     - The standing current in the latch holds its ratios over the corners, and a bleed line
       takes less of it where the input transconductance is high (failure note on the
       hysteresis spread). The trip bench's common modes follow the extremes of the fine grid.
     - hysteresis_min at ff_cold_1v6_low and hysteresis_max at ss_hot_1v98_high in
       signoff/crossings.toml; the fine-grid run in Matching and hysteresis
   * - F2
     - EN rising at ss, -40 C, 1.98 V: VREF peaked at 2.94 V, forward-biasing the drains of
       XMCR and XMREP into their n-wells; EN falling pushed FP1 0.24 V under VSS.
     - reliability
     - A start clamp holds VREF near VDD while the tail starts; clamps released in order, code
       legs and the output gate without floating nodes; EN driven from a standard cell in the
       bench (Enable; failure notes 21 and 24).
     - over_vdd, under_vss and device_stress at every corner and at ss_cold_1v98_high; the last
       still misses at the 1.98 V corners (pending)
   * - F3
     - With wire loads inside piadif_out the delay at ss_hot became 1.517 ns.
     - likely miss once drawn
     - Estimated loads on every internal net of the output and the fold, and between the
       blocks for a fold drawn beside the core. The output mirror is turned round so that OUT
       is the NOR of OX and ENB with no inverter between, and the latch runs at L = 0.3 um with
       short bleeds. The delay is now at most 1.423 ns (ss_hot); the aim of 1.30 ns is not met,
       because 0.47 ns of it passes before the fold nodes cross (Delay breakdown in the
       datasheet).
     - delay at every corner and at the crossings; the breakdown bench
   * - F4
     - Hysteresis under mismatch reached 53.1 mV at ss_hot in 30 samples.
     - margin
     - None beyond F1; the worst trip point bounds the sum.
     - trip_point
   * - F5
     - The NMOS tail in triode at ss_cold in the dead band, the PMOS tail at 21.5 mV of margin
       at the top common mode; the tail sum 0.69.
     - margin
     - The tails at L = 1 um and the PMOS pair twice as wide (failure note on the dead band):
       tail_sum now meets 0.8 at every corner and both cold crossings. The NMOS tail keeps
       -26 mV at ss_cold, CM 0.5 V, where it carries about 1 uA with SN near 10 mV, and no
       hand-over that keeps the tail sum gives it 50 mV (Headroom).
     - tail_sum at every corner, sf_cold and fs_cold; the headroom run

Review of the latch-current plan
--------------------------------

The first plan for F1 made the latch current follow the input transconductance with a replica
transconductor: a scaled copy of both pairs, weighted by copies of the two tail currents, whose
gates differed by a 40 mV poly drop, feeding its output into the fold-source line. One reviewer
who had no part in it worked it against the specification before it was built, with the cells
and the kit's figures, and reported the cases below. A scratch copy of the plan, run with the
drawn core before the report came back, gave 54.8 mV to 63.8 mV at ss, 125 C, 1.98 V, high res,
and the measurements in the failure note on the hysteresis spread then showed that the standing
current, not the transconductance, set most of the spread. The plan was dropped.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P4
     - With hysteresis sigma of 5.3 mV to 5.9 mV, a nominal floor of 14 mV leaves about 3.4 mV
       in the least of 30 samples.
     - likely miss of an own row
     - Nominal floor above 17 mV. The built change gives 17.0 mV at the least over the locked
       corners, and the least of 30 samples is 6.8 mV at ff_hot (12.4 mV at ff_cold). Over the
       crossings the least nominal hysteresis is 12.6 mV (ff, 125 C, 1.6 V, high res), where no
       mismatch row applies.
     - hysteresis_floor at every corner
   * - L1
     - The PMOS replica's gate chain of two PMOS drops needs 1.67 V to 2.32 V at ss, -40 C, so it
       does not fit at 1.6 V; at CM 0.1 V the hysteresis would fall to about 9 mV at ss_cold.
     - blocks the specification
     - Plan dropped. The built bleed line needs one VGS.
     - headroom run
   * - L2
     - The replica drains on VBPF, which sits at 0.39 V at ss, -40 C, 1.6 V and 1.08 V at ff,
       125 C, 1.98 V, so one replica device runs reversed.
     - blocks the specification
     - Plan dropped. No new device lands on VBPF.
     - headroom run
   * - L3
     - The replica gives 114 uA of extra fold current at tt, not 50 uA, for a hysteresis near
       40 mV.
     - blocks as written
     - Plan dropped; the scratch copy gave 33.5 mV to 40.4 mV at tt.
     - failure note on the hysteresis spread
   * - L4
     - The 40 mV drop is IREF times poly, 0.81 to 1.29 of its tt value over the corners, in the
       direction in which the hysteresis already rose.
     - likely miss
     - The built bleed uses a VGS over poly, which falls as the poly resistance rises, so the
       poly corner now pulls the hysteresis the other way.
     - hysteresis_min and hysteresis_max at the two crossings
   * - L5
     - The tail copies do not see what the tails deliver at the top common mode and in the
       dead band.
     - likely miss
     - The built change mirrors the PMOS tail from the master line directly and makes the
       tracking copy 4% wider for the tail's loss at the top common mode. The NMOS tail's copy
       still runs about 8% short at -40 C and 1.6 V, and the bleed line makes up for it there.
     - trip at every corner over common mode
   * - L6
     - Supply 78 uA more at tt, not 60 uA to 70 uA.
     - margin
     - The bleed line costs 20 uA.
     - supply_current
   * - L7
     - The bias lines keep their half of the hysteresis sigma.
     - margin
     - The sink line is now a copy of the source line, so only one line sets their
       difference.
     - hysteresis_floor at every corner

Review of the latch-current change
----------------------------------

The change as built (the sink line copied from the fold-source line, the PMOS tail and the master
line at L = 1 um with the tail on VBP, cascodes on the switch diode and the tracking copy, the
bleed line, the latch at L = 0.3 um) was read by a second reviewer who had no part in it, against
the specification and with runs of the project's benches on a copy of the cells. The findings
and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The PMOS tail's 640/1 gate on VBP made VBP settle 70 ns after EN at ss_cold and the output
       hold end 193 ns after it, so the enable bench's delay window overlapped the hold and
       enable_time, disabled_output and enable_false_ones printed 999 at ss_cold; 175.7 ns at tt.
     - blocks own rows
     - The tail's diode moved to piadif_bias with code legs of its own from IREF, at twice the
       master's units, and the master line went back to L = 0.5 um. The enable time is now
       87 ns to 112 ns over the five corners and the ss, -40 C, 1.98 V crossing.
     - enable_time, disabled_output and enable_false_ones at every corner and at
       ss_cold_1v98_high
   * - B2
     - The nodes between the new cascodes and the switch diode and tracking copy floated while
       disabled and went 310 mV to 362 mV under VSS when EN fell.
     - blocks own rows
     - The cascodes were taken out: one on VCN sat in triode in the hand-over when hot, and the
       hysteresis on the fine grid moved by under 1.5 mV without them.
     - under_vss and device_stress at every corner
   * - B3
     - The bleed comments gave 50 kOhm and 3.2 times the line; the resistor is 56 kOhm at its
       0.5 um width and the bleeds carry 4.3 times the diode, because they sit at HA's 1 V against
       the diode's 0.72 V, so the bleed follows HA's level as well.
     - wrong claim
     - Comments corrected. The bleeds stay at L = 0.25 um, which took capacitance off HA and HB;
       longer bleeds at the same ratio would follow VBL/RBL more closely.
     - the fine-grid run in Matching and hysteresis
   * - B4
     - RBL is a fixed resistor, so at code 0 the bleed line's 10 uA is less than VBL/RBL and the
       bleed turns off (19.9 mV to 26.0 mV at ss, 125 C, 1.98 V, high res, code 0, schematic);
       the datasheet said that every bias current scales with the code.
     - wrong claim
     - The datasheet says so now. Code 0 does not hold 400 Mb/s at any corner in any case
       (Bias codes).
     - datasheet, Connecting the macro
   * - B5
     - At ss_cold the PMOS tail keeps 23.4 mV and the tracking sources 46.4 mV of saturation
       margin; on the built version the switch diode's cascode was in triode at ff_hot.
     - margin
     - The cascode is gone. The tails and tracking sources at ss_cold stand in signoff/pending
       under the project's key headroom.
     - the headroom run
   * - B6
     - The start clamp's comment gave VREF at most 0.35 V above VBP in operation; it is 0.406 V
       at ff_hot.
     - none
     - Comment corrected.
     -

What held, from the reviewer's runs on that version: the hysteresis on the fine grid stayed
between 19.4 mV and 31.9 mV at sf and fs at both temperatures and at the other crossings, the
least hysteresis of the 30 locked samples at ff_cold was 14.9 mV and the worst trip point
30.1 mV there, the supply current at tt is about 1.13 mA, and no node of the change is
self-biased: the bleed line is a set current into a diode and a resistor in parallel.

Review of the second release
----------------------------

The second release met every locked row at the five corners with the core drawn. One reviewer
who had no part in it read the cells and benches against the plans for drawing the macro and
adding the failsafe flag, ran the delay bench at ss_hot with each planned change on a scratch
copy, and ran the delay bench at ten crossings, 300 samples of the trip bench at ss_cold and
ff_hot and stimulus that the benches do not use. The findings, Q1 to Q9, and what this release did
with each are below. Figures after the fix come from the drawn and extracted core with the other
blocks on their schematics, and name their run.

.. list-table::
   :header-rows: 1
   :widths: 4 36 10 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - A failsafe tap of one 15 um finger of XMPC on each fold node takes a third of each side's
       current from the latch: 1.733 ns at ss_hot; a fifth gives 1.568 ns.
     - blocks the delay row once the detector lands
     - The delay was bought first (Q2, Q5, Q8 below): 1.265 ns at ss_hot and at most
       1.288 ns over the locked corners and crossings, against a detector budget of
       40 ps. The detector itself is not built.
     - open until the failsafe detector lands; its delay bench with and without the detector
   * - Q2
     - 5 fF between HA and HB, which the estimated loads left out, took the delay at ss_hot to
       1.527 ns.
     - likely miss once drawn
     - The top level's loads are those of the planned routing: 4 fF from HA and from HB to VSS
       beside a VSS shield, and 1 fF between them where they leave it. The output mirror is
       faster (failure note on the output mirror's gain).
     - delay at every corner and at fs_hot and ss_hot_1v98_high in signoff/crossings.toml
   * - Q3
     - A tap's share of FN changes with the latch state by 15 mV to 18 mV of input.
     - likely miss of the failsafe threshold row
     - The threshold bench will approach each polarity from both latch states.
     - open until the failsafe detector lands
   * - Q4
     - prbs took 13 to 19 minutes a corner and set CI's wall time.
     - likely miss of the CI aim
     - prbs runs the 0.2 V grid and both ends with a largest step of 50 ps (0.85 ps of delay and
       no error apart from the 20 ps step at ss_cold); the 50 mV points of the hand-over are the
       handover bench at ss_cold; the three configurations sign off side by side; tails ramps
       instead of sweeping and pwd steps at 30 ps (CI time and the benches' steps). CI took
       22.8 minutes of wall time, against the aim of 15 minutes (pending).
     - the CI run in the README; the handover row; `make prbs-grid`, recorded
   * - Q5
     - The delay at fs, 125 C, 1.98 V, low res (1.4446 ns) and at ss, 125 C, 1.98 V, high res
       (1.4439 ns) exceeded every locked corner, and no row watched them.
     - margin, unwatched
     - Delay rows at both crossings in signoff/crossings.toml: 1.288 ns and
       1.254 ns.
     - delay at fs_hot and ss_hot_1v98_high
   * - Q6
     - One sample of 300 at ff_hot kept 4.14 mV of hysteresis.
     - margin of an own row
     - Larger bleeds in two fingers (failure note on the offset tail); 300 samples at ff_hot on
       the final cells keep at least 7.98 mV, none under 5 mV.
     - hysteresis_floor; `make mismatch`, recorded
   * - Q7
     - HOLD ended inside a one at ff_hot and sf at 125 C, 1.98 V, and the late first rise was read
       in the next zero.
     - misses an own row
     - The output gate opens after HOLD only while the latch holds a zero (Enable, Output gate
       release). The enable bench moves EN across a bit in quarter-bit steps at CM 0.9 V and reads
       no false one at any phase.
     - enable_false_ones at every corner and at ss_cold_1v98_high
   * - Q8
     - Rise and fall delays at ±100 mV parted by 131 ps at ff_hot, 109 ps at sf, 125 C, 1.98 V and
       116 ps at ss, 125 C, 1.98 V, high res.
     - margin
     - The two paths of the output mirror are balanced by XMOA's four fingers against a PMOS
       mirror of gain 2.5: pwd at most 57.6 ps at the locked corners and
       78.8 ps and 37.5 ps at the two crossings.
     - pwd at every corner and at sf_hot and ss_hot_1v98_high
   * - Q9
     - 300 samples at ss_cold gave a worst trip point of 42.56 mV, offset sigma 6.63 mV.
     - margin of a locked row at 300 samples
     - Fold sources at L = 0.5 um, larger bleeds and wider source resistors (failure note on the
       offset tail): 38.22 mV at ss_cold and 33.21 mV at ff_hot in 300 samples
       of `make mismatch`.
     - trip_point; `make mismatch`, recorded

Q1 and Q3 stay open until the failsafe detector is built. The two new circuits of this release,
the output gate's release and the tail start clamp, implement fixes that the plan already carried
(Q7, and Enable without over-stress). One reviewer who had no part in them read them and ran short
decks on a scratch copy (operating points with EN high and low at ff_hot, short EN pulses and a
supply ramp with EN tied high at tt, a lane idling at a one at every corner) after they were built.
The findings are below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - A lane held at a one through EN rising was read high only 214 ns to 233 ns after EN,
       because the bleed that releases the gate took 100 ns to 158 ns after HOLD.
     - likely miss of the datasheet's enable time for an idle lane
     - The bleed is 6 um long instead of 16 um: 49 ns to 60 ns after HOLD, and the one is read
       141 ns to 175 ns after EN (failure note on the output gate's operating point).
     - a deck with the lane held at a one, recorded in that note
   * - G2
     - At bias code 0 the same lane is read 380 ns to 408 ns after EN, because the hold and the
       bleed both scale with the code.
     - margin
     - None beyond G1 (267 ns to 322 ns now); the datasheet gives the figure. No row is held at
       code 0.
     - datasheet, Enable and disable
   * - G3
     - The start clamp XMSC sees SP 125 mV over VDD at ss, -40 C, 1.98 V when EN falls (2.105 V
       from SP to VSS), and the enable bench did not check that pair; nor VBNF against VCP
       (2.035 V at ff_hot).
     - check gap in a row already open
     - Both pairs are in the enable bench's list. device_stress stays open at 1.98 V.
     - device_stress (pending)
   * - G4
     - The pending list, the enable note and the datasheet still described the output gate
       before the release; XMOXC's comment claimed more than it does.
     - wrong claim
     - Corrected.
     -

What held: with EN high the gate has its one low operating point at ff_hot, the clamp is off, and
OUT is right at a one and at a zero; with EN low the disabled current is 0.277 uA at ff_hot; EN
pulses of 2 ns and 20 ns under PRBS-7 at ff_hot read no false one; the keeper of the start clamp
carries about an eighth of the tail copy's current at every code, which no mismatch of its small
devices can upset.

Corrections to the documents
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 26 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - Bias codes claimed a steady hysteresis over the codes, yet code 0 exceeds 40 mV at tt.
       The datasheet omitted the termination range and mismatch's effect on pulse-width
       distortion.
     - wrong claim
     - Corrected in the datasheet and Bias codes.
     -
