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
unit's gate (XMRL, 0.42 um by 6 um) bleeds it down. The low state is kept by an inverter and an
NMOS in the pull-down. With EN high from the start, the bleed leaves GATE low as the one operating
point. With EN rising and the lane held at a one, GATE fell 49 ns (ss_cold) to 60 ns (ss_hot) after
HOLD, well beyond the 17.5 ns of PRBS-7's longest run of ones, and OUT first read the one 141 ns
(ff_hot) to 175 ns (ss_cold) after EN, inside the 200 ns enable time (a deck with the input held
at a one, at ss_cold, ss_hot and ff_hot, not kept). At L = 16 um the bleed took 100 ns to 158 ns,
and an idle lane read its one only 214 ns to 233 ns after EN. At bias code 0 the hold and the
bleed both scale with the code, and the one is read 267 ns (ss_hot, ff_hot) to 322 ns (ss_cold)
after EN.

A first version grounded RN, the node under GATE's pull-down switch, while HOLD was high, because
it floated there and the enable bench found it 2.33 V over VDD. HOLDB rises a few nanoseconds
before HOLD falls, so GATE then discharged through that clamp before OX was released, OUT followed
OX up from its clamped low, and the enable bench read one zero as a one at ff_hot, CM 0.9 V. RN is
now held at VDD by a PMOS on HOLDB, and no zero is read as a one at any phase of the EN edge.
