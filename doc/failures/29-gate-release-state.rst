Output gate left closed by the operating point
==============================================

**Seen.** The first output gate that waited for the latch's zero was a static latch: GATE =
not((GATEB or OX) and HOLDB), with GATEB its inverse. The delay bench at fs, 125 C, 1.98 V, low
res printed 99 for its falling edge, because OUT was low before the input fell.

**Cause.** With EN high from the start and the input at a one, OX is low and HOLD is low, so the
latch reduces to two cross-coupled inverters, and the operating point may settle with GATE high.
OUT then stays low until the first zero. In the chip that only delays the first bit after power-up,
but every bench that starts from the operating point with EN high and the input at a one depends on
which state ngspice finds.

**Fix.** GATE now holds its high state on its own capacitance only, and a long NMOS from the 10 uA
unit's gate (XMRL, 0.42 um by 16 um) bleeds it down. The low state is kept by an inverter and an
NMOS in the pull-down. With EN high from the start, the bleed leaves GATE low as the one operating
point. After EN rises with the lane held at a one, GATE fell 44 ns (ss_cold) to 131 ns (ss_hot)
after HOLD, far beyond the 17.5 ns of PRBS-7's longest run of ones (a copy of the enable deck
with the input held high, not kept; at L = 8 um it was 38 ns to 51 ns).
