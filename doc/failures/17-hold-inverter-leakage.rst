Leaky hold inverter
===================

**Seen.** With the output hold added, the disabled supply current at ff_hot rose from 0.071 uA to
0.278 uA (enable bench, extracted core), while the other corners did not move.

**Cause.** While EN is low the timer node sits at VDD, so the PMOS of the first hold inverter has
no VSG and the whole supply across it. At L = 0.15 um it leaked 0.206 uA at ff and 125 C (an
operating point with EN low, schematic, from a deck that was not kept).

**Fix.** That PMOS is now at L = 0.5 um, where it leaks under a picoampere. The disabled current
at ff_hot is back at 0.072 uA.
