Matching and hysteresis
=======================

The receiver's threshold is an offset plus or minus half the hysteresis. Both come from current
comparisons: the fold hands the input pairs' currents to HA and HB, and the diode and
cross-coupled load there flips when the current into the low node exceeds what its cross-coupled
device can sink. Any VT difference that moves a current in the fold or the latch moves the
threshold. The kit gives FETs VT mismatch only, so everything below is VT mismatch, and poly
resistor mismatch for the source resistors.

How a device moves the threshold
--------------------------------

We measured each device's share directly. The trip bench ran once with no mismatch, and once
more for each device with its VT raised by 2 mV (an `alter` of the instance's delvto after the
termination scaling). The change of offset and hysteresis per mV, times the kit's VT sigma for
that device (3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8 over the root of W L, with
the kit's geometry factor), gives each device's contribution, and their root sum of squares the
sigma. These runs use the schematic core and scratch decks that were not kept; the 30-sample
runs below use the drawn core.

On the first circuit at ss_hot the latch moved the hysteresis by about 1.05 mV for each mV of VT
difference, and its four devices alone gave a hysteresis sigma of 8 mV. The fold sources and sinks
moved the offset by about 2 mV per mV. On the final circuit at ss_hot the sums come to an offset
sigma of 4.9 mV at CM 0.8 V and 6.6 mV at the top common mode, and a hysteresis sigma of 3.5 mV
and 4.7 mV. The largest offset shares (one sigma, mV) are:

.. list-table::
   :header-rows: 1

   * - Device
     - Mid CM
     - Top CM
     - Note
   * - fold sources XMPF1, XMPF2
     - 2.5 to 2.6 each
     - 3.3 each
     - at L = 0.35 um; at L = 0.25 um they gave 3.5 and 4.6
   * - latch, each of four
     - 0.9 to 1.1
     - 1.3 to 1.4
     - the drawn fingers add about 12%
   * - PMOS pair, each
     - 1.4
     - 0
     - works only below about 1.1 V at ss_hot
   * - tracking sources XMPTR1, XMPTR2
     - 0.5
     - 1.9
     - carry the NMOS tail at the top
   * - NMOS pair, each
     - 0.3
     - 1.2
     -
   * - fold sinks XMNS1, XMNS2
     - 0.9
     - 1.2
     - at L = 1 um, twenty times their first area

The hysteresis spread comes almost all from the latch (1.5 mV to 1.9 mV each at CM 0.8 V, 1.9 mV
to 2.5 mV at the top) and, at the top common mode, from the tracking mirror (XMTR and XMPTRD,
0.8 mV and 0.9 mV), which sets the standing current there.

Latch
-----

The hysteresis is a difference: the latch flips where the current ratio reaches the width ratio
of the cross-coupled device to the diode, less an offset of about 10% that comes from the diode's
much larger VDS. With the first latch a width ratio of 17/13 gave 19 mV, and a VT step in one
device moved the ratio by gm/I times the step, about 12.5 /V at L = 0.15 um, so a few mV of VT
difference removed the hysteresis altogether. The fix is less gm/I and more area without making
HA and HB slow, since the delay grows by about 8.5 ps for every fF on those nodes at ss_cold. We
tried, all at the five corners (trip bench, nominal, and the sensitivity runs above):

#. L = 0.5 um with a 20 uA bleed on each latch node and the fold devices at four times their area
   (schematic). The latch's hysteresis sigma fell from 8.2 mV to 2.4 mV at tt, and the 30-sample
   floor was 3.1 mV at ss_cold, but the delay at ss_cold rose to 1.32 ns before extraction.
#. L = 0.4 um in 0.8 um fingers, with a 10 uA bleed and 385 Ohm of NMOS source degeneration
   (schematic). The 30-sample floor was 6.9 mV (ff_cold) and the worst trip point 36.7 mV
   (ss_hot), but the drawn core, where each narrow finger draws its own mismatch, gave 1.44 ns
   at ss_cold and a floor of 2.2 mV.
#. L = 0.4 um in two fingers a device, 1.6 um for the diodes and 1.97 um for the cross-coupled
   devices, a 10 uA bleed, PMOS cascodes of 30 um and the fold sources at L = 0.35 um (drawn
   core). This was the first release.
#. L = 0.3 um in two fingers a device, 1.2 um for the diodes and 1.58 um for the cross-coupled
   devices (a ratio of 1.32), with the bleed line below at L = 0.25 um (drawn core). The shorter
   latch and bleeds took 0.18 ns off the delay at ss_hot, and the least of 30 samples at ff_cold
   stayed above 10 mV. This is the latch as it stands. The bleeds have since moved to L = 0.35 um
   for their matching (Offset sources at ss_cold and ff_hot).

The bleed (XMBA, XMBB in piadif_fold) takes part of the standing current past the latch, so the
same hysteresis needs a stronger cross-coupled pair, and it now sets how the latch current moves
over the corners (next section).

Hysteresis over the whole range
-------------------------------

The hysteresis is the latch's trip current over the input transconductance. The trip current
follows the standing current in each latch node, and the hysteresis grows faster than that
current (15.7% more for 12% more current at tt). The transconductance of both pairs is highest
when cold, so a latch current that IREF fixes gives a hysteresis that rises with temperature, and
on the first release every mirror between IREF and the latch moved the standing current too
(51 uA to 100 uA over the corners and common mode). The failure note on the hysteresis spread
has the measurements. The present cells hold the standing current's ratios over the corners
(the sink line is a copy of the fold-source line, the PMOS tail has code legs of its own from
IREF, the tracking copy is trimmed for the tail's loss at the top common mode) and take a bleed
from each latch node that is smallest where the transconductance is largest:

.. code-block:: text

    bleed = 3.8 x (20 uA - VGS(XMBL) / RBL)       (at tt, 30 uA on each latch node)

VGS over a poly resistor grows when cold and at low poly resistance, which is where the pairs'
transconductance is high, so the latch keeps more of its current there. The bleed line is fed from
VBP and closes no loop.

The trip bench on a grid of 0.1 V steps from 0.1 V to VDD - 0.1 V (`make grid`, drawn core, no
mismatch, final cells) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Least (mV), at CM
     - Largest (mV), at CM
   * - tt
     - 22.2 at 1.0 V
     - 26.7 at 1.3 V
   * - ss_cold
     - 23.8 at 0.1 V
     - 35.1 at 0.7 V
   * - ss_hot
     - 20.0 at 0.9 V
     - 24.0 at 1.3 V
   * - ff_cold
     - 23.0 at 1.2 V
     - 27.4 at 1.4 V
   * - ff_hot
     - 17.2 at 1.88 V
     - 23.4 at 0.1 V
   * - ff, -40 C, 1.6 V, low res and cap
     - 20.0 at 1.5 V
     - 24.5 at 0.4 V
   * - ss, 125 C, 1.98 V, high res and cap
     - 19.4 at 1.2 V
     - 24.7 at 1.7 V
   * - ff, 125 C, 1.6 V, high res and cap
     - 12.6 at 1.5 V
     - 17.7 at 0.1 V
   * - ss, -40 C, 1.98 V, low res and cap
     - 27.4 at 1.0 V
     - 36.3 at 1.3 V

On the first release the same grid gave 9.11 mV at ff, -40 C, 1.6 V with low res and 41.5 mV at
ss, 125 C, 1.98 V with high res; those two now give 20.0 mV and 24.7 mV. At the five locked corners the hysteresis lies
between 17.2 mV and 35.1 mV, inside the aim of 17 mV to 36 mV that lets the floor of 5 mV hold
under mismatch; the largest is in the hand-over at ss_cold, where the two tails share little
current and the transconductance dips. The bleed takes its current from a VGS over a poly
resistor, so the poly corner now moves the hysteresis the other way from before: the least is at
ff, 125 C, 1.6 V with high res (12.6 mV) and the largest at ss, -40 C, 1.98 V with low res
(36.3 mV). Both lie inside the specification's 10 mV to 40 mV and are rows of
signoff/crossings.toml, but the first misses the aim by 4.4 mV. The bleed over-corrects
temperature and the poly corner by about the same amount; a weaker bleed with a stronger
cross-coupled pair would centre them, and was not tried in this release. The trip bench's own common modes
(0.1, 0.6, 0.7, 0.8, 0.9, 1.0, 1.2 and 1.4 V, VDD - 0.3 V and VDD - 0.1 V) take in every extreme of
this grid or a point within 1.2 mV of it. The crossing run (Crossings) gives 21.2 mV to 28.9 mV at sf and
fs at both ends of temperature and supply.

Results over 30 samples
-----------------------

The trip bench with the drawn and extracted core, the locked 30 fixed seeds at each corner, from
the CI run of this release (`signoff run signoff/piadif.toml` in `.ci/run`). The hysteresis is the
nominal range over the ten trip common modes; the others are over the 30 samples. The offset
sigma is at CM 0.8 V and at the top common mode.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hysteresis, nominal (mV)
     - Least hysteresis of a sample (mV)
     - Samples under 10 mV
     - Offset sigma (mV)
     - Worst trip point (mV)
   * - tt
     - 22.2 to 26.6
     - 11.5
     - 0
     - 5.2, 6.9
     - 26.6
   * - ss_cold
     - 23.8 to 35.1
     - 12.3
     - 0
     - 6.9, 7.2
     - 31.4
   * - ss_hot
     - 20.1 to 23.9
     - 9.1
     - 1
     - 5.6, 7.6
     - 26.5
   * - ff_cold
     - 23.0 to 27.4
     - 12.4
     - 0
     - 5.0, 6.4
     - 25.8
   * - ff_hot
     - 17.0 to 23.4
     - 6.8
     - 6
     - 6.4, 7.1
     - 27.8

The row hysteresis_floor (at least 5 mV in every sample at every corner), which missed at
ff_cold on the first release (3.8 mV), is met at every corner; the least is 6.8 mV at ff_hot,
the corner with the least nominal hysteresis. The worst trip point is at most 31.4 mV. The offset
sigma is larger than on the first release (4.4 mV to 7.1 mV there), mostly at the top common
mode, where the NMOS pair alone works with its lower degeneration; the worst trip point is still
lower, because the largest hysteresis fell from 37.4 mV to 35.1 mV.

300 samples
-----------

The trip bench ran once more with 300 fixed-seed samples at ss_hot, outside CI, on the drawn core
and the final cells (`signoff sim signoff/piadif.toml trip --corner ss_hot --samples 300`, the
run of `make mismatch`), with the trip bench's nine common modes before CM 0.7 V was added.
At ff_cold the same bench ran 90 samples (`signoff sim signoff/piadif.toml trip --corner ff_cold
--samples 90`), with the ten common modes: a run of 300 would have taken about 4.5 CPU-hours
there, where each sample takes 57 s, and did not fit beside CI in this release.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, 300 samples
     - ff_cold, 90 samples
   * - Worst trip point: mean, sigma (mV)
     - 18.3, 5.3
     - 19.8, 5.3
   * - Worst trip point: largest (mV)
     - 38.1
     - 36.4
   * - Samples over 45 mV, over 35 mV
     - 0, 2
     - 0, 1
   * - Offset sigma at CM 0.8 V and at the top (mV)
     - 5.5, 7.4
     - 5.5, 7.3
   * - Hysteresis sigma at CM 0.8 V and at the top (mV)
     - 5.0, 6.0
     - 5.2, 6.0
   * - Least hysteresis of a sample: mean, least (mV)
     - 19.9, 8.1
     - 23.2, 12.4
   * - Samples with least hysteresis under 10 mV, under 5 mV
     - 5, 0
     - 0, 0

On the first release the same 300 samples at ss_hot gave a largest worst trip point of 40.8 mV
and least hysteresis of 16.5 mV, and at ff_cold 12 of 300 parts kept less than 5 mV. Now every
part keeps at least 8.1 mV at ss_hot and 12.4 mV at ff_cold.

Offset sources at ss_cold and ff_hot
------------------------------------

In 300 fixed-seed samples the worst trip point reached 42.56 mV at ss_cold, with an offset sigma
of 6.63 mV (6.27 mV at ff_hot), against an aim of 40 mV at both corners (design review, Q9). We
split the trip points by device to see where the offset comes from.

Each run put a DC source in series with the gate of one device, which is the same as a VT shift of
that device, and ran the trip bench with no mismatch. The step was 5 mV and weakened the device
(5 mV less VGS on an NMOS device, 5 mV less VSG on a PMOS device). For the two source resistors a
series resistor of 0.5% of 289 Ohm took the place of the gate source. The runs used a scratch
copy of the cells, not kept, with one parameter that picked the device, so one
command ran the plain circuit and all 28 steps (`signoff sim signoff/piadif.toml trip --corner
ss_cold --samples 0 --schematic --at sel=0,1,...,28 --at dvt=0.005`, and the same at ff_hot). The
core must run as a schematic there, because the sources sit inside it, and its nominal trip
points differ from the drawn core's by under 1.5 mV at ss_cold.

The shift of V+ and V- per mV, times the kit's VT sigma for the device, gives its share. The
offset is (V+ + V-)/2 and the hysteresis V+ - V-. The sigma of a drawn device is that of one
finger over the root of the finger count, because every finger of the extraction draws its own
VT. The table gives one device of each pair at CM 0.8 V. Its twin gives the same figures within
0.1 mV with the sign turned and V+ and V- exchanged (XMN2 moves V+ by +0.90 mV per mV where XMN1
moves V- by -0.90 mV per mV), except the source resistors, which are both listed. The shares
are one sigma, in mV.

.. list-table::
   :header-rows: 1

   * - Device
     - Sigma(VT) (mV)
     - ss_cold: V+, V- per mV
     - ss_cold: offset, hysteresis
     - ff_hot: V+, V- per mV
     - ff_hot: offset, hysteresis
   * - NMOS pair XMN1 (drawn)
     - 1.26
     - -0.93, -0.90
     - 1.15, 0.05
     - 0.00, 0.02 (-0.99, -0.98 at 1.88 V)
     - 0.02, 0.02 (1.24 at 1.88 V)
   * - source resistor XRS1 (per 1% of R)
     - 4.9%
     - +0.20, +0.17
     - 0.90, 0.19
     - +0.01, +0.10
     - 0.27, 0.42
   * - source resistor XRS2 (per 1% of R)
     - 4.9%
     - -0.39, -0.20
     - 1.46, 0.96
     - +0.04, +0.19
     - 0.56, 0.76
   * - PMOS pair XMP1 (drawn)
     - 1.07
     - -0.06, -0.08
     - 0.08, 0.02
     - -0.99, -0.99
     - 1.06, 0.00
   * - fold source XMPF1
     - 0.93
     - -2.96, -2.39
     - 2.48, 0.53
     - -2.93, -2.48
     - 2.51, 0.42
   * - tracking source XMPTR1
     - 0.98
     - -1.74, -1.39
     - 1.53, 0.34
     - -0.02, +0.02 (-1.61, -1.40 at 1.88 V)
     - 0.00, 0.03 (1.47 at 1.88 V)
   * - fold sink XMNS1
     - 0.40
     - -2.87, -2.32
     - 1.05, 0.22
     - -2.69, -2.20
     - 0.99, 0.19
   * - PMOS cascode XMPC1
     - 2.76
     - -0.17, -0.10
     - 0.37, 0.18
     - -0.07, -0.06
     - 0.18, 0.04
   * - NMOS cascode XMNC1
     - 2.73
     - -0.09, -0.07
     - 0.23, 0.05
     - -0.21, -0.20
     - 0.55, 0.02
   * - latch diode XMDA (drawn)
     - 6.44
     - -0.56, -0.04
     - 1.93, 3.38
     - -0.50, -0.06
     - 1.78, 2.84
   * - latch cross-coupled XMXB (drawn)
     - 5.20
     - +0.60, +0.06
     - 1.73, 2.78
     - +0.55, +0.10
     - 1.67, 2.34
   * - bleed XMBA
     - 3.03
     - -0.72, -0.54
     - 1.91, 0.54
     - -0.71, -0.55
     - 1.91, 0.46
   * - bleed diode XMBL
     - 6.13
     - +0.15, -0.14
     - 0.04, 1.77
     - +0.12, -0.10
     - 0.06, 1.37
   * - sink line source XMPFD2 (piadif_bias)
     - 3.07
     - +0.51, -0.51
     - 0.00, 3.11
     - +0.46, -0.44
     - 0.02, 2.76
   * - sink line diode XMNFD (piadif_bias)
     - 1.33
     - +0.55, -0.54
     - 0.00, 1.45
     - +0.47, -0.48
     - 0.00, 1.26
   * - tracking mirror XMPTRD, XMTR
     - 1.95, 0.53
     - +0.34, -0.34; +0.61, -0.60
     - 0.00, 1.32; 0.00, 0.65
     - 0.00 (+0.22, -0.24 at 1.88 V)
     - 0.02, 0.03 (0.90 hysteresis at 1.88 V)
   * - fold source diode XMPFD (piadif_bias)
     - 3.22
     - +0.04, -0.04
     - 0.00, 0.27
     - +0.03, -0.02
     - 0.02, 0.14

The root sum of squares over all 28 devices gives an offset sigma of 6.77 mV and a hysteresis
sigma of 7.69 mV at ss_cold, CM 0.8 V, and 6.12 mV and 6.27 mV at ff_hot, against 6.63 mV and
6.27 mV of offset sigma measured over 300 samples. The sigma of V+ or V- is largest at ss_cold,
CM 0.9 V (8.06 mV), and at ff_hot, CM 1.88 V (7.44 mV). The worst trip point is ``max(|V+|, |V-|)``,
so its tail follows these. At ss_cold, CM 0.8 V, the variance of V+ splits as follows: the latch
diodes and cross-coupled devices 37%, the fold sources 20%, the bleeds 12%, the source resistors
8%, the tracking sources 8%, the sink line (XMPFD2, XMNFD) 5%, the fold sinks and the NMOS pair
4% each, and the rest 2%. Each latch device moves mostly one trip point, so the latch weighs
more on the worst trip point than on the offset.

Candidates
----------

Every candidate is weighed by what it takes off the largest sigma of V+ or V- against its delay at
ss_hot (`signoff sim signoff/piadif.toml delay --corner ss_hot`, drawn core, 1.3945 ns before),
with the hysteresis at ss_cold and ff_hot from the trip bench with no mismatch (drawn core). The
sigma figures come from the sensitivity runs above. The resized devices of A2, B3 and D were
swept again on a scratch copy of the cells with all three, and each candidate takes its own
devices from that sweep and the others from the sweep before. For A, B1 and C, which were not
swept again, the figures are the sensitivities of the cells before with the new VT sigma of the
resized devices, so they are estimates.

.. list-table::
   :header-rows: 1

   * - Candidate
     - Largest sigma of V+ or V-, ss_cold, ff_hot (mV)
     - Delay, ss_hot (ns)
     - Hysteresis, ss_cold, ff_hot (mV)
     - Outcome
   * - cells before
     - 8.06, 7.44
     - 1.3945
     - 23.8 to 35.1, 17.0 to 23.4
     -
   * - A: fold sources at 226.8/0.7 in 24 fingers, their lines at L = 0.7 um
     - 7.29, 6.82 (estimate)
     - 1.4662
     - not run
     - not kept, 72 ps of drain capacitance on FN
   * - A2: fold sources and their lines at L = 0.5 um, same width
     - 7.60, 7.09
     - 1.4046
     - not run, 17.8 to 24.3
     - kept; 17 mV less saturation margin for XMPF1 at ss_cold
   * - B1: bleeds at 16/0.5 in two fingers, XMBL at 5/0.5
     - 7.59, 6.97 (estimate)
     - 1.4326
     - 24.8 to 36.4, 22.1 to 29.2
     - not kept, 38 ps and 5 mV more hysteresis at ff_hot
   * - B3: bleeds at 11.2/0.35 in two fingers, XMBL at 3.5/0.35
     - 7.72, 7.06
     - 1.3946
     - 24.3 to 35.6, 20.0 to 26.7
     - kept
   * - C: tracking sources at 144/1, XMPTRD at 36/1
     - 7.79, 7.21 (estimate)
     - 1.4466
     - not run
     - not kept, 52 ps on FN, and it helps only where the NMOS tail works
   * - D: source resistors at w = 2 um, l = 12 um
     - 7.88, 7.21
     - 1.3972
     - 23.8 to 34.7 (ss_cold)
     - kept, at l = 12.35 um to hold the resistance
   * - A2, B3 and D together
     - 7.06, 6.45
     - 1.4063
     - see below
     - committed

The latch itself was not changed. A third finger on each latch device would take the largest
sigma to about 7.56 mV at ss_cold (estimate as above), but it adds half of the latch's gate and
drain capacitance to HA and HB, at about 9.5 ps a femtofarad, where the delay at ss_hot has to
come down to 1.30 ns. B3 left the delay at ss_hot as it was, and its drain on HA is smaller than
that of the single 8/0.25 device, but it added 11 ps, 14 ps and 7 ps at tt, ff_cold and ff_hot,
where A2 added 11 ps, 12 ps and 14 ps and D 3 ps to 4 ps (delay bench, drawn core). B1 and B3
raise the hysteresis more when hot than when cold (B3 by about 3 mV at ff_hot and 0.5 mV at
ss_cold). We take this to come from the longer bleed's smaller
DIBL against its diode, which was not checked apart. It is the direction in which the hysteresis
was off-centre (Hysteresis over the whole range), so B3 at L = 0.35 um was kept and B1, which
moves it further and costs delay, was not.

With A2, B3 and D the bleeds carry 29.8 uA at tt against 7.8 uA in XMBL (VBL 0.69 V), where they
carried 30.7 uA and 7.2 uA (VBL 0.72 V), at CM 0.9 V with the input low (an operating point on a
copy of the fixture, schematic, not kept). XMPF1 keeps 42.7 mV of saturation margin at ss_cold
(59.8 mV before; `signoff sim signoff/piadif.toml headroom --corner ss_cold --schematic`).

With no mismatch (`signoff sim signoff/piadif.toml trip --samples 0`, drawn core) the hysteresis
is now 23.7 mV to 28.4 mV at tt, 24.3 mV to 35.5 mV at ss_cold, 25.3 mV to 30.1 mV at ss_hot,
22.7 mV to 27.2 mV at ff_cold and 20.8 mV to 27.5 mV at ff_hot. At the crossings that CI keeps
(`signoff sim signoff/crossings.toml trip`, drawn core) it lies between
17.4 mV (ff, 125 C, 1.6 V, high res and cap) and 35.7 mV (ss, -40 C, 1.98 V, low res and cap).
The grid table above was not run again on these cells. The pulse-width distortion at ff_hot went
from 124.3 ps to 116.5 ps (`signoff sim signoff/piadif.toml pwd --corner ff_hot`, drawn core).
The delay bench at the five corners (`signoff sim signoff/piadif.toml delay`, drawn core) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Delay before (ns)
     - Delay after (ns)
   * - tt
     - 1.2566
     - 1.2821
   * - ss_cold
     - 1.2250
     - 1.2517
   * - ss_hot
     - 1.3945
     - 1.4063
   * - ff_cold
     - 1.1251
     - 1.1555
   * - ff_hot
     - 1.3559
     - 1.3802

The change costs 12 ps at ss_hot, the corner that sets the delay row, and 24 ps to 30 ps at the
other four.

Results over 60 samples
-----------------------

The trip bench ran 60 fixed-seed samples at ss_cold and at ff_hot on the cells before and after
the change (`signoff sim signoff/piadif.toml trip --corner C --samples 60`, drawn core). Samples 1
to 30 are the locked samples of CI, and before the change they give the CI figures (31.4 mV and
6.8 mV). The offset sigma is at CM 0.8 V and at the top common mode, over the 60 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold, before
     - ss_cold, after
     - ff_hot, before
     - ff_hot, after
   * - Worst trip point, largest (mV)
     - 36.4 (sample 51)
     - 35.6 (sample 57)
     - 35.7 (sample 51)
     - 29.6 (sample 51)
   * - Worst trip point, mean and sigma (mV)
     - 23.4, 5.5
     - 21.7, 5.2
     - 17.8, 5.3
     - 17.9, 4.3
   * - Offset sigma (mV)
     - 7.6, 7.9
     - 5.9, 6.1
     - 7.1, 7.8
     - 5.3, 6.1
   * - Hysteresis sigma at CM 0.8 V (mV)
     - 6.9
     - 6.9
     - 5.4
     - 5.8
   * - Least hysteresis of a sample (mV)
     - 12.2
     - 12.3
     - 6.7
     - 8.6
   * - Samples with least hysteresis under 5 mV, under 10 mV
     - 0, 0
     - 0, 0
     - 0, 6
     - 0, 1

The resistor change reorders the core's devices in the extracted netlist, so on the same seed the
core's devices no longer get the draws they had before. The blocks that stay schematic should keep
theirs, scaled by the new area, so the two columns pair part by part only in the fold and bias.
At ss_cold the worst trip point of a sample fell by 1.7 mV on average, with a sigma of 5.7 mV
between the pairs, which we put down to the core's new draw.

The offset sigma at CM 0.8 V fell by 22% at ss_cold, where the sensitivity runs gave 14% (6.77 mV
to 5.79 mV), and the hysteresis sigma stayed where they gave 6% less. Over 60 samples a sigma is
known to about 9%, so the two agree. In 300 samples the worst trip point before was 42.56 mV at
ss_cold, 3.47 sigma of the 60 samples above their mean. The same distance above the new mean and
sigma gives 39.8 mV. At ff_hot the 300 samples before gave 36.9 mV, 3.62 sigma above the mean of
the 60, and the same distance now gives 33.5 mV. These are estimates and not results, and the
300 samples on the final cells decide them. At ff_hot the least hysteresis of the 60 rose from
6.7 mV to 8.6 mV, and the worst trip point of a sample changed by 0.1 mV on average, with a sigma
of 5.1 mV between the pairs, while its sigma over the samples fell from 5.3 mV to 4.3 mV. At ss_hot, where the hysteresis rose by about 5 mV, the locked 30
samples give a worst trip point of 28.1 mV (sample 30) and a least hysteresis of 13.4 mV
(`signoff sim signoff/piadif.toml trip --corner ss_hot --samples 30`, drawn core, after).

Records of this release
-----------------------

`make mismatch` ran on the final cells: 300 fixed-seed samples of the trip bench at ss_cold and
at ff_hot and 90 at ff_cold (`signoff sim signoff/piadif.toml trip --corner C --samples N`,
drawn and extracted core, no trim). The output gate's release bleed was then 16 um long instead
of 6 um and two wire loads inside the release gate were not yet there. The trip bench holds EN
high, where that gate is static, so we did not run them again. The figures are in mV, over every
trip common mode of every sample for the offset and hysteresis
(scripts/plot_trip.py, which draws the datasheet's trip curve from the same runs).

.. list-table::
   :header-rows: 1

   * - Corner
     - Samples
     - Offset sigma
     - Hysteresis mean, sigma
     - Least hysteresis
     - Under 5 mV
     - Worst trip point
   * - ss_cold
     - 300
     - 5.44
     - 31.76, 7.03
     - 12.40
     - 0
     - 38.22 (sample 158)
   * - ff_hot
     - 300
     - 5.20
     - 25.76, 6.04
     - 7.98
     - 0
     - 33.21 (sample 273)
   * - ff_cold
     - 90
     - 4.95
     - 24.97, 5.71
     - 10.48
     - 0
     - 31.07 (sample 69)

The aim of at most 40 mV in 300 samples at ss_cold and ff_hot is met, where the second release
gave 42.56 mV and 36.9 mV, and the estimate from 60 samples above (39.8 mV and 33.5 mV) was close.
The offset sigma is highest at the top common mode at ff_cold (6.36 mV at CM 1.88 V), where the
NMOS pair alone works, and at CM 0.9 V to 1.5 V at ss_cold (5.8 mV). The least hysteresis of a part
is at the top common mode at ff_hot, as before, and no part of the 690 keeps less than 5 mV.

Noise
-----

The noise bench opens the latch (the cross-coupled devices are turned off by a 2 V threshold
shift, so HA and HB see only their diodes), refers the noise between HA and HB from 1 kHz to
10 GHz to the pins through the gain at 1 MHz, and takes the largest of CM 0.1 V, 0.9 V and
VDD - 0.1 V. It runs on the schematic, because it finds the cross-coupled devices by name
(`make noise`). This is an estimate from .noise, since ngspice has no periodic noise analysis
and its devices make no noise in a transient.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain at 1 MHz (V/V)
     - Input-referred noise, rms (uV)
   * - tt
     - 1.48 to 2.01
     - 598 to 835
   * - ss_cold
     - 1.38 to 2.18
     - 469 to 790
   * - ss_hot
     - 1.45 to 1.87
     - 746 to 1011
   * - ff_cold
     - 1.47 to 1.96
     - 511 to 721
   * - ff_hot
     - 1.42 to 1.60
     - 844 to 991

The ranges are over the three common modes (noise bench, schematic, one run at each corner). The
5 mV of the hysteresis floor is at least five times the largest of these, 1.0 mV, and the
specification's 10 mV ten times. The figure is conservative: it integrates the output noise up to
10 GHz, far past the latch's own bandwidth, and refers all of it through the low-frequency gain of
the opened front end.
