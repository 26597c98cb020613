Hysteresis dip at the top common mode at ff
===========================================

**Seen.** At ff the hysteresis at CM VDD - 0.1 V is well below that at the other trip common
modes: 11.9 mV against 14.6 mV to 15.0 mV at ff_cold, and 17.0 mV against 25.8 mV to 26.1 mV at
ff_hot, while at ss_hot the top common mode has the most (trip bench, extracted core). It is the
common mode where the one mismatch sample under 5 mV loses its hysteresis (see Matching and
hysteresis).

**Cause.** The latch state moves FN, because the PMOS cascode that carries more current needs more
VSG. The output conductance of the devices that drain into FN turns that into a current against
the state, which narrows the hysteresis. At the top common mode the NMOS pair carries the tail with
little VDS, and at ff its VT is lowest, so its share is largest there. Runs with the NMOS pair at
L = 0.5 um took the ff_cold top point from 11.5 mV to 13.8 mV, and the fold and tracking sources at
L = 1 um took it to 16.0 mV (schematic, copies of the cells).

**Fix.** None kept. L = 0.2 um for the NMOS pair gave 12.3 mV but cut the tail sum at ss_cold from
0.70 to 0.64, and wider PMOS cascodes (60 um) gave 13.0 mV for 70 ps more delay at ss_hot. The
case stays recorded with the hysteresis floor's pending row.
