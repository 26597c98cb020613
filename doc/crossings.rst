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
     - 21.7 to 27.5
     - 1.155
     - 67.0
     - 0.879
   * - fs, -40 C, 1.6 V, high res and cap
     - 21.7 to 28.9
     - 1.269
     - 38.3
     - 0.884
   * - sf, 125 C, 1.98 V, low res and cap
     - 21.2 to 25.0
     - 1.332
     - 104.1
     - 0.969
   * - fs, 125 C, 1.98 V, low res and cap
     - 22.5 to 26.6
     - 1.445
     - 78.6
     - 0.967
   * - ss, -40 C, 1.98 V, high res and cap
     - 22.0 to 33.0
     - 1.221
     - 60.9
     - 0.921
   * - ff, 125 C, 1.6 V, low res and cap
     - 15.7 to 23.7
     - 1.380
     - 56.8
     - 0.967
   * - ff, -40 C, 1.6 V, high res and cap
     - 19.1 to 23.1
     - 1.169
     - 51.1
     - 0.911
   * - ss, 125 C, 1.98 V, low res and cap
     - 26.2 to 29.1
     - 1.415
     - 66.5
     - 0.963
   * - ff, -40 C, 1.6 V, low res and cap
     - 20.0 to 24.5
     - 1.173
     - 37.4
     - 0.899
   * - ss, 125 C, 1.98 V, high res and cap
     - 19.4 to 24.8
     - 1.444
     - 107.0
     - 0.966
   * - ff, 125 C, 1.6 V, high res and cap
     - 12.6 to 17.7
     - 1.400
     - 92.3
     - 0.968
   * - ss, -40 C, 1.98 V, low res and cap
     - 27.3 to 36.2
     - 1.208
     - 36.9
     - 0.913

Every row of the specification holds at every crossing, and so does the tail sum. The first
release gave 9.11 mV of hysteresis at ff, -40 C, 1.6 V with low res and 41.5 mV at ss, 125 C,
1.98 V with high res; the latch current that follows the transconductance (failure note on the
hysteresis spread) gives 20.0 mV and 24.8 mV there. The bleed that does it takes its current
from a VGS over a poly resistor, so the least hysteresis has moved to the hot fast crossings with
high poly resistance and the largest to the cold slow ones with low: 12.6 mV at ff, 125 C, 1.6 V,
high res, and 36.3 mV at ss, -40 C, 1.98 V, low res, on a grid of 0.1 V steps (`make grid`; the trip bench gives 12.6 mV and 36.2 mV). Both
are inside the specification, but the first misses the aim of 17 mV that leaves room for the
hysteresis floor under mismatch; that floor is judged at the locked corners only, where the least
nominal hysteresis is 17.2 mV (ff_hot). The tail sum, which missed at sf and fs at -40 C on the
first release (0.786 and 0.790), now holds there with the longer tails and the wider PMOS pair.

The pulse-width distortion at ff, -40 C, 1.6 V with low res first gave no value: the transient
stopped at 99.998 ns with "timestep too small", where the 1010 pattern file ended and its source
stepped to 0. The pattern now runs four bits past the forty that the bench counts, and the run
gave 37.4 ps.

signoff/crossings.toml keeps the cases for CI: hysteresis_min at fs, -40 C, 1.6 V, at the ff
crossings at 1.6 V and at ff, 125 C, 1.6 V with high res; hysteresis_max at ss, 125 C, 1.98 V
with high res and at ss, -40 C, 1.98 V with low res; tail_sum at sf and fs at -40 C; and the
enable rows at ss, -40 C, 1.98 V with high res (Enable).
