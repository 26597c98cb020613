Piadif LVDS receiver
====================

Piadif is an LVDS receiver hard macro for SKY130. It takes a differential input of ±100 mV or more
at 400 Mb/s, at any common mode from 0.1 V to VDD − 0.1 V, and gives a CMOS output that drives
one sky130_fd_sc_hd flip-flop. It works from 1.6 V to 1.98 V and from −40 °C to 125 °C, takes
about 1.2 mA at 1.8 V, and has about 24 mV to 28 mV of hysteresis at tt, 17.4 mV to 35.8 mV over
every process, poly corner, supply and temperature, so a slow or idle input does not chatter.

An NMOS and a PMOS input pair work side by side, so one of them always has headroom. A tail
switch hands the tail current to the NMOS pair as the common mode rises. Both pairs are folded
into two latch nodes, HA and HB, where a diode and cross-coupled load gives the hysteresis. The
fold sources carry a copy of the switched NMOS tail, so the standing current in the latch stays
flat over common mode, and a bleed on each latch node, smallest when cold and at low poly
resistance, makes the latch's trip current follow the pairs' transconductance over the corners.
An output mirror and a NOR gate make the CMOS output.
A 100 Ω centre-tapped poly termination and a cascoded bias mirror with a 2-bit code complete the
macro.

.. code-block:: text

    INP ─┬───────────┬──────────────┐
     piadif_term   NMOS pair     PMOS pair                 piadif_core (drawn)
    CT ──┤           │ FN1/FN2      │ FP1/FP2
    INN ─┴───────────┴──────────────┴─► piadif_fold ─► HA/HB ─► piadif_out ─► OUT
                                        (tails, switch,   (hysteresis
                                         folds, cascodes)  load in core)
    IREF, EN, BIAS[1:0] ─► piadif_bias ─► bias lines to every block

