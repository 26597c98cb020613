Delay over 1.5 ns with the wire loads
=====================================

**Seen.** With wire loads on the nets inside the output block and the fold, and the loads
between the blocks estimated for a fold drawn beside the core, the delay at ss_hot went from
1.410 ns to 1.549 ns, and the longer tails of the failure note on the dead band took it to
1.572 ns (delay bench, drawn core). At tt it was 1.394 ns.

**Cause.** A copy of the delay deck that times each node from the input crossing (run by hand,
not kept) gave, at ss_hot for a rising output: FN1 - FN2 crossing at 482 ps, HA - HB crossing
at 1001 ps, OX at 1366 ps, the inverter's output at 1488 ps and OUT at 1581 ps. Adding or
removing capacitance showed where the time goes. A femtofarad on HA or HB costs about 9 ps
(9 fF off both took 81 ps away), and one on FN1 or FN2 about 1.6 ps. After the latch flips, the
output mirror still waits for HA to fall and HB to rise before OX moves, and the inverter and
gate after it add about 200 ps.

**Fix.** Three changes in the latch path, none in the latch or its current:

* The output mirror is turned round (XMOB on HA, XMOA on HB), so OX falls as OUT rises and OUT is
  the NOR of OX and ENB with no inverter between. The NOR's PMOS devices are 3 um instead of
  4 um, which takes load off OX.
* The PMOS mirror is at L = 0.2 um instead of 0.25 um, with XMPOA at 3 um to balance the two
  edges.
* The PMOS cascodes XMPC1 and XMPC2 are two fingers of 15 um round one drain instead of three
  of 10 um, which takes about 2.7 fF of drain junction off HA and HB by the kit's junction
  figures.

The delay is now 1.320, 1.442, 1.479, 1.192 and 1.325 ns at tt, ss_cold, ss_hot, ff_cold and
ff_hot (delay bench, drawn core). Four trials failed on the way, each a copy of the benches'
decks with the cells edited, run by hand:

* The PMOS mirror at L = 0.15 um gave 1.43 ns at ss_hot, but a pulse-width distortion of 175 ps
  at ff_hot, for the reason given in the failure note on unbalanced output paths.
* A 2 um NMOS in the NOR, to pull OUT down sooner, loaded OX and made the distortion 165 ps at
  ss_cold.
* The cascodes at 24 um gave 10 ps more, but raised FN, and the tracking sources kept only 47 mV
  of saturation margin at tt (headroom bench, schematic).
* XMPOA at 3.25 um gave 1.463 ns at ss_hot, but 97 ps of distortion at ss_cold, and the planted
  fault that leaves out the mirror's standing current kept the distortion under 150 ps at every
  corner, so the pwd row no longer caught it. At 3 um the distortion is at most 69 ps and the
  fault gives 178 ps at ss_hot.

The 1.30 ns we aimed for at ss_hot was not reached without more current in the output mirror.
