Latch mismatch of the drawn core
================================

**Seen.** With the drawn and extracted core in the receiver, the trip bench's 30 fixed-seed
samples at tt found no trip point within the ±50 mV ramp in two samples, which print the failing
figure 999 mV, and gave 47.2 mV and 49.1 mV in two more. The other 26 lay between 5.2 mV and
42.3 mV. The same seeds on the schematic core gave 8.1 mV to 36.8 mV. Without mismatch the
hysteresis is unchanged, 18.2 mV to 20.1 mV on both (`signoff sim signoff/piadif.toml trip
--corner tt`, with and without `--schematic`).

**Cause.** The extracted netlist has one instance for each finger, and each instance draws its
own VT offset. The kit's combined models scale that offset by (0.064/L + 0.992)(0.245/W +
0.965)(0.056/(WL) + 0.999) with the instance's own W and L. For a latch finger of 0.7 µm by
0.15 µm the factor is 2.86, against 1.46 for the schematic's XMDA, which is one instance with
W = 9.1 µm and nf = 13. Averaged over its 13 fingers, the drawn XMDA has a VT sigma of 8.2 mV
against 4.2 mV on the schematic, and the drawn XMXA 7.2 mV against 3.6 mV. The input pairs, with
fingers of 10 µm, lose only 6%. The latch was already the largest part of the hysteresis spread
(design review, R1 and R2), so the drawn core doubles it.

**Fix.** The latch was redrawn with two fingers a device, 1.6 um for the diodes and 1.95 um for the
cross-coupled devices, at L = 0.4 um. The factor for one of these fingers is 1.40 (diode) and
1.33 (cross-coupled), so the drawn devices now lose only about 12% against a schematic device of
the same total width. The layout script takes each device's finger width, length and count as
its own numbers, so the two can differ while each pair keeps its common centroid. The resized
latch and its figures are in Matching and hysteresis, under Latch.
