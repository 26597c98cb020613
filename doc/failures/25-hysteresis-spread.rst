Hysteresis spread over the corners
==================================

**Seen.** On the first release, with the drawn core and no mismatch, the trip bench on a grid of
0.1 V steps gave 9.11 mV at ff, -40 C, 1.6 V with low res and cap (CM 1.5 V) and 41.5 mV at ss,
125 C, 1.98 V with high res and cap (CM 1.7 V), against the specification's 10 mV to 40 mV
(``signoff sim signoff/sweeps/crossings.toml trip_grid --corner ff_cold_1v6_low`` and
``--corner ss_hot_1v98_high``). The locked corners never met these, because they tie the poly
corner to the FET corner.

**Cause.** The plan took the hysteresis as the latch's trip current over the input
transconductance, and put the spread on the transconductance. We measured both parts on the
schematic with the cross-coupled devices turned off (a delvto of 3 V in a scratch deck, not
kept), so that the latch could not flip while the input stepped by 4 mV:

* The input transconductance of both pairs moved only from 385 uS to 570 uS over tt and the two
  crossings and over common mode.
* The standing current in each latch node, after the bleed, moved from 51 uA (ff, -40 C, 1.6 V,
  low res, top common mode) to 100 uA (ss, 125 C, 1.98 V, high res). It is the difference of a
  220 uA fold source and a 200 uA sink, plus half the tail current, and each of these came
  through its own chain of mirrors: the fold sources and sinks drifted 4% apart between
  corners, the PMOS tail gave 150 uA to 166 uA from one corner to the next, and the tracking
  copy of the NMOS tail lost 8% at -40 C and 1.6 V, where its mirrors ran at a low VDS.
* The hysteresis grows faster than the standing current: 15.7% more when the 10 uA bleed was
  turned off at tt, for 12% more current.

A first plan took the transconductance as the cause and added a replica transconductor whose
output, a poly drop of 40 mV times a copy of the pairs' transconductance, fed the fold-source
line. One reviewer read it against the specification before it was built (Design review,
"Review of the latch-current plan"), and a scratch copy of it with the drawn core gave 33.5 mV to
40.4 mV at tt, 54.8 mV to 63.8 mV at ss, 125 C, 1.98 V, high res, and 12.2 mV to 15.6 mV at ff,
-40 C, 1.6 V, low res (``trip_grid``, scratch cells, not kept). The poly drop rises with the res
corner and with temperature, which is the direction in which the hysteresis already rose, and
the replica's current was twice the estimate. The plan was dropped.

**Fix.** We held the ratios of the standing current first, and then let the latch keep more of
it where the transconductance is high:

* The sink line is a copy of the fold-source line (XMPFD2, XMPFC2 in piadif_bias), so the
  difference of the two is one line's current and not the difference of two lines.
* The PMOS tail mirrors a diode with code legs of its own from IREF (a diode fed from VBN had
  given 146 uA to 174 uA between corners, and the tail on the master line slowed the enable). The
  tracking copy of the NMOS tail is 4% wider, for the PMOS tail's loss at the top common mode.
* With the sink line copied, the tail then on a master line at L = 1 um, and the switch diode
  and the tracking copy under cascodes on VCN, the standing current stayed within 78 uA to 93 uA
  over seven corners and common mode (schematic), and the hysteresis then followed the transconductance, which falls as the
  temperature rises: 11.6 mV to 36.0 mV. The cascodes were taken out again once the bleed line
  below was in: on VCN the switch diode's cascode sat 73 mV inside triode in the hand-over at
  ss_hot (headroom bench, schematic), a gate of its own (a VGS plus 0.15 V) still left it 58 mV
  inside, and without them the fine grid moved by under 1.5 mV at ff, -40 C, 1.6 V, low res,
  ss, 125 C, 1.98 V, high res, ss_cold, ff_hot and tt (drawn core).
* The bleed now takes 3.2 times (20 uA less VBL/RBL), where VBL/RBL is a diode's VGS over a
  50 kOhm poly resistor. It is largest when cold and at low res, so the bleed is smallest there,
  and the latch keeps more of the standing current where the transconductance is high. No loop
  is closed: the line is fed from VBP, and VBL is set by the diode and the resistor alone.
* The cross-coupled ratio went to 1.32 to bring the centre back up, and the latch to L = 0.3 um,
  with short bleeds, for less capacitance on HA and HB. The NMOS degeneration went from 385 Ohm
  to 289 Ohm, so the two pairs give about the same hysteresis on either side of the hand-over.

With the drawn core the hysteresis now lies between 17.0 mV and 35.1 mV over the five locked
corners and between 12.6 mV and 36.3 mV over the crossings of process, poly corner, supply and
temperature (Matching and hysteresis has the runs). The bleed over-corrects: the least is now at
fast devices, 125 C and high poly resistance. The supply current at tt went from 1.072 mA to
1.217 mA, of which 20 uA is the bleed line and 80 uA the PMOS tail's own diode and code legs.
