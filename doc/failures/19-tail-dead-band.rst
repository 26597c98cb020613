Dead band between the tails at ss, -40 C
========================================

**Seen.** The project's row tail_sum gave 0.692 at ss_cold, and 0.786 and 0.790 at sf and fs at
-40 C and 1.6 V, against 0.8 (drawn core, see Crossings). A copy of the tails bench that printed
each tail's current and the voltages of SP and SN showed two losses at ss_cold (schematic, a
deck run by hand and not kept):

* From CM 0.45 V to 0.8 V the switch takes current from the PMOS tail before the NMOS tail has
  room for it. At CM 0.69 V the switch took 94 uA and the NMOS tail passed 65 uA, with SN at
  52 mV. This sets the least sum, 103 uA.
* The PMOS tail gave 148 uA at CM 0.1 V, where its VSD is 0.57 V, and 130 uA from CM 0.8 V up,
  where the switch holds its VSD at 0.1 V. This sets the largest sum.

**Cause.** At ss, -40 C the PMOS pair needs about 0.85 V of VSG and the NMOS pair 0.61 V of VGS
and 21 mV across its source resistors, so with 0.1 V for each tail the pairs need 1.68 V, and no
common mode serves both from 1.6 V (Headroom in the architecture). The tails at L = 0.5 um add
to it, because their output conductance at 0.1 V of VDS costs about 12% of the current.

Low-VT input devices
--------------------

Single-device DC sweeps (W = 10 um, 1 uA, body at source, 0.5 V between drain and source, plain
ngspice decks run by hand and not kept) give these gate voltages:

.. list-table::
   :header-rows: 1

   * - Device
     - ss, -40 C (V)
     - ff, 125 C (V)
   * - pfet_01v8, L = 0.15 um
     - 0.853
     - 0.223
   * - pfet_01v8_lvt, L = 0.35 um
     - 0.494
     - under 0
   * - pfet_01v8_lvt, L = 0.6 um
     - 0.630
     - 0.124
   * - nfet_01v8, L = 0.15 um
     - 0.621
     - 0.394
   * - nfet_01v8_lvt, L = 0.15 um
     - 0.572
     - 0.278

