Hysteresis floor at ff, -40 C
=============================

**Seen.** The row hysteresis_floor fails at ff_cold once the cells gain devices, because every
fixed-seed sample then draws its mismatch anew. On the released cells, with the output hold,
sample 19 of the locked 30 keeps 3.7 mV at the top common mode (``signoff sim
signoff/piadif.toml trip --corner ff_cold --samples 30``, drawn core, run on the first hold
timer, which has the same devices). The runs below were made on the cells with the output hold
and the longer tails of the failure note on the dead band, which were not kept. There the row
fails the same way: sample 29 of the locked 30 keeps 5.1 mV to 5.3 mV at five trip common modes and 2.9 mV at the top
one (``signoff sim signoff/piadif.toml trip --corner ff_cold --samples 30``, drawn core). Over the
same 30 samples the least hysteresis of a sample has a mean of 15.0 mV and a sigma of 5.6 mV.
In 150 samples (``signoff sim signoff/piadif.toml trip --corner ff_cold --samples 150``, drawn
core) it has a mean of 15.4 mV and a sigma of 4.8 mV. Sample 29 is the only one under 5 mV, the
next is at 7.2 mV, and 20 are under 10 mV. A normal distribution of that mean and sigma would
put 1.5% of parts under 5 mV.

The dip at the top common mode is now small. With no mismatch the hysteresis at ff_cold is
16.9 mV at CM 0.1 V and 15.9 mV at the top, and at ss_hot it is 31.2 mV to 38.5 mV with the
largest at the top (``signoff sim signoff/piadif.toml trip --corner C --samples 0``, drawn
core). Mending the dip alone would give at most about 1 mV at ff_cold, so the floor needs less
spread. The whole range cannot simply move up either, because ss_hot has only 1.5 mV left under
40 mV.

**Cause.** We moved the threshold of one device at a time by 2 mV (an ``alter`` of its delvto in
a scratch copy of the trip deck, schematic core, ff_cold, no mismatch otherwise) and scaled the
change of hysteresis by the kit's VT sigma for that device (see Matching and hysteresis). The
decks were run by hand and not kept. XMDB and XMXB were taken equal to their twins. Besides the
four latch devices, the bias lines that set the fold currents turned out to matter as much:

.. list-table::
   :header-rows: 1

   * - Device
     - Block
     - CM 0.8 V (mV)
     - Top CM (mV)
   * - XMPFD, diode of the fold sources
     - piadif_bias
     - 1.7
     - 2.0
   * - XMDA, XMDB, latch diodes
     - piadif_core
     - 1.7 each
     - 2.0 each
   * - XMXA, XMXB, latch cross-coupled devices
     - piadif_core
     - 1.5 each
     - 1.9 each
   * - XMNB, diode of the VBN line
     - piadif_bias
     - 1.4
     - 1.6
   * - XMNPF, VBN units feeding XMPFD
     - piadif_bias
     - 1.3
     - 1.5
   * - XMPNF, XMPN, VBP units feeding VBNF and VBN
     - piadif_bias
     - 1.0 each
     - 1.1, 1.2
   * - XMNFD, diode of the fold sinks
     - piadif_bias
     - 0.8
     - 0.8
   * - XMPTRD, XMTR, tracking mirror
     - piadif_fold
     - 0
     - 0.7, 0.4

