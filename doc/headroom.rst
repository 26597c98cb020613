Headroom
========

Every transistor meant to be saturated must keep at least 50 mV of VDS - VDSAT at every corner,
over the common-mode grid, at +-100 mV of input both ways. The headroom bench checks this. At
each common mode and input sign it holds the opposite input for 2 ns, switches and runs 12 ns of
transient, so the latch is in a defined state, and then reads VDS and VDSAT of every device at
the last point. It reads the devices by name, so it runs on the schematic
(`make headroom`, or `signoff sim signoff/piadif.toml headroom --corner C --schematic`).
Switches, enable clamps, the devices that are in triode by design (the self-cascode lower
halves, the cascode level setters, the latch's on-side cross-coupled device and bleed, the
output mirror device that holds OX at a rail) and the idle input device are left out; the deck
lists them with their reasons.

Fold levels
-----------

The stack from VDD to the latch is tight at 1.6 V: fold source, PMOS cascode, and a latch node
that sits about 1 V up when high. FN must stay low enough for the fold sources and high enough
for the PMOS cascodes and for the NMOS pair at the top common mode, where the pair's source is
only about 0.45 V below its gate at ff. A triode PMOS used to set the drop from VDD to FN, and
its drop went from 0.25 V cold to 0.43 V hot, the wrong way for both ends. A 26.5 kOhm poly
resistor (XRPC) now gives 0.27 V at the line's 10 uA at every corner, within the resistor's
own spread. FP sits near 0.25 V (XMNCR), 40 mV higher than before, for the fold sinks.

Results
-------

Smallest margins over the grid, from one run of the headroom bench at each of the five corners
on the schematic of the final cells (`make headroom`):

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest margins (mV), device (common mode)
     - Under 50 mV
   * - tt
     - XMPTR 53.9 (1.5 V), XMPF 57.6 (1.1 V)
     - none
   * - ss_cold
     - XMNT -26.9 (0.5 V), XMOB -17.1 (0.1 V), XMPT 20.8 (1.5 V), XMPF 42.7 (0.1 V), XMPTR 45.2 (0.9 V)
     - XMNT, XMOB, XMPT, XMPF, XMPTR
   * - ss_hot
     - XMPT 52.1 (1.5 V), XMNS 73.7 (1.5 V), XMNFD 73.9 (1.3 V)
     - none
   * - ff_cold
     - XMPTR 51.9 (1.5 V), XMPF 57.2 (0.1 V)
     - none
   * - ff_hot
     - XMP1/XMP2 62.1 (0.1 V), XMNFD 65.1 (1.7 V), XMN1 75.9 (1.88 V)
     - none

The misses are all at ss, -40 C and 1.6 V. The tracking sources keep 45.2 mV at CM 0.9 V, where
they carry the whole NMOS tail and 4% more, the trim that makes up for the PMOS tail's loss at the
top common mode. The fold sources keep 42.7 mV at CM 0.1 V since they went from L = 0.35 um to
0.5 um to cut the offset (59.8 mV before; failure note on the offset tail). XMOB, the output
mirror's copy of a latch-diode finger, leaves saturation once it has pulled OB down with HA high.
On the second release, with a PMOS mirror of 4 um and 3 um, every device other than the tails and
the tracking sources kept at least 51.5 mV, and this release's mirror of 1.5 um and 3.75 um
(failure note on the output mirror's gain) lets OB fall further. XMOB then works as a switch, and
the delay and pulse-width rows hold at ss_cold. The other two
are the tails. The NMOS tail is in triode from CM 0.5 V, where the
switch starts to hand it current and the NMOS pair has no room yet, and the PMOS tail keeps only
20.8 mV at CM 1.5 V, where the switch reference leaves it about 0.1 V. Both are the dead band
between the pairs. The tails at L = 1 um and the PMOS pair of twice the width meet the tail sum,
but no hand-over gives both tails 50 mV there (see the failure note on the dead band for the
trials). A larger switch-reference drop (15 kOhm for 0.15 V) gave the PMOS tail 66 mV but cut the
tail sum at ss_cold from 0.71 to 0.58 on earlier cells. The receiver still meets every row of
the specification at ss_cold, and the misses stand in signoff/pending under the project's own
key headroom.