The input core (both pairs, their source resistors and the latch load) is drawn and extracted.
The termination, bias, fold and output blocks are schematics, simulated with junction areas and
estimated wire loads between the blocks. They are not drawn yet, so the macro has no complete
layout or abstract view.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Direction
     - Description
   * - INP, INN
     - input
     - LVDS lane, terminated on die between the pins (see CT for the resistance)
   * - CT
     - analog
     - termination centre tap; leave it open, or decouple it to VSS off the macro
   * - OUT
     - output
     - received data, high when INP is above INN; drives one sky130_fd_sc_hd D input and about
       30 µm of wire
   * - EN
     - input
     - 1 receives, 0 turns every bias line off and holds OUT low
   * - BIAS1, BIAS0
     - input
     - bias code, 0 to 3; the default is code 2 (BIAS1 = 1, BIAS0 = 0)
   * - IREF
     - input
     - 20 µA reference current into the pin
   * - VDD, VSS
     - supply
     - 1.6 V to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply VDD
     - 1.6 V to 1.98 V
   * - Junction temperature
     - −40 °C to 125 °C
   * - Input common mode
     - 0.1 V to VDD − 0.1 V
   * - Differential input at the pins
     - ±100 mV or more
   * - Data rate
     - 400 Mb/s (600 Mb/s is met at tt, see below)
   * - Reference current IREF
     - 20 µA, sunk by the macro whether EN is high or low
   * - Source impedance of the driver
     - 50 Ω each side (the benches' source)

Connecting the macro
--------------------

**IREF.** The bias mirror sinks IREF through a self-cascoded NMOS diode. The pin sits 0.89 V
above VSS at tt, 0.91 V at ss_cold and 0.87 V at ff_hot (an operating point of the receiver with
20 µA in, EN high and CM 0.9 V, from a short deck run by hand on the model bench's netlists of
those corners; the deck was not kept), so the reference must be a current source into the pin that keeps
its output within about 0.7 V of VDD at 1.6 V, for example a PMOS mirror from a band-gap current.
Every bias current in the macro scales with IREF except one part of the latch bleed, a VGS over
a poly resistor, so the hysteresis moves with IREF as it does with the bias code (below). The
macro draws IREF even when EN is low, so a chip that needs the full power-down must switch the
reference off too.

**CT.** The termination is two 50 Ω halves of untrimmed generic poly from INP and INN to CT. The
pin can be left open. A capacitor from CT to VSS off the macro shunts common-mode noise. CT must
not be tied to a supply, because that forces the input's common mode.

The termination follows the poly's sheet resistance and temperature, so its value between INP and
INN moves over the corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Termination (Ω)
     - 100.05
     - 109.1
     - 126.6
     - 82.4
     - 95.6

The tt figure is the rterm that the function bench prints in the CI run, from the operating point
of the receiver at CM 0.9 V. That bench runs at tt alone, so the other four are calculated from
the kit's model of sky130_fd_pr__res_generic_po with each corner's sheet resistance, poly width
bias and temperature, which gives the same 100.05 Ω at tt. The kit's model has no voltage
coefficient for this resistor, so the figures hold at any common mode.

Every row of this datasheet takes its amplitude at the pins, so none depends on the termination,
but the driver's amplitude does. A current-mode driver that gives ±100 mV into 100 Ω gives only
±82 mV at ff_cold, under the ±100 mV that every row assumes, so the driver must be sized for
±100 mV into 82 Ω. A 100 Ω line sees up to 12 % of an incident edge reflected (at ss_hot).

**EN.** EN is a 1.8 V CMOS input. With EN low every bias line is clamped off, OUT is held low, and
the macro draws under a microamp from VDD (IREF apart). After EN rises, OUT stays low until the
bias lines have settled and the latch holds a zero, and then follows the input, so its first rise
is always a whole edge. A lane that idles at a one is released about 50 ns after the hold instead;
see Enable and disable below for the times.

**Bias code.** BIAS1 and BIAS0 set the bias current to 0.50, 0.75, 1.00 or 1.25 of nominal for
codes 0 to 3. Code 2 is the default, and every figure of this datasheet is at code 2 unless a table
says otherwise. The latch bleed's VGS over its poly resistor does not scale with the code, so the
bleeds take less of the latch's current as the code falls, and at code 0 the bleed line's 10 µA
is less than that part and the bleeds turn off. The hysteresis therefore grows as the code falls,
and at code 0 it rises above 40 mV at tt (trip ramps at the pins on the extracted core, at five
common modes, from a deck run by hand and not kept). The specification's window of 10 mV to 40 mV
holds at code 2 only. The bias-code table below gives the delay and supply current of each code
and the corners at which each holds 400 Mb/s.

Results
-------

Sources and runs
~~~~~~~~~~~~~~~~

Every figure names where it comes from:

- **extracted**: the drawn and extracted core in the receiver, with the other four blocks on their
  schematics. This is how every row of the sign-off is judged.
- **schematic**: every block on its schematic, core included (`--schematic`).
- **model**: the real-number model of the Behavioural model section.

The results table comes from one whole run of the project's CI, `.ci/run` in a fresh clone of this
release, which runs `make test` and then `signoff run` on signoff/piadif.toml,
signoff/piadif_core.toml and signoff/crossings.toml at the five corners below. The trip rows use 30 fixed-seed mismatch
samples at each corner. Delays are at ±200 mV, the other rows at ±100 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 °C
     - typical
   * - ss_cold
     - slow
     - 1.6 V
     - −40 °C
     - high
   * - ss_hot
     - slow
     - 1.6 V
     - 125 °C
     - high
   * - ff_cold
     - fast
     - 1.98 V
     - −40 °C
     - low
   * - ff_hot
     - fast
     - 1.98 V
     - 125 °C
     - low

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Source
     - Status
   * - Bit errors, PRBS-7 at 400 Mb/s, CM 0.1 V to VDD − 0.1 V in 0.2 V steps (bits)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - extracted
     - met
   * - Bit errors at the hand-over points, CM 0.55 V to 0.85 V (bits, own row)
     - 0
     - 
     - 0
     - 
     - 
     - 
     - extracted
     - met
   * - Bit errors from EN rising, PRBS-7, CM 0.9 V (bits)
     - 0
     - 0
     - 
     - 
     - 
     - 
     - extracted
     - met
   * - Propagation delay, ±200 mV, CM 0.9 V (ns)
     - ≤ 1.5
     - 1.140
     - 1.096
     - 1.265
     - 1.032
     - 1.230
     - extracted
     - met
   * - Delay spread over CM and supply (ps)
     - ≤ 350
     - 195
     - 171
     - 204
     - 190
     - 250
     - extracted
     - met
   * - Pulse-width distortion, 1010, worse CM end (ps)
     - ≤ 150
     - 21
     - 22
     - 12
     - 35
     - 58
     - extracted
     - met
   * - Hysteresis over the trip common modes (mV)
     - 10 to 40
     - 23.6 to 28.5
     - 24.2 to 35.5
     - 25.3 to 30.0
     - 22.7 to 27.2
     - 20.9 to 27.6
     - extracted
     - met
   * - Worst trip point, largest of 30 samples (mV)
     - ≤ 45
     - 27.5
     - 30.6
     - 28.1
     - 27.2
     - 24.1
     - extracted
     - met
   * - Supply current, PRBS-7, worst CM (mA)
     - ≤ 1.4
     - 1.225
     - 
     - 
     - 
     - 
     - extracted
     - met
   * - Model delay against the transistors, ±100 mV (%)
     - ≤ 15
     - 1.14
     - 
     - 
     - 
     - 
     - model against extracted
     - met
   * - Bit errors at 600 Mb/s, CM ends (stretch, bits)
     - 0
     - 0
     - 
     - 
     - 
     - 
     - extracted
     - met
   * - Core hysteresis, piadif_core alone (mV)
     - ≥ 10
     - 23.6
     - 24.2
     - 25.3
     - 22.6
     - 20.9
     - extracted
     - met
   * - Least hysteresis of any of 30 samples (mV, own row)
     - ≥ 5
     - 12.1
     - 12.2
     - 13.4
     - 10.5
     - 8.4
     - extracted
     - met
   * - Tail sum, least over largest over CM (own row)
     - ≥ 0.8
     - 0.945
     - 0.823
     - 0.945
     - 0.951
     - 0.968
     - extracted
     - met
   * - Enable time (ns, own row)
     - ≤ 200
     - 105.2
     - 124.3
     - 93.0
     - 112.9
     - 95.4
     - extracted
     - met
   * - Disabled VDD current (µA, own row)
     - ≤ 1
     - 0.043
     - 0.039
     - 0.056
     - 0.039
     - 0.318
     - extracted
     - met
   * - Bits read high with EN low, zeros read as ones after EN rises (own rows)
     - 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - 0, 0
     - extracted
     - met
   * - Largest excursion above VDD, below VSS on EN edges (mV, own rows)
     - ≤ 300
     - 66, 88
     - 99, 123
     - 63, 80
     - 74, 105
     - 78, 91
     - extracted
     - met
   * - Largest voltage across a device on EN edges (V, own row)
     - ≤ 1.98
     - 1.911
     - 1.723
     - 1.703
     - 2.101
     - 2.103
     - extracted
     - missed at ff_cold, ff_hot

The bit-error rows count at each bit centre after the measured delay. The worst trip point and the
least hysteresis of a sample are over the 30 locked mismatch samples at each corner, and every
other row is without mismatch.

That includes the pulse-width distortion, which is the figure of a receiver with no offset. A
part's input offset moves both trip points to one side, so one edge of a ±100 mV input sees more
overdrive than the other. The delay falls steeply as the overdrive grows, so the two edges part,
and on mismatched parts the distortion can exceed 150 ps (a 1010 deck at ±100 mV and 400 Mb/s on
30 fixed-seed mismatch samples of the extracted core at tt, run by hand and not kept). A chip that
places its sampling point, or takes the duty cycle of a clock lane from the macro, must allow for
it.

The model row compares the model in Icarus with the extracted transistors at tt. The planted
faults were all caught in the same run: the tracking fold sources mirrored 1:1 take
hysteresis_min to 0 mV, the output mirror's missing standing current takes the pulse-width
distortion to 176.9 ps at ss_hot, and one PMOS finger on the wrong drain fails LVS. The run took
22.8 minutes of wall time and 158.7 CPU-minutes on 8 cores with no other simulation beside it,
and ended with SIGNOFF PASS for piadif_core and SIGNOFF OPEN for piadif and the crossings, whose
open item is the own row device_stress (Open items).

PRBS-7 on the whole 50 mV common-mode grid, 29 to 37 common modes a corner, gave no error at any
of the five corners (`make prbs-grid`, extracted core, final cells but for the output gate's
release bleed, which was 16 µm long; EN is high throughout, where that gate is static). The delay
at ±100 mV there runs from 1.108 ns (ff_cold) to 1.574 ns (ss_hot), and the supply current at tt
from 0.878 mA to 1.225 mA over the grid.

Delay breakdown
~~~~~~~~~~~~~~~

The breakdown bench times one ±200 mV edge at CM 0.9 V at each stage: where FN1 and FN2 cross,
where HA and HB cross, where OX passes VDD/2 and where OUT does, each from the input's zero
crossing (`signoff sim signoff/piadif.toml breakdown --corner C`, extracted core, final cells).
OUT is the NOR of OX and the output gate's release signal, with no inverter between.

.. list-table::
   :header-rows: 1

   * - Corner, edge
     - Fold (ps)
     - Latch (ps)
     - OX (ps)
     - OUT (ps)
   * - tt, rising
     - 513
     - 850
     - 1051
     - 1141
   * - tt, falling
     - 512
     - 830
     - 1081
     - 1135
   * - ss_hot, rising
     - 481
     - 917
     - 1143
     - 1250
   * - ss_hot, falling
     - 483
     - 905
     - 1178
     - 1265

At ss_hot the fold now takes 481 ps, the latch 422 ps to 436 ps, the output mirror 227 ps to
273 ps and the gate 87 ps to 107 ps. The second release spent 430 ps in the output mirror, which
slewed OX with a single latch-diode finger against a PMOS mirror of gain 0.75. XMOA now has four
fingers and the PMOS mirror a gain of 2.5 (failure note on the output mirror's gain). The wire
loads on HA and HB are those of the planned routing, 4 fF each to VSS and 1 fF between them, where
the second release had 9 fF to VSS and no coupling. The fold and the latch together take about
40 ps more than in the second release: the longer fold sources and the larger bleeds that cut the
offset cost 10 ps to 30 ps, depending on the corner (failure note on the offset tail), and XMOA's
four fingers load HB.

Crossings
~~~~~~~~~

The locked corners pair slow devices with a low supply and fast devices with a high one. The
shortest bench of each block also ran at twelve crossings that the ranges allow, with the poly
corner varied apart from the FET corner, outside CI (`make crossings`,
signoff/sweeps/crossings.toml, extracted core, final cells). Every row of the specification holds
at every crossing, and so do the margins of this release, a delay of 1.30 ns and a pulse-width
distortion of 100 ps:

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

The least hysteresis is at fast devices, 125 °C and high poly resistance (17.4 mV) and the largest
at slow devices, −40 °C and low poly resistance (35.8 mV), inside the aim of 17 mV to 36 mV that
leaves room for mismatch. The longest delay is at fs, 125 °C, 1.98 V (1.287 ns). signoff/crossings.toml
keeps the hysteresis at those and at the earlier worst cases, the tail sum at sf and fs at −40 °C,
the delay at fs and ss at 125 °C and 1.98 V, the pulse-width distortion at sf and ss there, and
the enable rows at ss, −40 °C, 1.98 V in CI.

Mismatch
~~~~~~~~

The kit's models give the FETs VT mismatch and the poly resistors a relative mismatch. The trip
bench ran with 300 fixed-seed samples at ss_cold and ff_hot, where the worst trip point and the
least hysteresis came closest to their limits, and 90 at ff_cold, where a sample takes longest,
outside CI (`make mismatch`, that is `signoff sim signoff/piadif.toml trip --corner C --samples N`,
extracted core, no trim). The cells were the final ones but for the output gate's release bleed,
which was 16 µm long, and two wire loads inside that gate; the trip bench holds EN high, where the
gate is static. The offset and hysteresis rows are over every trip common mode of every sample.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure (mV)
     - Mean
     - Sigma
     - Least
     - Largest
   * - ss_cold
     - Offset
     - −0.25
     - 5.44
     - −16.46
     - 13.69
   * - ss_cold
     - Hysteresis
     - 31.76
     - 7.03
     - 12.40
     - 55.26
   * - ss_cold
     - Worst trip point of a part
     - 22.42
     - 4.66
     - 10.35
     - 38.22
   * - ff_hot
     - Offset
     - −0.28
     - 5.20
     - −16.25
     - 14.18
   * - ff_hot
     - Hysteresis
     - 25.76
     - 6.04
     - 7.98
     - 44.78
   * - ff_hot
     - Worst trip point of a part
     - 18.56
     - 4.27
     - 7.64
     - 33.21
   * - ff_cold
     - Offset
     - −0.09
     - 4.95
     - −15.70
     - 15.00
   * - ff_cold
     - Hysteresis
     - 24.97
     - 5.71
     - 10.48
     - 41.19
   * - ff_cold
     - Worst trip point of a part
     - 18.63
     - 4.98
     - 7.72
     - 31.07

No part has a worst trip point over 40 mV: the largest is 38.22 mV at ss_cold (sample 158),
33.21 mV at ff_hot and 31.07 mV at ff_cold, against 42.56 mV at ss_cold on the second release.
The offset sigma fell from 6.63 mV to 5.44 mV at ss_cold and from 6.27 mV to 5.20 mV at ff_hot, with
the fold sources, bleeds and source resistors of the failure note on the offset tail. Every part
keeps at least 12.40 mV of hysteresis at ss_cold, 7.98 mV at ff_hot and 10.48 mV at ff_cold, and
no sample of the 690 has less than 5 mV (one of 300 had 4.14 mV at ff_hot before).

Enable and disable
~~~~~~~~~~~~~~~~~~

With EN low every bias line is clamped off, OUT is low, and the macro draws 0.04 µA to 0.32 µA
from VDD (IREF apart). When EN rises, the bias lines settle in about 50 ns, but the reference of
the tail switch is kicked above VDD by the PMOS tail's start and takes up to about 95 ns to come
back. Until then the receiver reads the wrong polarity. An output hold in piadif_bias, a copy of
the current that restores that reference discharging 0.9 pF, keeps OUT low until the tails have
settled. The output gate then opens only when the latch holds a zero, so OUT's first rise is a
whole edge, and no zero is read as a one at any phase of the EN edge. A lane that idles at a one
is released by a bleed instead, 49 ns to 60 ns after the hold ends.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit (own row)
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - EN rising to the first bit from which every bit is right (ns)
     - 200
     - 105.2
     - 124.3
     - 93.0
     - 112.9
     - 95.4
   * - VDD current with EN low, 0.9 µs to 1 µs after EN falls (µA)
     - 1
     - 0.043
     - 0.039
     - 0.056
     - 0.039
     - 0.318
   * - EN falling to OUT low (ns)
     -
     - 2.90
     - 4.56
     - 4.20
     - 2.11
     - 2.34
   * - EN rising to a one read from a lane held at a one (ns)
     -
     -
     - 175
     -
     -
     - 141

Each figure of the first three rows is the worst of CM 0.1 V, 0.9 V and VDD − 0.1 V, and of EN
moved across a bit in quarter-bit steps at CM 0.9 V, under PRBS-7 at 400 Mb/s, ±100 mV, from the
CI run (enable bench, extracted core). The bench also holds that no bit reads high while EN is low
and that no zero reads as a one after EN rises, at every corner and at ss, −40 °C, 1.98 V, high
res (125.1 ns there). OUT falls 2.1 ns to 4.6 ns after EN, where it took 1.5 ns to 3.2 ns before
the output gate waited for HOLDB. The last row comes from a deck with the lane held at a one, at
ss_cold, ss_hot (142 ns) and ff_hot, not kept. At bias code 0 the hold and the bleed are slower:
that lane is read 267 ns to 322 ns after EN. Enable in `doc/` has the details.

Bias codes
~~~~~~~~~~

BIAS1 and BIAS0 switch 10 µA units of the master bias line, and twice as many of the PMOS
tail's own line: two are always on, BIAS0 adds one and BIAS1 adds two. Every current of the macro
but the latch bleed's VGS over its resistor scales with the code, and the delay grows as the
current falls. The table gives the worst delay of the four edges at ±100 mV at CM 0.1 V and
VDD − 0.1 V, and the supply current at the worse common-mode end under PRBS-7 at 400 Mb/s, from
`make codes` (`signoff sim signoff/piadif.toml codes --corner C`, extracted core, final cells)
at tt and ss_cold. The run at ss_hot was stopped to leave the machine to the mismatch records, and
the ff corners were not run.

.. list-table::
   :header-rows: 1

   * - Code (BIAS1, BIAS0)
     - Bias
     - Delay tt (ns)
     - Delay ss_cold (ns)
     - Supply tt (mA)
     - Supply ss_cold (mA)
   * - 0 (0, 0)
     - 0.50
     - 2.482
     - 2.387
     - 0.619
     - 0.544
   * - 1 (0, 1)
     - 0.75
     - 1.737
     - 1.643
     - 0.913
     - 0.820
   * - 2 (1, 0), default
     - 1.00
     - 1.364
     - 1.327
     - 1.225
     - 1.129
   * - 3 (1, 1)
     - 1.25
     - 1.147
     - 1.171
     - 1.521
     - 1.407

We count a code as holding 400 Mb/s when its worst delay at ±100 mV stays under 2.0 ns, the bit
less 0.5 ns for the delay spread and the flip-flop. Codes 1, 2 and 3 hold 400 Mb/s at tt and
ss_cold, and code 0 at neither. The same runs count no bit errors at any code, but they sample
each bit after the delay that they measured, so a design at code 0 must place its sampling point
by the longer delay, or run slower. At code 0 the output hold and the gate's release bleed both
scale with the code, so a lane idling at a one is read 267 ns to 322 ns after EN (ss_hot, ff_hot
and ss_cold, a deck with the lane held at a one, not kept). Bias codes in `doc/` has each edge of
the first release.

Curves
------

Each curve is drawn by a script in `scripts/` from the logs of a bench run, and `make plots` makes
them all again. Every curve comes from the extracted core with the other blocks on their
schematics.

.. image:: piadif_delay.png

Delay of single ±200 mV edges against input common mode at 1.6 V, 1.8 V and 1.98 V, rising
(solid) and falling (dashed), from the spread bench at tt, ss_cold and ff_hot on the final cells
(`signoff sim signoff/piadif.toml spread --corner C`, scripts/plot_delay.py). The delay runs from
0.984 ns to 1.179 ns at tt (195 ps of spread), 0.971 ns to 1.143 ns at ss_cold (171 ps) and
1.014 ns to 1.264 ns at ff_hot (250 ps). The step between 0.9 V and 1.5 V is the hand-over of the
tail from the PMOS pair to the NMOS pair.

.. image:: piadif_trip.png

Hysteresis and offset at the trip common modes over fixed-seed mismatch samples, with the mean,
a band of ±3 sigma and the least and largest sample: 300 samples at ss_cold and ff_hot and 90 at
ff_cold (`make mismatch`, scripts/plot_trip.py).

.. image:: piadif_waveform.png

INP − INN and OUT for 30 bits of PRBS-7 at 400 Mb/s, ±100 mV at the pins and CM 0.9 V, at tt,
from the waveform bench on the final cells (`signoff sim signoff/piadif.toml waveform --corner tt`,
scripts/plot_waveform.py). The same run counts no bit errors in the 127 bits of the cycle.

Behavioural model
-----------------

model/piadif.sv is a real-number SystemVerilog model of the macro for chip simulations. INP and
INN are ``real`` ports in volts, and EN, BIAS1, BIAS0 and OUT are logic. The model has no supply,
IREF or CT pins.

Equations
~~~~~~~~~

With :math:`v = V_{INP} - V_{INN}` and :math:`v_{cm} = (V_{INP} + V_{INN})/2`, the trip points are

.. math::

   V_{+} = V_{os}(v_{cm}) + V_{hys}(v_{cm})/2, \qquad V_{-} = V_{os}(v_{cm}) - V_{hys}(v_{cm})/2

OUT rises when :math:`v` passes :math:`V_{+}` and falls when it passes :math:`V_{-}`, after a delay
that depends on the overdrive, how far the input has gone past the trip point:

.. math::

   t_{rise} = t_{0,r}(v_{cm}) + \frac{k_r(v_{cm})}{v - V_{+}}, \qquad
   t_{fall} = t_{0,f}(v_{cm}) + \frac{k_f(v_{cm})}{V_{-} - v}

The delay counts from the moment the input crossed the trip point, and the overdrive is read
again at every change of the input, so an input that is still ramping when it crosses gets the
delay of the level it reaches. If the input goes back over the trip point before the delay has
passed, OUT does not switch. The overdrive is floored at 0.1 mV. Each of the six figures
:math:`V_{os}, V_{hys}, t_{0,r}, k_r, t_{0,f}, k_f` is given at three common modes, 0.1 V, 0.9 V
and VDD − 0.1 V, and interpolated linearly between them, and held flat beyond the ends.

OUT is low while EN is low. It is unknown (``x``) for the enable time after EN rises, at any bias
code other than the one that the parameters were fitted at, and when the common mode lies more than
10 mV outside the fitted range.

Fit
~~~

The model bench (``model`` in signoff/piadif.toml, scripts/model_bench.py) runs at the corner that
signoff gives it, on the same netlist as every other bench. It times single edges of the
transistors at ±50 mV, ±100 mV and ±200 mV at the three common modes (benches/model_edges.sp),
and takes offset and hysteresis from the trip bench (benches/trip.sp) at the same corner. From
the edges at ±50 mV and ±200 mV it solves :math:`t_0` and :math:`k` of each edge, after taking off the time that the
bench's 250 ps input ramp needs from its zero crossing to the trip point. It then runs the model
in Icarus (model/piadif_edges_tb.sv) with the same ramp at ±100 mV, an amplitude that the fit
never used, and prints the largest difference from the transistors at the three common modes and
both edges as delay_error_pct. The row model_delay holds it to 15 % at tt.

At tt, in the CI run, the model is within 1.14 % of the transistors (extracted core):

.. list-table::
   :header-rows: 1

   * - Common mode
     - Edge
     - Transistors (ns)
     - Model (ns)
   * - 0.1 V
     - rising
     - 1.3637
     - 1.3723
   * - 0.1 V
     - falling
     - 1.3414
     - 1.3516
   * - 0.9 V
     - rising
     - 1.3355
     - 1.3500
   * - 0.9 V
     - falling
     - 1.3157
     - 1.3308
   * - 1.7 V
     - rising
     - 1.2792
     - 1.2723
   * - 1.7 V
     - falling
     - 1.2615
     - 1.2597

The row holds at tt only. The same bench at the other corners on the final cells
(`make model-parameters`) gave 1.75 % at ss_cold, 1.40 % at ss_hot, 1.79 % at ff_cold and 1.05 %
at ff_hot. Note that the delay at ±100 mV is about 1.3 ns, against about 1.14 ns at the ±200 mV of
the delay row: a small input is slow, and the model carries that.

Parameters
~~~~~~~~~~

`make model-parameters` runs the model bench at the five corners and copies each fitted parameter
file into model/corners/, as piadif_CORNER.svh. Each file defines the macro PIADIF_PARAMETERS,
the parameter list of the model at that corner. The files are generated, and are committed with
their generator.

.. include:: model_parameters.rst

The enable time in the files is the datasheet's limit for the enable time, not a fit.

Use in a chip simulation
~~~~~~~~~~~~~~~~~~~~~~~~

Compile the corner's parameter file ahead of the model and the design, and instantiate the model
with the macro:

.. code-block:: systemverilog

    piadif #(`PIADIF_PARAMETERS) u_lvds_rx (
      .INP(rx_p), .INN(rx_n), .EN(rx_enable), .BIAS1(1'b1), .BIAS0(1'b0), .OUT(rx_data)
    );

.. code-block:: text

    iverilog -g2012 model/corners/piadif_tt.svh model/piadif.sv chip.sv

The driver's model must give INP and INN in volts at the pins, after the termination. Without the
parameter list the model takes its defaults, the tt fit rounded.

The model leaves out the supply and temperature within a corner (one file a corner), noise and
jitter, the input current and the termination, the dependence on IREF, mismatch (the fit has
none, so its offset is the systematic one, a few microvolts), and the pulse-width distortion that
comes from the output stage beyond the difference of the two edges' delays.

Testbench
~~~~~~~~~

model/piadif_tb.sv drives the model in Icarus at each corner's parameters (`make model`, which
`make test` runs). It checks that OUT stays low while EN is low and is unknown until the enable
time has passed, that OUT holds just short of each trip point and switches just past it at four
common modes, that step and ramped edges at ±100 mV take the delays of the equations to within
1 ps, that another bias code or a common mode out of range makes OUT unknown, and that OUT is never
unknown while the model is enabled and settled. It then sends 32767 bits of PRBS-15 at 400 Mb/s,
±100 mV, with 250 ps ramps, at each of the three fitted common modes, samples OUT at each bit
centre after the delay and counts the errors. `make test` runs it at the five corners' parameters in about 100 s, and every run passes.

