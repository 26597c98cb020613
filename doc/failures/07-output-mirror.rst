Output mirror slow to rise
==========================

**Seen.** With the output mirror's PMOS diode off in one state, OX took 450 ps to rise against
190 ps to fall at ss, -40 C and 1.6 V, so the two output edges differed by 235 ps, more than the
150 ps allowed for pulse-width distortion (transient, schematic).

**Cause.** The diode node had to discharge from VDD - VT before the output device could pull OX
up.

**Fix.** A 5 uA sink from the VBN line keeps the diode on (MOK in piadif_out). The edges now differ
by 35 ps at that corner. The output gate also went from two inverters and a NOR to one inverter
and a NOR, with the mirror turned round so that OX follows OUT, which saves a gate delay of about
100 ps at ss and 1.6 V.
