Crossings
=========

The locked corners put slow devices with a low supply and high resistance, and fast devices with
a high supply and low resistance. The specification's ranges also allow the crossings, so the
shortest bench of each block ran once at eight of them, outside CI, with the drawn and extracted
core (`make crossings`, signoff/sweeps/crossings.toml): trip for the core, tails for the fold,
delay and pwd for the output. The limits are the specification's, and tail_sum is the project's
own.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Hysteresis (mV)
     - Delay (ns)
     - PWD (ps)
     - Tail sum
   * - sf, -40 C, 1.6 V, high res and cap
     - 18.4 to 23.2
     - 1.258
     - 27.9
     - 0.786
   * - fs, -40 C, 1.6 V, high res and cap
     - 16.3 to 20.7
     - 1.378
     - 46.4
     - 0.790
   * - sf, 125 C, 1.98 V, low res and cap
     - 28.2 to 32.7
     - 1.256
     - 7.2
     - 0.911
   * - fs, 125 C, 1.98 V, low res and cap
     - 29.2 to 33.6
     - 1.368
     - 8.7
     - 0.901
   * - ss, -40 C, 1.98 V, high res and cap
     - 20.7 to 28.3
     - 1.211
     - 17.1
     - 0.834
   * - ff, 125 C, 1.6 V, low res and cap
     - 17.4 to 27.6
     - 1.351
     - 16.9
     - 0.907
   * - ff, -40 C, 1.6 V, high res and cap
     - 12.8 to 15.7
     - 1.241
     - 51.0
     - 0.823
   * - ss, 125 C, 1.98 V, low res and cap
     - 35.6 to 36.3
     - 1.360
     - 21.8
     - 0.898

Every row of the specification holds at every crossing. The first circuit gave 9.55 mV of
hysteresis at fs, -40 C, 1.6 V and about 10.5 mV at the two ff crossings at 1.6 V; the resized
latch gives 16.3 mV, 12.8 mV and 17.4 mV there. The ff, -40 C, 1.6 V crossing is the closest to
the 10 mV limit, for the same reason as ff_cold among the locked corners: the hysteresis dips at
the top common mode at ff (see the failure note on the top common mode). The first crossing run on
the drawn core, with 3.9 um cross-coupled devices and the fold sources at L = 0.25 um, gave 9.80 mV
there; 3.94 um gave 11.3 mV, and the fold sources at L = 0.35 um 12.8 mV.

The tail sum misses at the two cold crossings with a slow NMOS or PMOS, 0.786 and 0.790, where
the dead band between the two tails is widest, as it does at ss_cold. That row is pending.

signoff/crossings.toml keeps the cases for CI: hysteresis_min at fs, -40 C, 1.6 V and at both
ff crossings at 1.6 V, and tail_sum at sf and fs at -40 C, all with the drawn core. The figures
above come from one run of `make crossings` on the cells before the output hold was added to
piadif_bias. The hold acts only in the first 100 ns to 130 ns after EN rises, so it does not move
these figures, and the CI run of the released cells gave the same hysteresis and tail sum at the
five crossing cases there. The enable bench with the hold ran at sf and fs at -40 C and at both
ff crossings at 1.6 V (Enable).