Layout
------

Only the input core, piadif_core, is drawn: both input pairs, the NMOS pair's source resistors
and the four latch devices, 35.7 µm by 101.1 µm (3614 µm²). It is drawn by one Magic script,
layout/piadif_core.tcl, from the kit's device generators (`make layout`). Both pairs are
interdigitated in common centroid with dummies at the row ends, the PMOS pair sits in its own
n-well tied to SP, and the NMOS pair in an isolated p-well over deep n-well tied to SN. It is clean
in DRC and matches its schematic in LVS, and every row of the sign-off simulates its extraction.
The other four blocks are not drawn yet. Drawn core in `doc/` has the floorplan, the matching and
the extracted wiring capacitance.

.. image:: piadif_core.png

Open items
----------

Every row of the specification is met at every locked corner and at every crossing run. One of
the project's own rows is not, and it stands in signoff/pending, which CI prints:

- **Voltage across a device on the enable edges**, 2.101 V at ff_cold, 2.103 V at ff_hot and
  2.105 V at ss, −40 °C, 1.98 V, high res, against 1.98 V. The tail start clamp took the largest
  cause away: SP no longer goes 240 mV under VSS when EN rises. What is left is at 1.98 V only. As
  EN rises, VBN dips about 100 mV under VSS while VCP floats 55 mV over VDD, and as EN falls at the
  1.98 V crossing, SP is lifted 125 mV over VDD. Every node stays within 124 mV of the rails. The
  attempts are in the failure notes on EN falling and on the EN rising stress.

The margins that this release set out to buy before the macro is drawn are met: the delay is at
most 1.265 ns at the locked corners and 1.288 ns at the crossings, the pulse-width distortion at
most 57.6 ps and 80.8 ps, the supply current at tt 1.225 mA, and the worst trip point in 300
samples 38.22 mV at ss_cold and 33.21 mV at ff_hot. Two aims are missed and stand in
signoff/pending as the project's own items:

- The tails, the fold sources and the output mirror's XMOB keep less than 50 mV of saturation
  margin at ss_cold (Headroom).
- CI took 22.8 minutes of wall time on 8 cores, against the aim of 15 minutes.

The macro has no feedback amplifier and no self-biased block: IREF feeds the bias, the replica
stacks that set the cascode levels and the switch reference are open loop, and the bleed line is
a set current into a diode and a resistor. So no stability or start-up row applies. Failsafe
detection of an open input is not built, and only the core is drawn.
