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
     - 105.2
     - 124.3
     - 93.0
     - 112.9
     - 95.4
   * - Disabled VDD current (uA)
     - disabled_current
     - 1
     - 0.043
     - 0.039
     - 0.056
     - 0.039
     - 0.318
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
     - 2.90
     - 4.56
     - 4.20
     - 2.11
     - 2.34
   * - EN falling to VDD current under 1 uA (ns)
     - none
     -
     - 88.8
     - 106.3
     - 99.2
     - 72.8
     - 992 (see below)

Each figure is the worst of CM 0.1 V, 0.9 V and VDD - 0.1 V, and of the three runs at CM 0.9 V
with EN moved across a bit (Enable testbench, below). They come from the CI run of this release
(enable bench, `signoff sim signoff/piadif.toml enable --corner C` in sign-off, or `make enable
CORNER=C`), with the drawn and extracted core and the other blocks on their schematics. The four
rows are the project's own. The 1 uA limit is the architecture's disabled-current budget, and
200 ns is the enable time we promise in the datasheet. At ss, -40 C, 1.98 V with high res the
enable time is 125.1 ns, with no false one (`signoff run signoff/crossings.toml` in the same CI
run).

OUT now falls 2.1 ns to 4.6 ns after EN, where it took 1.5 ns to 3.2 ns, because the output gate
closes through the weak PMOS XMRP once HOLDB falls. At ff_hot the VDD current falls under 1 uA
82 ns after EN, but the flip-flop's clock edge at 1 us kicks it back up to about 1 uA for a
moment, so the bench, which takes the last crossing of 1 uA, reads 992 ns there. A copy of the
EN-falling run at ff_hot and CM 0.9 V whose clock edge came 1 ns sooner read a peak of 0.97 uA
near 1 us, 0.52 uA at most from 200 ns to 990 ns and 82 ns to settle (not kept). The average from
0.9 us to 1 us, which the row holds, includes that edge.

With the hold alone, one zero was read as a one at ff_hot with EN three quarters of a bit late:
HOLD ended inside a one, and OUT's late first rise was sampled in the zero after it (case Q7 of the
review of the second release). The output gate now opens only while the latch holds a zero (Output
gate release, below), and no phase at any corner reads a false one.

The PMOS tail's diode has code legs of its own from IREF (piadif_bias), at twice the master
line's units, so its 5 pF gate comes down with 80 uA at code 2. With the tail on the master line
instead, VBP settled 70 ns after EN at ss_cold and the enable time reached 186 ns.

Enabling
--------

When EN rises, the master PMOS line VBP falls first, because the code legs must discharge about
250 um2 of PMOS gate, and the PMOS tail's own line VBT with it, from legs of twice the master's
current into the tail's 5 pF of gate. The NMOS lines and the fold source and sink lines settle
within about 50 ns. The slowest node is the tail switch's reference VREF. While EN is low it is
clamped to VDD and SP sits near VSS. The PMOS tail then charges SP, and the gate of the 400 um
switch, whose body is on SP too, carries VREF up with it. The start clamp XMCV in piadif_fold,
whose gate is on VBP, stops VREF within 58 mV to 85 mV of VDD (see below), and one 10 uA unit
(XMRS) then brings it down to its operating level. Until it does, the switch is off, the NMOS
tail starves, HA and HB both sit near 0 V, and the output mirror's standing current pulls OUT
high whatever the input. Without a hold, OUT read 8 to 18 zeros as ones in the first 50 ns to
95 ns (see below, measured before XMCV, when VREF rose about 0.5 V to 1 V above VDD and took
longer to come back). The node levels and times in this paragraph come from transients on the
extracted core at tt (CM 1.7 V) and ss_cold (CM 0.9 V) on the cells before the tail's own line,
made with a deck that was not kept, and the counts of false ones from the enable bench.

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
falls when T passes the first inverter's threshold, and the output gate then opens at the latch's
next zero (below). Because XMTS is the same device as XMRS on the same line, the hold tracks the
recovery of VREF over process, temperature and bias code. Both nodes sit at a rail once the
macro has settled, enabled or not, so the hold draws no static current. When EN falls, XMTC
charges T back, HOLD rises, and OUT is low 1.5 ns to 3.2 ns after the edge at the input of the
buffer that drives EN in the bench.

Output gate release
-------------------

HOLD ending at a fixed time lets OUT rise in the middle of a one, and a rise that starts late in a
bit may still be high when the next bit, a zero, is sampled. piadif_out therefore keeps its gate
closed after HOLD falls until OX is high, that is until the latch holds a zero, so OUT's first
rise is a whole edge from the latch:

