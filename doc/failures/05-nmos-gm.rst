NMOS pair gm above the PMOS pair's
==================================

**Seen.** With equal tails the differential gm was 1.0 mS where the PMOS pair works and 1.48 mS
where the NMOS pair works (DC runs of the core without its latch, schematic, tt). The hysteresis,
which is a current referred to the input through gm, fell from 24 mV at CM 0.1 V to 14 mV at CM
1.7 V.

**Cause.** At 0.4 uA/um the NMOS devices are near weak inversion with gm/ID of 23 /V, while the
PMOS devices of the kit stay at 15 /V whatever their width.

**First fix, dropped.** An NMOS tail of 5/8 of the switch current evened the gm, but left the NMOS
pair 5/8 of the large-signal current. At ss, -40 C and 1.6 V the +-200 mV delay rose to 1.41 ns at
CM 0.9 V against 1.05 ns at CM 0.1 V, too close to the 1.5 ns limit and a 360 ps spread on its
own.

**Fix.** Each NMOS input device has a 290 Ohm poly resistor in its source, gm R near 0.5, and both
tails carry the whole I_T again. The hysteresis at tt is now 18 mV to 20 mV over the trip common
modes, and the ss, -40 C, 1.6 V delay 1.06 ns to 1.22 ns over the common-mode grid.
