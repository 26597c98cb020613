Bias codes
==========

BIAS1 and BIAS0 switch the code legs of piadif_bias, which set the current of the master PMOS
line. Two 10 uA units are always on, BIAS0 adds one and BIAS1 adds two, so the line carries 20,
30, 40 or 50 uA. Every bias line of the macro is a copy of that master, so the tails, the fold
currents, the standing current in HA and HB and the output mirrors all scale with the code, and
the delay grows and the supply current falls as the code goes down.

The latch bleeds are the exception. Their diode XMBL carries the bleed line's current less VBL over
RBL, a VGS over a poly resistor that does not scale with the code. As the code falls, the bleeds
take a smaller share of the standing current, and at code 0 the line's 10 uA is less than VGS over
RBL, so they turn off. The latch then keeps more of its standing current, and the hysteresis grows
as the code falls. At code 0 it rises above the specification's 40 mV at tt (trip ramps at the pins
on the extracted core, at five common modes, from a deck run by hand and not kept). Every row of
the specification is judged at code 2, and the 10 mV to 40 mV window of the hysteresis holds at
code 2 only.

.. list-table::
   :header-rows: 1

   * - Code
     - BIAS1
     - BIAS0
     - Bias current (of nominal)
   * - 0
     - 0
     - 0
     - 0.50
   * - 1
     - 0
     - 1
     - 0.75
   * - 2 (default)
     - 1
     - 0
     - 1.00
   * - 3
     - 1
     - 1
     - 1.25

Codes testbench
---------------

The codes bench sets BIAS1 and BIAS0 through the fixture's VB1 and VB0 sources and, for each code,
runs two measurements at CM 0.1 V and at VDD - 0.1 V, +-100 mV at the pins:

- single edges both ways, each from the operating point on its own side and timed by the same
  edge measurement as the delay bench, and
- PRBS-7 at 400 Mb/s, with bit errors counted at each bit centre after the measured delay, as in
  the prbs bench, and the VDD current averaged over the counted bits.

It prints, for codes 0 to 3, the worst delay of the four edges (`codeN_delay_ns`), the errors of
the worse end (`codeN_errors`) and the supply current of the worse end (`codeN_supply_ma`).
No row holds these figures. The top common mode always draws the larger current, because the
NMOS pair then carries the whole tail and the tracking fold sources add their copy of it.

All figures below come from `make codes`, which runs
`signoff sim signoff/piadif.toml codes --corner C` at tt, ss_cold and ss_hot. They are simulated
with the drawn and extracted core and the other blocks on their schematics, which is what
signoff/piadif.toml gives. The bench took 200 s to 260 s of CPU time a corner, with a second
simulation running beside it.

Results on the first release
----------------------------

These tables and the next section were measured on the first release's cells, whose latch, fold
sources and output mirror have since changed, and are kept to show each edge. The datasheet's Bias
codes table gives the final cells, on which codes 1, 2 and 3 hold 400 Mb/s at tt and at ss_cold
and code 0 at neither.

Delays are in ns, rise and fall, and the supply current is in mA.

tt (1.8 V, 27 C)

.. list-table::
   :header-rows: 1

   * - Code
     - Delay at CM 0.1 V
     - Delay at CM 1.7 V
     - Worst delay
     - Bit errors
     - Supply at CM 0.1 V
     - Supply at CM 1.7 V
   * - 0
     - 2.502, 2.504
     - 2.329, 2.360
     - 2.504
     - 0
     - 0.393
     - 0.541
   * - 1
     - 1.849, 1.837
     - 1.824, 1.838
     - 1.849
     - 0
     - 0.576
     - 0.793
   * - 2
     - 1.477, 1.459
     - 1.546, 1.551
     - 1.551
     - 0
     - 0.779
     - 1.072
   * - 3
     - 1.272, 1.253
     - 1.400, 1.399
     - 1.400
     - 0
     - 0.964
     - 1.328

ss_cold (1.6 V, -40 C)

.. list-table::
   :header-rows: 1

   * - Code
     - Delay at CM 0.1 V
     - Delay at CM 1.5 V
     - Worst delay
     - Bit errors
     - Supply at CM 0.1 V
     - Supply at CM 1.5 V
   * - 0
     - 2.550, 2.536
     - 2.748, 2.853
     - 2.853
     - 0
     - 0.355
     - 0.469
   * - 1
     - 1.860, 1.818
     - 2.058, 2.081
     - 2.081
     - 0
     - 0.522
     - 0.695
   * - 2
     - 1.463, 1.415
     - 1.680, 1.673
     - 1.680
     - 0
     - 0.718
     - 0.967
   * - 3
     - 1.267, 1.220
     - 1.505, 1.490
     - 1.505
     - 0
     - 0.884
     - 1.199

ss_hot (1.6 V, 125 C)

.. list-table::
   :header-rows: 1

   * - Code
     - Delay at CM 0.1 V
     - Delay at CM 1.5 V
     - Worst delay
     - Bit errors
     - Supply at CM 0.1 V
     - Supply at CM 1.5 V
   * - 0
     - 2.981, 2.928
     - 2.823, 2.794
     - 2.981
     - 0
     - 0.398
     - 0.546
   * - 1
     - 2.198, 2.152
     - 2.205, 2.177
     - 2.205
     - 0
     - 0.585
     - 0.805
   * - 2
     - 1.781, 1.740
     - 1.889, 1.863
     - 1.889
     - 0
     - 0.789
     - 1.089
   * - 3
     - 1.586, 1.549
     - 1.746, 1.719
     - 1.746
     - 0
     - 0.975
     - 1.350

Which codes held 400 Mb/s on the first release
-----------------------------------------------

We count a code as holding 400 Mb/s when its worst delay at +-100 mV stays under 2.0 ns, which is
the 2.5 ns bit less 0.5 ns for the delay spread and the flip-flop's setup. By that rule, on the
first release's cells:

.. list-table::
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
   * - 0
     - no (2.50 ns)
     - no (2.85 ns)
     - no (2.98 ns)
   * - 1
     - yes (1.85 ns)
     - no (2.08 ns)
     - no (2.20 ns)
   * - 2
     - yes (1.55 ns)
     - yes (1.68 ns)
     - yes (1.89 ns)
   * - 3
     - yes (1.40 ns)
     - yes (1.51 ns)
     - yes (1.75 ns)

Codes 2 and 3 held 400 Mb/s at all three corners, code 1 at tt only, and code 0 at none of
them. The PRBS-7 runs in the same bench gave no bit errors for any code at either common-mode
end at all three corners, code 0 at ss_cold and ss_hot included. Note that this count samples
each bit after the delay measured in the same run, so it shows that the receiver still resolves
every bit at half the bias current, not that a sampler at a fixed phase would catch it. A design
that runs at code 0 or 1 must place its sampling by the longer delay, or run slower.

The ff corners, common modes between the two ends, mismatch samples and the enable time at codes
other than 2 were not run.
