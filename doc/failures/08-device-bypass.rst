Device bypass in the pulse-width bench
======================================

**Seen.** The first full sign-off run gave 176.7 ps of pulse-width distortion at ff_cold and CM
0.1 V, against 52.6 ps for the same deck without ngspice's device bypass. The first pulses after
the operating point were 2.32 ns and 2.36 ns wide with bypass, and 2.46 ns and 2.54 ns without it
(pwd bench at ff_cold, schematic, with and without `.option bypass=1`).

**Cause.** Bypass skips the model evaluation of devices whose terminal voltages moved little
since the last step, and across the first edges after the operating point that left the fold and
latch currents behind.

**Fix.** No bench uses bypass. The prbs bench costs about a third more CPU time for it.
