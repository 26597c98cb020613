Crossings
=========

The locked corners put slow devices with a low supply and high resistance, and fast devices with
a high supply and low resistance. The specification's ranges also allow the crossings, and the
poly corner varies apart from the FET corner, so the shortest bench of each block ran once at
twelve of them, outside CI, with the drawn and extracted core: trip for the core, tails for the
fold, delay and pwd for the output. These are the benches of `make crossings`, each run as
``signoff sim signoff/sweeps/crossings.toml BENCH --corner C`` on the final cells. The limits are
the specification's, and tail_sum is the project's own. The hysteresis is the range over the
trip bench's common modes, and the pulse-width distortion the worse of the two common-mode ends.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Hysteresis (mV)
     - Delay (ns)
     - PWD (ps)
     - Tail sum
   * - sf, -40 C, 1.6 V, high res and cap
     - 21.3 to 27.0
     - 1.037
     - 80.8
     - 0.879
   * - fs, -40 C, 1.6 V, high res and cap
     - 22.0 to 29.4
     - 1.151
     - 34.4
     - 0.883
   * - sf, 125 C, 1.98 V, low res and cap
     - 24.1 to 28.6
     - 1.192
     - 78.9
     - 0.968
   * - fs, 125 C, 1.98 V, low res and cap
     - 26.8 to 31.6
     - 1.287
     - 24.6
     - 0.967
   * - ss, -40 C, 1.98 V, high res and cap
     - 22.5 to 33.5
     - 1.071
     - 23.6
     - 0.921
   * - ff, 125 C, 1.6 V, low res and cap
     - 18.9 to 27.7
     - 1.251
     - 15.7
     - 0.967
   * - ff, -40 C, 1.6 V, high res and cap
     - 18.9 to 22.9
     - 1.048
     - 29.8
     - 0.910
   * - ss, 125 C, 1.98 V, low res and cap
     - 30.1 to 33.6
     - 1.246
     - 21.1
     - 0.963
   * - ff, -40 C, 1.6 V, low res and cap
     - 18.8 to 23.2
     - 1.060
     - 17.8
     - 0.899
   * - ss, 125 C, 1.98 V, high res and cap
     - 24.8 to 31.0
     - 1.254
     - 37.5
     - 0.965
   * - ff, 125 C, 1.6 V, high res and cap
     - 17.4 to 23.0
     - 1.254
     - 34.1
     - 0.968
   * - ss, -40 C, 1.98 V, low res and cap
     - 27.0 to 35.8
     - 1.068
     - 12.2
     - 0.913

Every row of the specification holds at every crossing, and so does the tail sum. The first
release gave 9.11 mV of hysteresis at ff, -40 C, 1.6 V with low res and 41.5 mV at ss, 125 C,
1.98 V with high res; the latch current that follows the transconductance (failure note on the
hysteresis spread) gives 18.8 mV and 24.8 mV there now. The least hysteresis is at the hot fast
crossings with high poly resistance and the largest at the cold slow ones with low: 17.4 mV at
ff, 125 C, 1.6 V, high res, and 35.8 mV at ss, -40 C, 1.98 V, low res, both inside the aim of
17 mV to 36 mV. The second release gave 12.6 mV and 36.2 mV there; the larger bleeds of this
release (failure note on the offset tail) raised the least hysteresis. The delay is at most
1.287 ns (fs, 125 C, 1.98 V) and the pulse-width distortion at most 80.8 ps (sf, -40 C, 1.6 V),
inside this release's margins of 1.30 ns and 100 ps. The tail sum, which missed at sf and fs at
-40 C on the first release (0.786 and 0.790), holds there with the longer tails and the wider
PMOS pair.

The pulse-width distortion at ff, -40 C, 1.6 V with low res first gave no value: the transient
stopped at 99.998 ns with "timestep too small", where the 1010 pattern file ended and its source
stepped to 0. The pattern now runs four bits past the forty that the bench counts, and the run
gave 37.4 ps.

signoff/crossings.toml keeps the cases for CI: hysteresis_min at fs, -40 C, 1.6 V, at the ff
crossings at 1.6 V and at ff, 125 C, 1.6 V with high res; hysteresis_max at ss, 125 C, 1.98 V
with high res and at ss, -40 C, 1.98 V with low res; tail_sum at sf and fs at -40 C; delay at fs,
125 C, 1.98 V, low res and at ss, 125 C, 1.98 V, high res; pwd at sf, 125 C, 1.98 V, low res and
at ss, 125 C, 1.98 V, high res; and the enable rows at ss, -40 C, 1.98 V with high res (Enable).
