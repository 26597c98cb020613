Latch too slow for the drawn core
=================================

**Seen.** With the latch at L = 0.5 um for matching and the fold devices at four times their
area, the delay at ss_cold was 1.32 ns on the schematic, and the drawn core added 0.13 ns to
0.19 ns more (delay bench, schematic and extracted). Of that, 0.85 ns passed between the input
crossing and the crossing of HA and HB.

**Cause.** A diode and cross-coupled load resolves slowly: HA and HB stay held by their diodes,
the loop gain is only the square of the width ratio, and each node must swing about 0.5 V on
80 fF to 100 fF with 100 uA. Extra capacitance on HA or HB costs about 8.5 ps a femtofarad at
ss_cold, on FN about 1.5 ps a femtofarad, and on FP almost nothing (short transients with a
capacitor added, schematic).

**Fix.** The latch went to L = 0.4 um, the PMOS cascodes to 30 um, the output mirror inputs to
one finger of the diode, and the fold sources back to L = 0.25 um at 1.6 times their first width,
while the fold sinks, which sit on FP, went to L = 1 um at twenty times their first area to keep
the offset. The delay on the drawn core is now 1.35 ns at ss_cold and 1.38 ns at ss_hot, the
worst corner (delay bench, extracted).
