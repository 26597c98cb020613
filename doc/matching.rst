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
   stayed above 10 mV. This is the circuit as it stands.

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

    bleed = 4.3 x (20 uA - VGS(XMBL) / RBL)       (at tt, 31 uA on each latch node)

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