These are one-sigma shares. Every other device we tried gives less than 0.4 mV. The bias
devices do not move the offset, but they move the standing current of both latch halves
together, and the hysteresis follows that current closely. The fold sources 3% wider gave
1.0 mV more at CM 0.1 V and 1.3 mV more at the top (trip bench, drawn core, ff_cold, on a scratch
copy). The standing current is the difference of the fold source (220 uA) and the fold sink
(200 uA less the PMOS pair's share), so a small error in either line is a large error in the
100 uA left for the latch. The bias devices together come to about 3.0 mV of sigma at CM 0.8 V,
against 3.2 mV for the latch.

First attempt
-------------

The fold sources and their diode at L = 0.7 um and the tracking sources and their diode at
L = 1 um, all at their widths, took the ff_cold range to 16.4 mV to 17.8 mV (trip bench, drawn
core, no mismatch). On the locked 30 samples the least hysteresis rose from 2.9 mV to 3.2 mV,
and its sigma fell from 5.6 mV to 5.2 mV. The headroom bench at ss_cold
(``signoff sim signoff/piadif.toml headroom --corner ss_cold --schematic``) gave the tracking
sources 31 mV and the fold sources 38 mV of saturation margin, against 69 mV and 73 mV before.
Not kept, since it gives little and costs these sources more than half of their margin.

Second attempt
--------------

The VBN line and both fold lines at four times their area and current, at the same densities and
ratios: XMPN and XMPNF at 160 um, XMNB and XMNPF at 40 um (eight 10 uA units), XMPFD at four
fingers (37.8 um), XMNFD at four fingers (28.8 um), and the replica cascodes XMNPC, XMPFC and
XMNFC four times wider. The core and the fold are unchanged. Each new size was run in plain
ngspice with the model checks on, with the kit's combined library at tt, ss, ff, sf and fs, and
none stops with a fatal check (the PMOS cascode at 16 um gives the same warning at ff, "A2 is
larger than 1", as the fold's own cascodes at 30 um and 8 um).

All figures below are with the drawn core, from ``signoff sim signoff/piadif.toml BENCH --corner
C`` with ``--samples 0`` for the nominal rows and ``--samples N`` for the mismatch rows, run on a
scratch copy of the project with the changed bias cell. The figures before come from the same
commands on the cells with the tail change, except those named below the table.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - Second attempt
   * - Hysteresis, ff_cold (mV)
     - 15.9 to 16.9
     - 15.8 to 16.7
   * - Hysteresis, ss_hot (mV)
     - 31.2 to 38.5
     - 31.4 to 38.8
   * - Hysteresis, ff_hot (mV)
     - 21.6 to 29.5
     - 21.4 to 29.3
   * - Hysteresis, tt and ss_cold (mV)
     -
     - 22.5 to 25.7, 20.1 to 28.6
   * - Least hysteresis of a sample, 30 samples, ff_cold (mV)
     - 2.9
     - 4.2
   * - Its mean and sigma, same 30 samples (mV)
     - 15.0, 5.6
     - 15.0, 4.7
   * - Hysteresis sigma at CM 0.8 V and at the top, same 30 samples (mV)
     - 5.0, 6.0
     - 4.0, 5.1
   * - Least hysteresis of a sample, 150 samples, ff_cold: mean, sigma, least (mV)
     - 15.4, 4.8, 2.9
     - 15.3, 4.1, 4.2
   * - Samples under 5 mV, under 10 mV, of 150
     - 1 (0.7%), 20 (13%)
     - 1 (0.7%), 12 (8%)
   * - Delay, ss_hot and ss_cold (ns)
     - 1.445, 1.373
     - 1.451, 1.380
   * - Spread, ff_hot and ss_cold (ps)
     - 286, not run
     - 286, 265
   * - Pulse-width distortion, ff_cold (ps)
     - 31.1
     - 26.5
   * - Pulse-width distortion, ss_cold (ps)
     - 40.8
     - no value (drawn core), 34.0 (schematic)
   * - Tail sum, ss_cold
     - 0.825
     - 0.827
   * - Supply current, tt (mA)
     -
     - 1.302

The delays, the spread, the pulse-width distortion at ff_cold and the tail sum before are those
recorded when the tail change was made, without the output hold. The other figures before were
run on those cells. Only sizes changed, so every device keeps its draw on the locked seeds, scaled
by its new area, and the two columns compare part by part. In the 150 samples the one part under
5 mV is sample 29 again, now at 6.4 mV to 6.7 mV at five common modes and 4.2 mV at the top, and
the next is at 7.4 mV. A normal distribution of the new mean and sigma would put 0.6% of parts
under 5 mV. The worst trip point of the 150 is 25.6 mV, against 26.1 mV before.

The pulse-width distortion at ss_cold gave 47.7 ps at CM 0.1 V, and at CM 1.5 V the transient
stopped at 99.998 ns with "Timestep too small", 2 ps before the last point of the pattern file,
so the row gets no value. The same cells with the schematic core give 34.0 ps (27.2 ps as
recorded when the tail change was made). Not run: the worst trip point with 30 samples at ss_hot
and ss_cold, and core_hysteresis, whose core is unchanged.

**Outcome.** Not kept. The second attempt removes about a third of the hysteresis variance at
ff_cold and takes the parts under 10 mV from 20 to 12 of 150, for 6 ps to 7 ps of delay and
180 uA more supply current. But the locked 30 samples still hold one part at 4.2 mV, so the row
stays failed, and the aim of about 7 mV for the least of the 30 would need the latch's own spread
reduced too, which costs delay where ss_hot has 50 ps left. The pulse-width distortion at ss_cold
also loses its value on the drawn core. The stop itself looks like a numerical hazard at the end
of the pattern file rather than a fault of the circuit, but a row without a value fails. The bias
lines are the first step for a later attempt, once that bench runs to its end.

On those cells, with the first hold timer, the enable bench at tt found no enable time at CM
0.9 V and 1.7 V and 18 zeros read as ones at CM 0.1 V (``signoff sim signoff/piadif.toml enable
--corner tt``), before and after the second attempt. That is one of the reasons why the tail
change was not kept.
