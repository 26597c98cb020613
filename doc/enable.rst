Enable
======

EN high runs the receiver. EN low turns every bias line off through the clamps in piadif_bias
and piadif_fold and holds OUT low through the NOR gate in piadif_out. IREF is still sunk while
EN is low, so the pin never floats, but that current comes from the reference and not from VDD.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Enable time (ns)
     - enable_time
     - 200
     - 113.7
     - 131.2
     - 96.2
     - 126.2
     - 106.2
   * - Disabled VDD current (uA)
     - disabled_current
     - 1
     - 0.034
     - 0.015
     - 0.034
     - 0.034
     - 0.072
   * - Bits read high while EN is low
     - disabled_output
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Zeros read as ones after EN rises
     - enable_false_ones
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - EN falling to OUT low (ns)
     - none
     -
     - 1.29
     - 2.04
     - 1.78
     - 1.00
     - 1.12
   * - EN falling to VDD current under 1 uA (ns)
     - none
     -
     - 18.9
     - 24.3
     - 32.6
     - 17.8
     - 53.2

Each figure is the worst of CM 0.1 V, 0.9 V and VDD - 0.1 V. They come from
`signoff sim signoff/piadif.toml enable --corner C` (or `make enable CORNER=C`) at each corner,
with the drawn and extracted core and the other blocks on their schematics. The four rows are
the project's own. The 1 uA limit is the architecture's disabled-current budget, and 200 ns is
the enable time we promise in the datasheet, about 50% above the worst corner. The bench took
65 s to 84 s of CPU time a corner (84 s at tt), with a second simulation running beside it.

Enabling
--------

When EN rises, the master PMOS line VBP falls first, in 15 ns to 20 ns, because the code legs must
discharge about 250 um2 of PMOS gate. The NMOS lines and the fold source and sink lines settle
within about 50 ns. The slowest node is the tail switch's reference VREF. While EN is low it is
clamped to VDD and SP sits near 0.3 V. The PMOS tail then charges SP, and the gate of the 400 um
switch kicks VREF to about 2.5 V, from where one 10 uA unit (XMRS) brings it back at about 35
mV/ns. Until it does, the switch is off, the NMOS tail starves, HA and HB both sit near 0 V, and
the output mirror's standing current pulls OUT high whatever the input. Without a hold, OUT read 8
to 18 zeros as ones in the first 50 ns to 95 ns (see below). The node levels and times in this
paragraph come from transients on the extracted core at tt (CM 1.7 V) and ss_cold (CM 0.9 V), made
with a deck that was not kept, and the counts of false ones from the enable bench.

To avoid that, piadif_bias holds OUT low until the tails have settled:

.. list-table::
   :header-rows: 1

   * - Device
     - Role
   * - XMTC
     - precharges the timer node T to VDD while EN is low
   * - XMTS
     - a copy of XMRS, which discharges T once VBN is up
   * - XMTK
     - 0.9 pF of NMOS gate on T
   * - XMH1P, XMH1N, XMH2P, XMH2N
     - two inverters from T to HOLD

HOLD drives the disable input of piadif_out in place of ENB, so it holds both OX and OUT low. It
falls when T passes the first inverter's threshold, 96 ns to 131 ns after EN, and OUT is right
from its first bit. Because XMTS is the same device as XMRS on the same line, the hold tracks the
recovery of VREF over process, temperature and bias code. Both nodes sit at a rail once the
macro has settled, enabled or not, so the hold draws no static current. When EN falls, XMTC
charges T back, HOLD rises, and OUT is low 1.0 ns to 2.0 ns later.

Enable testbench
----------------

The enable bench drives PRBS-7 at 400 Mb/s, +-100 mV at the pins, from time 0 with EN low, and
raises EN at 20 ns. Each bit is read at its centre plus the delay measured over the last 24 bits
of the record, the way the prbs bench counts errors. The enable time runs from EN
crossing VDD/2 to the centre of the first bit from which every bit to the end of the record
(268.75 ns) is right. A bit read before EN rises must be low. A zero read as a one after EN rises
counts as a false one, and a one held low by HOLD only delays the enable time. In a second
transient at each common mode the input is held at a one and EN falls at 10 ns. OUT must then
fall, and the disabled current is the VDD current averaged from 900 ns to 1 us after EN falls,
which excludes the flip-flop and IREF because both are fed from the bench's own supply. The
current is still falling slowly there (0.042 uA at ff_hot 5 us after EN fell, in a longer draft
of the deck on the cells without the hold), so the figure is an upper bound. Any measurement
that fails prints 999.

The measurement include is checked by the project's tests on small decks with a known enable
time, a wrong last bit and no EN edge.

Before the hold
---------------

The same bench on the cells without the hold (the commit that added the bench), drawn core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Enable time (ns)
     - Zeros read as ones
     - Enable time with the hold (ns)
   * - tt
     - 68.7
     - 11
     - 113.7
   * - ss_cold
     - 93.7
     - 18
     - 131.2
   * - ss_hot
     - 61.2
     - 11
     - 96.2
   * - ff_cold
     - 73.7
     - 15
     - 126.2
   * - ff_hot
     - 48.7
     - 8
     - 106.2

At the five corners the hold costs 35 ns to 58 ns of enable time and releases OUT at least 1.4
times later than the output settled without it.

Crossings and bias codes
------------------------

The hold's margin depends on how its timer tracks the recovery of VREF, so the bench also ran at
four crossings with `signoff sim signoff/sweeps/crossings.toml enable --corner C`, with and without
the hold. These runs are not part of `make crossings`.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Without the hold (ns, false ones)
     - With the hold (ns, false ones)
   * - sf, -40 C, 1.6 V, high res and cap
     - 93.7, 18
     - 131.2, 0
   * - fs, -40 C, 1.6 V, high res and cap
     - 78.7, 16
     - 123.7, 0
   * - ff, -40 C, 1.6 V, high res and cap
     - 78.7, 16
     - 123.7, 0
   * - ff, 125 C, 1.6 V, low res and cap
     - 48.7, 8
     - 96.2, 0

At bias code 0 every current halves, and both VREF's recovery and the hold take about twice as
long. A copy of the enable bench with BIAS1 low and a record 82.5 ns longer, run once at tt and
ss_cold and not kept, gave 223.7 ns and 243.7 ns with no false ones. The same copy with the bench's
own record, on the cells without the hold, gave 128.7 ns and 178.7 ns with 19 and 26 false ones.

Not run
-------

The enable bench was not run with mismatch samples, at codes 1 and 3, or at the other four
crossings. The enable time at codes other than 2 is not a row, and is above 200 ns at code 0.