The low-VT PMOS pair (W = 100 um, L = 0.35 um) gave a tail sum of 0.803 at ss_cold, 0.817 at
sf_cold and 0.821 at fs_cold, and both pairs low-VT 0.812, 0.832 and 0.828 (schematic, scratch
copies of the cells run through the tails bench's sweep). The gain is small because the tails'
own output conductance still caps the ratio near 0.88. The kit's VT mismatch coefficient is
10.89 mV um for pfet_01v8_lvt against 5.856 mV um for pfet_01v8, so a low-VT pair of the same
area has nearly twice the VT mismatch, and at L = 0.35 um and the same width its gate area, and
with it the input capacitance, is 2.3 times that of the present pair.

It was not kept, for two reasons. The specification names nfet_01v8 and pfet_01v8 for the
design. And the PMOS pair would lose the bottom of the range at ff, 125 C: at CM 0.1 V its source
sits at 0.377 V against 0.554 V with pfet_01v8, while FP1 and FP2 stay at 0.31 V to 0.33 V, so
the pair keeps 50 mV to 65 mV of VSD and is in triode (the same scratch deck, at +100 mV).

Longer tails and a wider PMOS pair
----------------------------------

The third attempt works on both losses with nfet_01v8 and pfet_01v8 only:

* The PMOS tail (XMPT) is at L = 1 um and 640 um, fed from its own 10 uA diode of the same L
  (XMTD, with the sink XMTS on VBN and the clamp XMCB), so its current falls 7% instead of 12%
  over common mode (141 uA to 131 uA) and the largest sum drops.
* The NMOS tail, its diode and the tracking copy (XMNT, XMSWD, XMTR) are at L = 1 um and twice
  their width, so the tail follows the switch at 0.1 V to 0.3 V of VDS.
* The PMOS pair is twice as wide (20 fingers of 10 um a device), for about 35 mV less VSG at
  ss, -40 C, which moves the hand-over up to where the NMOS pair has room.

On scratch copies, the tails alone gave 0.746 at ss_cold and the wider PMOS pair alone 0.751. A
smaller switch-reference drop (7.5 kOhm) took the longer tails alone to 0.80 but cost the PMOS
tail its headroom at the top common mode, and with the wider pair the 10 kOhm drop was better. A
switch and replica at L = 0.3 um or 0.5 um changed nothing, and widening the NMOS pair as well
gave 0.856 at ss_cold but 0.13 ns more delay at ss_hot on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, drawn core
     - After, schematic
     - After, drawn core
   * - ss_cold
     - 0.692
     - 0.828
     - 0.825
   * - sf_cold
     - 0.786
     - 0.880
     - 0.880
   * - fs_cold
     - 0.790
     - 0.887
     - 0.887
   * - tt, ss_hot, ff_cold, ff_hot
     - 0.865 to 0.910
     -
     - 0.943 to 0.971

The schematic figures come from ``signoff sim signoff/piadif.toml tails --corner ss_cold
--schematic`` and ``signoff sim signoff/sweeps/crossings.toml tails --corner sf_cold
--schematic`` (and fs_cold), the drawn-core figures from the same commands without
``--schematic``. The figures before are the README's.

The other rows on the schematic, before and after, each from ``signoff sim signoff/piadif.toml
BENCH --corner C --schematic --samples 0``, the figures before from the same command on the
previous cells:

.. list-table::
   :header-rows: 1

   * - Corner
     - Hysteresis (mV)
     - Delay (ns)
     - Spread (ps)
     - PWD (ps)
   * - ss_cold
     - 20.3 to 32.4, now 19.4 to 27.6
     - 1.244, now 1.235
     - 253, now 231
     - 31.3, now 27.2
   * - ss_hot
     - 31.8 to 36.8, now 30.7 to 37.9
     - 1.253, now 1.272
     - 151, now 198
     - 27.5, now 27.6
   * - ff_hot
     - 21.5 to 31.0, now 22.1 to 29.8
     - 1.119, now 1.091
     - 160, now 220
     - 23.8, now 10.2
   * - tt
     - 22.5 to 25.0, now 22.4 to 25.7
     - 1.110, now 1.104
     - 155, now 198
     - 14.3, now 9.6
   * - ff_cold
     - 15.2 to 17.9, now 16.4 to 17.2
     -
     -
     -

The spread grows at ss_hot, ff_hot and tt because the top common modes at 1.98 V get faster, as
the NMOS tail keeps more of its current there. At ff_hot the fastest edge went from 1.035 ns to
0.987 ns and the slowest from 1.195 ns to 1.207 ns. On the schematic the tails alone gave most of
that growth (200 ps at ff_hot) and the wider pair alone little (169 ps).

With the drawn core the delay is 1.373 ns at ss_cold and 1.445 ns at ss_hot (1.381 ns and
1.410 ns before), the spread 257 ps at ss_hot and 286 ps at ff_hot (169 ps and 204 ps before),
and the pulse-width distortion 40.8 ps at ss_cold and 31.1 ps at ff_cold (40 ps and 50 ps
before), each from ``signoff sim signoff/piadif.toml BENCH --corner C``.

The drawn core with the wider pair passes ``signoff run signoff/piadif_core.toml`` (SIGNOFF
PASS: DRC clean, LVS match, core_hysteresis 22.5, 19.9, 31.2, 15.9 and 21.6 mV at tt, ss_cold,
ss_hot, ff_cold and ff_hot, and the planted PMOS finger fault still fails LVS). Its area stays
3096 um2, since the PMOS rows still fit the width of the NMOS rows, and the n-well grows to
553 um2 (66 fF to the substrate). At the crossings the hysteresis is 15.8, 13.1 and 17.6 mV at
fs_cold, ff_cold_1v6 and ff_hot_1v6 (``signoff sim signoff/crossings.toml trip``, drawn core).
An operating point of the whole receiver in plain ngspice with the kit's model checks on gave no
fatal check at tt, ss, -40 C and ff, 125 C.

With 30 samples (``signoff sim signoff/piadif.toml trip --corner C --samples 30``, drawn core):

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, before
     - ss_hot, after
     - ff_cold, before
     - ff_cold, after
   * - Worst trip point (mV)
     - 40.4
     - 36.8
     - 25.3
     - 23.8
   * - Least hysteresis of a sample (mV)
     - 23.6
     - 17.3
     - 6.4
     - 2.4

The samples draw differently from the runs before (see the outcome below).

The headroom bench (``signoff sim signoff/piadif.toml headroom --corner C --schematic``) still
finds the NMOS tail in triode at ss_cold, -25.9 mV at CM 0.5 V, and gives the PMOS tail 28.0 mV
at CM 1.5 V there (-29.9 mV and 21.4 mV before). The wider pair costs the PMOS inputs at ff_hot
and CM 0.1 V, 54.3 mV against 84.6 mV. Every other device keeps 50 mV at every corner.

**Outcome.** Not kept. With the locked 30 seeds, sample 21 at ff_cold keeps 5.0 mV to 5.4 mV of
hysteresis at five trip common modes and 2.4 mV at the top one, so the row hysteresis_floor,
met before at 6.4 mV, would fail. The change adds devices to the netlist, so every sample draws
its mismatch differently from before, and the floor was already met with little to spare
(Matching and hysteresis). The longer run below shows no sign that the change itself makes the
floor worse. A run of 150 samples at ff_cold
(``signoff sim signoff/piadif.toml trip --corner ff_cold --samples 150``, drawn core) gives:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before, 300 samples
     - Third attempt, 150 samples
   * - Least hysteresis of a sample: mean, least (mV)
     - 14.7, 0.4
     - 15.7, 2.4
   * - Samples with least hysteresis under 10 mV, under 5 mV
     - 65 (22%), 10 (3.3%)
     - 20 (13%), 3 (2.0%)
   * - Worst trip point: mean, largest (mV)
     - 13.9, 27.4
     - 13.4, 23.9

So the third attempt meets tail_sum at every corner and both cold crossings. It was first held
back for the hysteresis floor, and the output hold that landed next redraws the samples too, so
the floor now misses on the released cells as well (see the failure note on the hysteresis
floor). The change is still not in this release, for three reasons: it takes 35 ps of the delay
margin at ss_hot and 82 ps of spread at ff_hot; the tail change moves the recovery of the switch
reference, to which the output hold is timed, and the enable bench failed at tt when the two were
combined with the hold's first timer (not rerun with the final timer); and prbs, function and fast
were never run on it. The cells stay as they were, and the row tail_sum stays pending with this
attempt as its best figure.

Rebuilt and kept
----------------

The third attempt was rebuilt on the released cells with the wire loads of the output block and
the fold, and it is now in the cells. Its PMOS tail diode had to grow from one 10 uA unit to
eight, because the tail's gate settled too slowly after EN rose (see the failure note on the tail
diode). The tail sum is 0.822 at ss_cold (``signoff sim signoff/piadif.toml tails --corner
ss_cold``), 0.883 at sf_cold and 0.885 at fs_cold (``signoff sim signoff/crossings.toml tails
--corner C``), all on the drawn core. The enable bench at tt gives 106.2 ns with no false ones.