.. list-table::
   :header-rows: 1

   * - Device
     - Role
   * - XMRP
     - pulls GATE up while HOLDB (from the timer's first inverter) is low
   * - XMRN1, XMRN2
     - discharge GATE once HOLDB is high and OX is high
   * - XMKP, XMKN, XMRN3
     - an inverter and a keeper that hold GATE low from then on
   * - XMRL
     - a long copy of the 10 uA unit that bleeds GATE down 49 ns to 60 ns after HOLD
   * - XMRC
     - holds RN at VDD while disabled
   * - XMOXC
     - pulls OX low during the hold, so that the release waits for the latch

GATE holds its high state on its own capacitance, so with EN high from the start it has one
operating point, low, and a lane that idles at a one is released by the bleed: OUT read the one
141 ns (ff_hot) to 175 ns (ss_cold) after EN, against 214 ns to 233 ns with a bleed of 16 um
(failure note on the output gate's operating point). Under PRBS-7 the longest run of ones is
7 bits, 17.5 ns, far shorter than the bleed, so the gate opens at a zero.

Before the tail conducts, two things pull SP down from where the disabled macro leaves it, near
VSS. VBT falls from VDD through the tail's 640/1 gate overlap, and VREF, which XMRS starts to
pull down as soon as VBN is up, drags SP through the switch's gate over its n-well. Left alone,
SP went 228 mV under VSS at ff_hot. The tail start clamp in piadif_fold holds SP at VSS instead:

.. list-table::
   :header-rows: 1

   * - Device
     - Role
   * - XMSC
     - 4/0.15 NMOS from SP to VSS, on from EN rising until the tail conducts
   * - XMSP1, XMSP2, XMSN1, XMSN2
     - NOR of ENB and XSP, which drives XMSC's gate (GSP)
   * - XMXP
     - 1/20 copy of the tail on VBT, which charges XSP once the tail conducts
   * - XMXN, XMXR, XMXK
     - hold XSP low while EN is low (XMXN) and until the copy outgrows a weak keeper (XMXR),
       with 35 fF of gate against couplings (XMXK)

XMSC is off whenever EN is low, so the disable sequence below is unchanged. Design failures,
note 27, has the waveforms and the versions that were not kept.

Disabling
---------

When EN falls, the clamps on VBP, VBPF, TRK and VBNF pull the master line, the fold sources and
the fold sinks off in 2 ns to 3 ns, a time set by the picofarads of gate on each line. The
clamps on VBN, VCP and the switch reference VREF are weak on purpose (0.42 um by 1 um), so those
lines follow the master line down instead of snapping to a rail. The PMOS cascodes and the tail
switch therefore stay on until the sources and the tail are off, and FN and SP drain through them
rather than being charged above VDD. FP1 and FP2 are clamped to VSS, and so are the small
internal nodes NPF, XN and ZN of the bias lines (ZP and ZT to VDD). In each code leg the enable
switch sits next to VBP and the code switch under it, so that no node of a leg whose code bit is
low floats near VSS. In the output NOR, HOLD's PMOS sits on the VDD side, so NG never floats
at VDD. Design failures, note 24, has the excursions that each
of these removed.

Enable testbench
----------------

The enable bench drives PRBS-7 at 400 Mb/s, +-100 mV at the pins, from time 0 with EN low, and
raises EN at 20 ns. On the chip a standard cell drives EN, so the bench does too: a
sky130_fd_sc_hd__buf_1 on the bench's supply takes the 0.1 ns ramp of the source and drives the
pin with its own edge. Each bit is read at its centre plus the delay measured over the last 24 bits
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

HOLD ends a fixed time after EN, so with EN at 20 ns it always ends at the same phase of a bit,
and a release in the middle of a one followed by a zero is never seen there. The bench therefore
runs EN rising three more times at CM 0.9 V, with the edge 0.625 ns, 1.25 ns and 1.875 ns later (a
quarter, a half and three quarters of a bit). These records end at 218.75 ns, 20 bits before the
main ones, which still leaves about 30 bits after the slowest enable for the delay taken over the
last 24. Every figure that the bench prints is the worst of all nine transients, and each run
prints its own line.

The measurement include is checked by the project's tests on small decks with a known enable
time, a wrong last bit and no EN edge.

Within the rails
----------------

The enable bench also reads every node of the macro in both transients and compares it with
the rails, and it takes the voltage between each pair of terminals of every device (the list of
pairs is in the bench, from the schematics). It prints the largest excursion above VDD and below
VSS (0 when every node stays inside) and the largest voltage across any device, each the worst
of both edges and the three common modes. A node that was not saved or a transient that ended
early gives 999. `benches/rails.inc` does the work and is checked by the project's tests on small
decks with known excursions, a missing node, an odd pair list and a short transient.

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
     - ss, -40 C, 1.98 V
   * - Above VDD (mV)
     - over_vdd
     - 300
     - 58.4
     - 116.9
     - 55.5
     - 48.1
     - 76.4
     - 124.8
   * - Below VSS (mV)
     - under_vss
     - 300
     - 94.0
     - 116.4
     - 86.9
     - 104.5
     - 97.9
     - 105.2
   * - Across a device (V)
     - device_stress
     - 1.98
     - 1.918
     - 1.717
     - 1.709
     - 2.108
     - 2.110
     - 2.105
   * - VREF peak, EN rising (V)
     - none
     -
     - 1.804
     - 1.602
     - 1.602
     - 1.987
     - 1.989
     - 1.998
   * - Above VDD, EN rising (mV)
     - none
     -
     - 58.4
     - 58.4
     - 55.5
     - 48.1
     - 76.4
     - 42.1
   * - Below VSS, EN rising (mV)
     - none
     -
     - 94.0
     - 116.4
     - 86.9
     - 104.5
     - 97.9
     - 105.2
   * - Across a device, EN rising (V)
     - none
     -
     - 1.918
     - 1.716
     - 1.709
     - 2.108
     - 2.110
     - 2.102
   * - Above VDD, EN falling (mV)
     - none
     -
     - 40.2
     - 116.9
     - 34.6
     - 38.7
     - 28.5
     - 124.8
   * - Below VSS, EN falling (mV)
     - none
     -
     - 51.1
     - 44.7
     - 45.8
     - 53.9
     - 50.2
     - 53.9
   * - Across a device, EN falling (V)
     - none
     -
     - 1.849
     - 1.717
     - 1.645
     - 2.031
     - 2.030
     - 2.105

The last column is the crossing at ss, -40 C, 1.98 V with high res and cap, from
`signoff sim signoff/crossings.toml enable --corner ss_cold_1v98_high`, where the three rows and
the enable time and false ones are held too. The other columns come from `signoff sim
signoff/piadif.toml enable --corner C`. All are on the final cells, with the drawn and extracted
core, the other blocks on their schematics, and EN driven by the buffer. The rows per edge are
read from the lines that the bench prints for each common mode. Before XMCV the same bench gave a
VREF peak of 2.941 V at the crossing and 2.645 V at ff_hot, 961 mV and 665 mV above VDD (Design
failures, note 21).

Every node stays within 125 mV of the rails on both edges, so over_vdd and under_vss are met at
every corner and at the crossing. device_stress is met at tt, ss_cold and ss_hot and missed at
ff_cold, ff_hot and the crossing, all at 1.98 V, by up to 0.13 V:

* On EN rising, the first drop of VBP, fast because the PMOS gates on it hold little charge near
  VDD, pushes VBN about 100 mV under VSS through XMPN's overlap once the weak clamp XMCN has let
  go, while EN's edge and then VBN's rise lift the released VCP up to 55 mV over VDD (2.110 V
  across XMNCP at ff_hot).
* On EN falling, OUT's and ENB's edges pull FP1, FP2 and OX up to 54 mV under VSS (2.03 V at
  ff_cold and ff_hot), and at the crossing SP is lifted 125 mV above VDD (2.105 V against FP1).
* The EN pin itself dips about 3 mV under VSS as the buffer starts to rise (a copy of the deck at
  ff_hot, not kept), so at 1.98 V every enable clamp with its gate on EN sees 1.983 V, and no node
  that a device ties to the opposite rail may pass a rail at all.

On EN rising, SP now stays at VSS while the tail starts (Design failures, note 27). Before the
tail start clamp it went 135 mV to 240 mV under VSS, and device_stress was 2.024 V at tt, 2.115 V
at ff_cold, 2.207 V at ff_hot and 2.103 V at the crossing. The switch reference peaks at 1.98 V to
2.00 V at the 1.98 V corners, within 20 mV of VDD. The device_stress rows stand in signoff/pending
with these causes. The "Before the hold" section below was measured on the first hold timer and
the cells of the first release, and was not run again.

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
crossings. With XMCV, again with the changes of note 24, and again with the tail start clamp, it
was run at the five corners and the 1.98 V crossing only, so the hold's margin at the four
crossings above comes from the cells before them. The code legs were not checked at codes 0, 1 and
3 after their switches were reordered. The enable time at codes other than 2 is not a row, and is
above 200 ns at code 0. The tail start clamp was not checked at codes other than 2, where the
copy's current and the keeper scale together.
