DC sweeps of the latch
======================

**Seen.** Six DC sweeps of the differential input, up and down in 0.2 mV steps, took 6.5 minutes
and found no trip point. With 5 mV steps the output flipped back and forth within the hysteresis
band.

**Cause.** Near the trip point the latch has three operating points, and ngspice's DC sweep does
not keep to the branch that it came from once Newton needs gmin or source stepping.

**Fix.** The trip bench ramps the input slowly in a transient, once up and once down, at each
common mode. A ramp of 80 mV in 2 us reads the trip points to about 0.2 mV and costs about 2 s a
common mode.
