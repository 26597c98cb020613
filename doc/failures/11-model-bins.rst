Model bins that fail their own checks
=====================================

**Seen.** A latch of L = 0.5 um with diodes of W = 6 um gave 41 mV to 45 mV of hysteresis at tt,
twice what its width ratio predicted, and the same latch with 7 um diodes gave 8.4 mV to 13.7 mV
at ff_cold. In plain ngspice, without signoff's start-up file, both netlists stop with "Fatal:
Pclm = -3.44 is not positive" in nshort_model.14 (trip bench and a one-device operating point,
schematic, at all five corners).

**Cause.** The kit bins nfet_01v8 by the instance's total W and L. The bin for W from 5 um to
7 um and L from 0.25 um to 0.5 um computes a negative Pclm from its length and width terms, and
so do a few others (W = 4 um to 5 um at L = 0.25 um and at L = 1 um). signoff starts ngspice with
`ng_nomodcheck`, so the parameter check that would stop the run is skipped and the device
simulates with a nonsense output conductance.

**Fix.** Every size was checked at the five corners in plain ngspice with the check on, and no
device of the cells sits in such a bin (an operating point of the whole receiver reports no
fatal check at tt, ss_cold and ff_hot). The latch moved to W = 3.2 um and 3.9 um at L = 0.4 um.
A new size is checked the same way before it is simulated.
