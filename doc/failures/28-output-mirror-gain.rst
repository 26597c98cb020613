Output mirror too slow for the drawn macro
==========================================

**Seen.** With the HA and HB loads of the planned routing (4 fF each to VSS and 1 fF between
them), the delay was 1.3945 ns at ss_hot, 1.4165 ns at fs, 125 C, 1.98 V, low res and 1.4151 ns
at ss, 125 C, 1.98 V, high res, and the pulse-width distortion 124.3 ps at ff_hot, against the
margins of 1.30 ns and 100 ps that the drawn macro and the failsafe detector need. Timed stage by
stage at ss_hot (breakdown bench), a rising output spent 465 ps to the fold crossing, 390 ps in
the latch, 424 ps in the output mirror and 116 ps in the output gate. At +-100 mV and ff_hot the
mirror took 503 ps for a rising output and 376 ps for a falling one (a copy of the breakdown bench
at +-100 mV, not kept).

**Cause.** OX falls through XMOA alone, but XMOA must also overcome XMPOA until OB has risen far
enough to turn it off, and OB recovers only through the diode's standing current. OX rises through
XMOB and the PMOS mirror, one stage more. With one finger each and a PMOS gain of 0.75, both paths
ran on about half a latch-diode current, and the rising output lost most when hot, where the
diode's recovery is slowest.

**Fix.** XMOA has four fingers of the latch diode's size and the PMOS mirror a gain of 2.5
(XMPOB 1.5 um, XMPOA 3.75 um, both at L = 0.2 um). XMOA's current is bounded by what XMPOA lets
through, so the extra fingers cost no supply current, only about 4 fF of gate on HB. The NOR's
OX-side PMOS went from 3 um to 2 um and its NMOS from 1 um to 1.2 um, and the OX clamp and
GATE's NMOS in the NOR shrank to take load off OX and OUT. Delay and distortion after the fix are in the README.

These trials failed on the way, each run with the delay and pwd benches on a copy of the cells
and a 48-bit PRBS-7 deck at tt and CM 1.7 V for the supply current (figures schematic apart from
the drawn core; the decks were not kept):

.. list-table::
   :header-rows: 1

   * - Trial
     - Worst delay (ns)
     - Worst distortion (ps)
     - Supply, short deck (mA)
     - Why not kept
   * - XMOA at two fingers, the rest as before
     - 1.441 (falling output)
     - 193.7
     - 1.221
     - the rising output gained 155 ps and the falling one lost 53 ps
   * - the whole mirror doubled (XMOA, XMOB, XMPOA, XMPOB, XMOK)
     - 1.316
     - 133.2
     - 1.262
     - over the 1.25 mA that leaves the failsafe detector its share
   * - XMOA and XMOB at two fingers, PMOS gain 1
     - 1.287
     - 79.0
     - 1.247
     - 3 uA under the supply target
   * - XMOA at two fingers, PMOS gain 1.25, the NOR's PMOS at 6 um and 4 um
     - 1.360
     - 22.6
     - 1.223
     - the larger gate loads OX more than it speeds OUT
   * - XMOA at two fingers, PMOS gain 1.25, XMOK doubled
     - 1.326
     - 215.9
     - 1.238
     - the standing current through XMPOA holds OX up against XMOA
   * - XMOA at four fingers, PMOS gain 2.5, XMOK at L = 0.25 um
     - 1.345
     - 83.2
     - 1.216
     - the shorter XMOK carries less, and the balance moved
