Unbalanced output paths
=======================

**Seen.** Pulse-width distortion grew with temperature, to 107.9 ps and 109.2 ps at ff_hot at CM
0.1 V and 1.88 V, against 31.1 ps and 11.9 ps at ss_cold. The high pulses were the wide ones at
every corner but ss_cold. At ff_hot the delay was 0.818 ns for a rising and 0.886 ns for a falling
output, and a lone 1 after eight 0s came out 2.61 ns wide, a lone 0 after eight 1s 2.39 ns. The
distortion and delay come from the pwd and delay benches at each corner (`signoff sim -j 2
signoff/piadif.toml pwd --corner ff_hot`, schematic). The lone bits, and the node timings and
currents below, come from short transient decks on the schematic at CM 0.1 V, which were not kept.

**Cause.** OX rises through XMOB and the PMOS mirror XMPOB/XMPOA, and falls through XMOA alone.
At L = 0.15 um the mirror's output current depended strongly on its VSD. With OX low, XMPOA
carried over three times the diode's current (34 uA against 10 uA at ff_hot, 1.2 ns into a falling
edge), so on every falling edge XMOA fought a PMOS that stayed on while HB decayed. From the HA/HB
crossing to OX at VDD/2 took 95 ps rising and 193 ps falling at ff_hot. At ss_cold the same mirror
turned on late instead (274 ps rising against 196 ps falling), and the inverter after OX, whose
threshold sits low when cold, made up most of that difference.

**Fix.** The PMOS mirror is now L = 0.25 um at W = 4 um, 1:1, and its diode's standing current
went from about 5 uA to about 8 uA (XMOK), because the longer mirror turns on later when cold.
XMOA and XMOB are now seven fingers of the latch diode's own finger (0.7 um at the diode's L), so
they follow the diode when it changes. The pwd bench gives the distortion at CM 0.1 V and at the
top CM, and the delay bench the delay of a rising and of a falling output:

.. list-table::
   :header-rows: 1

   * - Corner
     - pwd before (ps)
     - pwd after (ps)
     - delay before (ns)
     - delay after (ns)
   * - tt
     - 31.8, 40.0
     - 2.0, 6.1
     - 0.911, 0.923
     - 0.967, 0.945
   * - ss_cold
     - 31.1, 11.9
     - 27.2, 0.9
     - 1.173, 1.130
     - 1.177, 1.136
   * - ss_hot
     - 31.5, 38.3
     - 14.7, 22.0
     - 1.085, 1.087
     - 1.115, 1.097
   * - ff_cold
     - 43.3, 52.6
     - 6.4, 0.7
     - 0.723, 0.754
     - 0.795, 0.775
   * - ff_hot
     - 107.9, 109.2
     - 32.8, 32.9
     - 0.818, 0.886
     - 0.875, 0.883

The lone bits at ff_hot are now 2.53 ns and 2.47 ns wide. The rising edge got slower at tt, ss_hot
and ff_cold (by about 55 ps, 30 ps and 70 ps), since the short PMOS mirror had been speeding it up,
but the worst delay at ss_cold moved by only 4 ps. The supply current with PRBS-7 at tt is 1.102 mA
(prbs bench), against 1.105 mA before.

The balance rests on the latch levels. With the latch diodes, cross devices, XMOA and XMOB all at
L = 0.4 um (widths unchanged, a copy of the cells and of the pwd bench), the distortion rose to
between 28 ps and 70 ps over the ten points, and XMPOA at W = 3.5 um brought it back to 26 ps at
most. In that trial, narrowing XMPOA by 0.5 um moved every corner by 25 ps to 55 ps towards a late
rising edge, so XMPOA's width is the one to retune whenever the latch changes.

The latch later moved to L = 0.4 um. XMOA and XMOB are now one finger of its diode (1.6 um at
L = 0.4 um) and XMPOA is 2.75 um wide. On the drawn core the distortion is at most 45 ps at the
five corners (pwd bench, extracted).