The NMOS tail still leaves the saturation margin short at ss_cold. The headroom bench gives it
-26.1 mV at CM 0.5 V and the PMOS tail 26.5 mV at CM 1.5 V (``signoff sim signoff/piadif.toml
headroom --corner ss_cold --schematic``). The worst point of the NMOS tail is where it starts to
conduct: at CM 0.48 V it carries about 1 uA, SN sits near 10 mV because the NMOS pair has no
room yet, and its VDSAT is about 33 mV, the weak-inversion floor, so no width helps. A DC sweep of
the schematic at ss_cold (a copy of the headroom deck, run by hand) gave:

.. list-table::
   :header-rows: 1

   * - Change
     - Tail sum
     - NMOS tail (mV)
     - PMOS tail (mV)
   * - None
     - 0.828
     - -26.8 at 0.48 V
     - 28.0 at 1.5 V
   * - NMOS tail and its diode at twice the width
     - 0.831
     - -26.1 at 0.48 V
     - 30.4 at 1.5 V
   * - Switch at 800 um
     - 0.753
     - -31.8 at 0.48 V
     - 58.9 at 1.48 V
   * - Switch at 200 um
     - 0.815
     - -18.6 at 0.49 V
     - -1.2 at 1.5 V
   * - 20 uA taken from SWD, NMOS tail 1.15 times its diode
     - 0.791
     - 5.8 at 0.66 V
     - 28.6 at 1.5 V
   * - 30 uA taken from SWD, NMOS tail 1.25 times its diode
     - 0.762
     - 13.7 at 0.68 V
     - 28.9 at 1.5 V

A sink on SWD delays the hand-over, so the NMOS tail starts later and with more room, but the
NMOS pair then gets less of I_T across the whole dead band and the tail sum falls under 0.8. The
switch width moves margin from one tail to the other, and the two margins add up to between
-20 mV and 30 mV. In the sweep without changes the switch starts to hand current to the NMOS tail
at CM 0.48 V, the PMOS tail keeps 50 mV up to CM 0.70 V, where the switch already takes 82 uA,
and the NMOS tail reaches 50 mV only at CM 0.79 V. Together the two margins would have to gain
70 mV to 120 mV, so no hand-over serves both. We kept the plain
third attempt, and the two margins at ss_cold stay open.
