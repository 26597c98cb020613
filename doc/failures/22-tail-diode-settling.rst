PMOS tail diode too slow after enable
=====================================

**Seen.** With the PMOS tail at L = 1 um and 640 um, fed from its own 10 uA diode (the third
attempt of the failure note on the dead band), the enable bench failed at tt: at CM 0.1 V the
first 16 zeros after the output hold were read as ones (enable time 188.7 ns), and at CM 0.9 V
and 1.7 V no bit could be judged, so every figure was 999 (``signoff sim signoff/piadif.toml
enable --corner tt``, drawn core). With the same cells but the tail back on VBP at L = 0.5 um,
the bench gave 113.7 ns and no false ones.

**Cause.** The tail's gate, VBT, carries about 3.7 pF (640 um2 of gate) and is held at VDD while
EN is low. After EN rises a single 10 uA unit must pull it down by about 0.8 V, which takes over
200 ns, while the output hold lets OUT go after about 110 ns at tt. The old tail shared VBP with
the master line, whose 40 uA and much smaller gate area settle in a few tens of nanoseconds.

**Fix.** The diode XMTD is now half of the tail (320 um) and its sink XMTS eight VBN units
(80 uA). The enable time at tt is 106.2 ns with no false ones at any of the three common modes,
and the tail sum is unchanged (0.822 at ss_cold, drawn core). Four units gave 118.7 ns but two
zeros read as ones at CM 1.7 V, and two units 156.2 ns with false ones at CM 0.1 V and 1.7 V (a
copy of the enable run's deck with the cells edited, run by hand). The price is 70 uA of supply current. The tail at
L = 0.75 um and 480 um has 44% less gate, but lost a little tail sum (0.822 against 0.828 at
ss_cold on the schematic, a DC sweep run by hand), so it was not taken.
