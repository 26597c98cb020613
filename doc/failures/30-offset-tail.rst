Offset tail at 300 samples
==========================

**Seen.** In 300 fixed-seed samples of the trip bench at ss_cold the worst trip point reached
42.56 mV (sample 69), with an offset sigma of 6.63 mV, against an aim of 40 mV for 300 samples
at ss_cold and ff_hot. At ff_hot the offset sigma was 6.27 mV, and one sample kept 4.14 mV of
hysteresis (design review, Q6 and Q9). The first release had 4.57 mV of offset sigma at ff_cold.
The locked 30 samples gave at most 31.4 mV.

**Cause.** A VT step in one device at a time (trip bench, schematic core, on a scratch copy of the
cells that was not kept; Matching and hysteresis, Offset sources at ss_cold and ff_hot) split the
sigma of V+ at ss_cold, CM 0.8 V, as follows: the four latch devices 37%, the fold sources 20%,
the bleeds 12%, the NMOS source resistors 8% and the tracking sources 8%. The drawn latch at
L = 0.3 um has a VT sigma of 6.4 mV a diode and 5.2 mV a cross-coupled device, and each moves
one trip point by 0.56 mV to 0.60 mV per mV. The single 8/0.25 bleed moved both trip points by
0.54 mV to 0.74 mV per mV at 3.0 mV of sigma, and the 1 um wide source resistors carry 4.9% of
resistance sigma each.

**Fix.** Three changes, each weighed against the delay at ss_hot (delay bench, drawn core, 1.3945
ns before):

* The fold sources XMPF1 and XMPF2, their diode XMPFD and the sink line's copy XMPFD2 are at
  L = 0.5 um instead of 0.35 um, at the same width (1.4046 ns alone).
* The bleeds XMBA and XMBB are two fingers of 5.6/0.35 round one drain, and their diode XMBL is
  3.5/0.35 (1.3946 ns alone).
* The source resistors XRS1 and XRS2 are 2 um wide and 12.35 um long (1.3972 ns alone, at 12 um).

Together they give 1.4063 ns at ss_hot, and 24 ps to 30 ps more than before at the other four
corners. They take the offset sigma at ss_cold, CM 0.8 V, from 7.6 mV to 5.9 mV in 60
fixed-seed samples, and the largest worst trip point of those 60 from 36.4 mV to 35.6 mV (trip
bench, drawn core). At ff_hot the same 60 samples give 5.3 mV against
7.1 mV, 29.6 mV against 35.7 mV, and a least hysteresis of 8.6 mV against 6.7 mV.

Three candidates failed on cost, each on a scratch copy of the cells, not kept:

* The fold sources at 226.8/0.7 in 24 fingers, with their lines at L = 0.7 um, gave 1.4662 ns at
  ss_hot, because their drains add to FN1 and FN2.
* The tracking sources at 144/1 and their diode at 36/1 gave 1.4466 ns, and they matter only
  where the NMOS tail works.
* The bleeds at 16/0.5 in two fingers, with XMBL at 5/0.5, gave 1.4326 ns, and moved the
  hysteresis at ff_hot up by about 5 mV (22.1 mV to 29.2 mV, against 17.0 mV to 23.4 mV).

The latch itself was left alone, because a third finger on each device would add about half of
its capacitance to HA and HB. Whether the worst trip point of 300 samples is now under 40 mV
is not known until the 300 samples run on the final cells.
