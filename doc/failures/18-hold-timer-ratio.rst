Hold timer copied from a narrow device
======================================

**Seen.** The first hold timer used a tenth of a VBN unit (W = 0.5 um, L = 0.5 um) to discharge a
small gate capacitor. At the five locked corners it released OUT 22.5 ns to 57.5 ns after the output
had settled, but at sf, -40 C and 1.6 V it released at 88.7 ns after EN and one zero at CM 1.5 V
was still read as a one (enable bench in signoff/sweeps/crossings.toml, extracted core). The same
run at fs, -40 C and 1.6 V held OUT until 158.7 ns.

**Cause.** The narrow copy did not keep its ratio to the 5 um unit. In short transients at CM
1.5 V the timer node fell at 18.8 mV/ns at sf_cold and at 7.7 mV/ns at fs_cold, a factor of 2.4
(extracted core, from a deck that was not kept).

**Fix.** The timer now uses a whole unit of the same size as XMRS, W = 5 um at L = 0.5 um, with a
0.9 pF gate capacitor (W = 20 um, L = 6 um). Its node falls at 10.6 mV/ns to 12.5 mV/ns at
ss_cold, sf_cold, fs_cold, tt and ff_hot. The first hold inverter moved to L = 0.5 um for both
devices with a 3:1 width ratio, so its threshold sits higher in the supply and the release falls
on the steady part of the ramp.
