# Piadif

Piadif is an LVDS receiver hard macro for SKY130. It receives a ±100 mV differential signal at
400 Mb/s with no bit errors at any input common mode from 0.1 V to VDD − 0.1 V, on a 1.6 V to
1.98 V supply from −40 °C to 125 °C. An NMOS and a PMOS input pair work side by side, and a tail
switch hands the tail current to whichever pair has headroom. Both pairs are folded and summed at
two latch nodes, where a diode and cross-coupled load gives the hysteresis, about 25 mV at tt and
12.6 mV to 36.3 mV over every process, poly corner, supply and temperature: a bleed on each latch node,
smallest when cold and at low poly resistance, makes the latch's trip current follow the pairs'
transconductance. An output mirror and a gate make the CMOS output. A 100 Ω centre-tapped poly termination and a cascoded bias
mirror with a 2-bit bias code complete the macro. After EN rises, a timer in the bias block
holds OUT low until the tails have settled.

```
 INP ─┬───────────┬──────────────┐
  piadif_term   NMOS pair     PMOS pair                 piadif_core (drawn)
 CT ──┤           │ FN1/FN2      │ FP1/FP2
 INN ─┴───────────┴──────────────┴─► piadif_fold ─► HA/HB ─► piadif_out ─► OUT
                                     (tails, switch,   (hysteresis
                                      folds, cascodes)  load in core)
 IREF, EN, BIAS[1:0] ─► piadif_bias ─► bias lines to every block
```

## Results

Every row below is judged with the drawn and extracted core in the receiver and the other four
blocks on their schematics, with junction areas and the estimated wire loads between blocks
(signoff's own wording for such a run is "on the schematic", since not every block is drawn). The
figures come from one whole run of `.ci/run` in a fresh clone, which runs `make test` and then
`signoff run` on signoff/piadif.toml, signoff/piadif_core.toml and signoff/crossings.toml, at the
five locked corners with 30 fixed-seed mismatch samples at each corner for the trip rows. Delays
are at ±200 mV, the others at ±100 mV, at the default bias code. The model row compares the
real-number model with the transistors at ±100 mV.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, PRBS-7 at 400 Mb/s, CM 0.1 V to VDD − 0.1 V (bits) | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Bit errors from EN rising, PRBS-7, CM 0.9 V (bits) | 0 | 0 |  |  |  |  | met |
| Propagation delay, ±200 mV, CM 0.9 V (ns) | ≤ 1.5 | 1.281 | 1.251 | 1.423 | 1.147 | 1.382 | met |
| Delay spread over CM and supply (ps) | ≤ 350 | 209 | 184 | 214 | 204 | 267 | met |
| Pulse-width distortion, 1010, worse CM end (ps) | ≤ 150 | 52 | 52 | 62 | 62 | 126 | met |
| Hysteresis over the trip common modes (mV) | 10 to 40 | 22.2 to 26.6 | 23.8 to 35.1 | 20.1 to 23.9 | 23.0 to 27.4 | 17.0 to 23.4 | met |
| Worst trip point, largest of 30 samples (mV) | ≤ 45 | 26.6 | 31.4 | 26.5 | 25.8 | 27.8 | met |
| Supply current, PRBS-7, worst CM (mA) | ≤ 1.4 | 1.217 |  |  |  |  | met |
| Model delay against the transistors, ±100 mV (%) | ≤ 15 | 1.31 |  |  |  |  | met |
| Bit errors at 600 Mb/s, CM ends (stretch, bits) | 0 | 0 |  |  |  |  | met |
| Core hysteresis, piadif_core alone (mV) | ≥ 10 | 22.2 | 23.9 | 20.0 | 22.9 | 17.2 | met |
| Least hysteresis of any of 30 samples (mV, own row) | ≥ 5 | 11.5 | 12.3 | 9.1 | 12.4 | 6.8 | met |
| Tail sum, least over largest over CM (own row) | ≥ 0.8 | 0.945 | 0.822 | 0.945 | 0.951 | 0.968 | met |
| Enable time (ns, own row) | ≤ 200 | 95.2 | 111.8 | 87.4 | 110.4 | 95.4 | met |
| Disabled VDD current (µA, own row) | ≤ 1 | 0.041 | 0.038 | 0.054 | 0.037 | 0.326 | met |
| Bits read high with EN low, zeros read as ones after EN rises (own rows) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| Largest excursion above VDD, below VSS on EN edges (mV, own rows) | ≤ 300 | 59, 224 | 113, 176 | 57, 240 | 48, 135 | 76, 227 | met |
| Largest voltage across a device on EN edges (V, own row) | ≤ 1.98 | 2.024 | 1.776 | 1.840 | 2.115 | 2.207 | missed at tt, ff_cold, ff_hot |

The planted faults are all caught in the same run: the tracking sources at 1:1 take hysteresis_min
to 0 mV at every corner, the missing standing current takes the pulse-width distortion to 220 ps
at ss_hot, and the PMOS finger on the wrong drain fails LVS. The core alone is clean in DRC,
matches its schematic and covers 3017 µm². In signoff/crossings.toml the hysteresis holds at every
crossing kept there (least 15.7 mV, at ff, 125 °C, 1.6 V, low res; largest 24.8 mV at ss, 125 °C,
1.98 V, high res), the tail sum at sf and fs at −40 °C (0.879 and 0.884), and the enable rows at
ss, −40 °C, 1.98 V, high res (112.6 ns, no false ones), where device_stress misses at 2.103 V.
The verdicts are SIGNOFF PASS for piadif_core and SIGNOFF OPEN for piadif and the crossings.
Two crossing rows were added to signoff/crossings.toml after that run, hysteresis_min at ff,
125 °C, 1.6 V, high res and hysteresis_max at ss, −40 °C, 1.98 V, low res, where the present
circuit has its extremes; `signoff run signoff/crossings.toml` alone then gave 12.6 mV and
36.2 mV there, and SIGNOFF OPEN on device_stress only.
The whole run of `.ci/run` in a fresh clone, with an empty HOME, took 76.6 minutes of wall time
and 327 minutes of CPU time (user and system) on the 8 cores, with other simulations of this
release running beside it for most of that time; the aim of 30 minutes is missed, mostly by the
prbs bench, which takes over 20 CPU-minutes a corner with the drawn core.

Every row of the specification is met at every locked corner. Of the project's own rows, only
device_stress is open, at the 1.8 V and 1.98 V corners and at the 1.98 V crossing. On EN rising,
the gate of the PMOS tail falls from VDD before the tail conducts, and its overlap pulls SP, which
floats near VSS at CM 0.1 V while the macro is disabled, up to 240 mV under VSS; at 1.98 V, gate
overlaps on the enable edges add up to 0.13 V more elsewhere. Every node stays within 240 mV of
the rails. The headroom aim of 50 mV for every saturated device is missed at ss_cold by both tails
and the tracking sources, in the dead band between the pairs. Both stand in `signoff/pending`,
which CI prints, with their attempts.

The hysteresis now lies between 17.0 mV and 35.1 mV at the five corners, and between 12.6 mV and
36.3 mV over the crossings of process, poly corner, supply and temperature on a grid of 0.1 V
steps (`make grid`, Matching and hysteresis); the first release gave 9.1 mV to 41.5 mV there. The
aim of 17 mV to 36 mV is met at the locked corners and missed at ff, 125 °C, 1.6 V with high res
(12.6 mV). In 300 samples at ss_hot and 90 at ff_cold (the trip bench with `--samples`, outside CI; the
300 of `make mismatch` at ff_cold and tt were not run again, for CPU time) the worst trip point
stays under 38.1 mV and every part keeps at least 8.1 mV of hysteresis. The delay breakdown and the
remaining margins are in the datasheet.

The macro has no feedback amplifier and no self-biased block. IREF feeds the bias, the replica
stacks that set the cascode levels and the switch reference are open loop, and the bleed line is a
set current into a diode and a resistor in parallel, so no stability or start-up row applies.

## Datasheet

`doc/datasheet.rst` is the document to place the macro from. It gives the pins, the operating
conditions, how to connect IREF, CT, EN and the bias code, the results over the corners with the
source of each figure, the crossings, the mismatch distributions, the enable time and disabled
current, the bias-code table, the main curves and the behavioural model.

## Getting started

The project needs the `signoff` command, which runs every bench and judges every row, together
with ngspice, Magic, Icarus Verilog and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF
PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make function    # the main job: the whole receiver from enable, PRBS-7 at tt
make test        # the project's own tests and the model's testbench
```

`make BENCH CORNER=NAME` runs one bench at one corner on the drawn core, `make layout` draws the
core into `build/gds/piadif_core.gds`, `make picture` redraws `doc/piadif_core.png` from it, and
`make signoff` runs the whole sign-off as CI does. These runs are recorded outside CI, each with
its results in `doc/`:

| Target | What it runs | Record |
|---|---|---|
| `make mismatch` | the trip bench with 300 samples at tt, ss_hot and ff_cold (this release ran ss_hot with 300 and ff_cold with 90) | Matching and hysteresis; datasheet |
| `make crossings` | trip, delay, pwd and tails at the twelve crossings (signoff/sweeps/crossings.toml) | Crossings |
| `make grid` | the trip bench on a 0.1 V grid at the five corners and at four crossings | Matching and hysteresis |
| `make headroom` | the saturation margin of every device at the five corners, schematic | Headroom |
| `make noise` | the input-referred noise of the opened front end at the five corners, schematic | Matching and hysteresis |
| `make ss-cold` | spread and prbs at ss_cold | Design review |
| `make plots` | `make mismatch`, spread at tt, ss_cold and ff_hot and waveform at tt, then the datasheet's curves (matplotlib from `make plot-tools`) | datasheet |
| `make model-parameters` | the model bench at the five corners, into `model/corners/` and the datasheet's parameter table | datasheet |
| `make codes` | delay, bit errors and supply current at each bias code, at tt, ss_cold and ss_hot | Bias codes |

## Benches

Each bench is a plain ngspice deck in `benches/`, and `benches/fixture.inc` holds what they
share: the 50 Ω per side source with 150 ps edges (20% to 80%) and a sky130_fd_sc_hd__dfxtp_1 on
OUT. Every deck but tails scales its source by the termination that each corner gives, so that
the amplitude is set at the pins, with `benches/termination.inc`. Errors are counted in
the control block at each bit centre after the measured delay, by `benches/errors.inc`, which the
function, prbs, fast and codes decks include. The count is 127 when the delay cannot be measured or the
transient ended before the last sample, for example on "timestep too small". The delay, spread and codes
decks time each edge with `benches/edge.inc`, which takes a rising input edge to OUT rising and a
falling one to OUT falling, and fails the edge when OUT was not on the other side of VDD/2 until
the input crossed. The standing current and the tail currents are read in piadif_fold, which stays
schematic when the core is drawn.

The PRBS-7 tables are written by `scripts/prbs.py` into `tests/cases/`. They run ten bits of the
next cycle past the last counted bit, because a filesource drops to 0 after its last point.
`make test` checks the tables, and runs the measurement includes on small ngspice decks in
`tests/cases/` with known delays, known bit errors, wrong-way outputs, a transient that stops
early and a known enable time.

| Bench | What it does | CPU time at tt |
|---|---|---|
| function | EN rises, then PRBS-7 at CM 0.9 V | 106 s |
| prbs | PRBS-7 at 15 to 16 common modes; errors, supply and standing current | 368 s |
| fast | PRBS-7 at 600 Mb/s at the two common-mode ends | 55 s |
| pwd | 1010 at the two common-mode ends | 26 s |
| delay | single ±200 mV edges at CM 0.9 V | 3.4 s |
| spread | single edges over the grid at 1.6, 1.8 and 1.98 V | 29 s |
| trip | slow ramps up and down at ten common modes, one sample | 18 s a sample (52 s at ff_cold) |
| tails | DC sweep of the two pairs' currents over common mode | 20 s |
| headroom | VDS − VDSAT of every saturated device over the grid, ±100 mV, schematic only | 9.6 s |
| noise | input-referred noise of the front end with the latch opened, schematic only | 2.3 s |
| waveform | PRBS-7 at CM 0.9 V, written to waveform.txt for the plot | 32 s |
| model | command bench: 18 edges and the trip bench, the fit, and the model in Icarus | 18 s |
| breakdown | single ±200 mV edges at CM 0.9 V, timed at the fold, the latch, OX and OUT | not measured |
| trip_grid | the trip bench on a common-mode grid of 0.1 V steps, no row | about 40 s |
| enable | EN rises under PRBS-7 and falls under a held one, at three common modes, every node against the rails | 147 s |
| codes | delay, PRBS-7 errors and supply current at each bias code, at the two common-mode ends | 206 s |

The CPU times of the first eight rows were measured on the first circuit's schematic, as the user
time of `signoff sim ... --corner tt` for each bench with several benches running side by side on
the project's 8-core machine, and include about 2 s of signoff's own work a run, except the trip
row, which was measured on the final cells with the drawn core (nine common modes, before CM
0.7 V was added, with other runs beside it). The drawn core and the larger fold make the
transients slower than those figures: on the final cells `fast` took 103 s at tt and 113 s at
ff_cold, and each prbs run in CI was still running after 17 CPU-minutes, so prbs may run for an
hour in signoff/piadif.toml. The trip bench takes three times as long at ff, -40 C as at tt, on
the first release as now, because ngspice needs 10 to 14 iterations a time point there against 6
at tt. The headroom and noise rows were measured on the first release's final cells, with no
other bench running, the waveform row on the drawn core with other benches running, and the
enable and codes rows on the drawn core with one other simulation running beside them, and the
model row on the drawn core with no other bench running (the user time of its two ngspice runs
side by side). The trip bench runs 30 mismatch samples at each of five corners in sign-off, and
each planted fault reruns its row at every corner.

The headroom and noise benches read devices of the core by name, which the extracted netlist
renumbers, so they run with `--schematic` and no row holds them; sign-off lists them as not run.
The trip bench holds the input for 40 ns after each move of the common mode before it ramps,
because a step of a volt in 20 ns kicks the fold nodes and can flip the latch.



## Model

`model/piadif.sv` is a real-number SystemVerilog model of the macro for chip simulations, with
INP and INN as `real` volts. It switches at offset ± hysteresis/2 with a delay t0 + k/overdrive
for each edge, every figure interpolated over common mode, and it holds OUT low while EN is low
and unknown for the enable time after EN rises. The model bench (`model` in signoff/piadif.toml,
`scripts/model_bench.py`) fits t0 and k at ±50 mV and ±200 mV at three common modes on the same
netlist as every other bench, takes offset and hysteresis from the trip bench, runs the model in
Icarus at ±100 mV and prints the worst difference from the transistors for the row model_delay.
`make model-parameters` writes the fitted parameters of each corner into `model/corners/`, and
`make model`, part of `make test`, runs the self-checking testbench `model/piadif_tb.sv` at each
of them, PRBS-15 at 400 Mb/s included. The datasheet gives the equations, the parameters and how
to use the model.

## Drawn core

The input core is drawn by `layout/piadif_core.tcl` from the kit's Magic device generators, and
`make layout` writes `build/gds/piadif_core.gds`. The cell is 31.7 µm by 95.1 µm. From the bottom
up it holds the latch on the substrate, the NMOS pair and its source resistors in a p-well over
deep n-well, and the PMOS pair in its own n-well.

![piadif_core](doc/piadif_core.png)

Each input pair is drawn in two rows, of ten fingers for the NMOS pair and twenty for the PMOS
pair. The first row runs A B B A A B B A A B, with
a drain between equal fingers and a source between unequal ones, and the second row is the first
turned by 180°, so both devices share one centroid. The PMOS pair shares its source diffusion, and
the NMOS pair, whose sources are separate, breaks its diffusion at every source. A dummy finger on
its own diffusion ends each row, shorted to the pair's body net, so LVS drops it. A ring ties the
PMOS n-well to SP. The NMOS p-well is tied to SN by a ring and by a tap at each end of both rows,
because Magic rebuilds a p-well under deep n-well only around its diffusions, and an n-well ring
over the edge of the deep n-well is tied to VDD. The source resistors sit side by side between two
dummies whose ends all go to SN.

The four latch devices have two fingers each and share two rows. Each row holds one finger of
every device around drain strips that run straight into a metal 1 comb for HA and one for HB, and
the second row is the first turned by 180°, so XMDA and XMDB, and XMXA and XMXB, share their
centroids. VSS runs on metal 3 over the middle of the rows. The latch sizes are the numbers at the
top of the script (`diode` and `cross`, each a finger width, length and finger count); a new size
goes there and into XMDA, XMDB, XMXA and XMXB in `cells/piadif_core.spice`. The latch is at
L = 0.3 µm, 1.2 µm fingers for the diodes and 1.58 µm for the cross-coupled devices. Two finger
widths whose half is off the 5 nm grid, 1.575 µm and 2.075 µm, gave Magic errors and an LVS
mismatch (failure note 26), so the widths are kept on a 10 nm grid.

Wide latch fingers matter because the extracted netlist has one instance for each finger, and the
kit's models scale each instance's VT mismatch by a factor that grows quickly under about 1 µm of
width. The first latch, in 0.7 µm fingers, had twice its schematic mismatch when drawn.

The core passes DRC and LVS. On the first release, whose PMOS pair was half as wide, Magic gave 550 fF
of wiring capacitance, most of it on these nets
(fF):

| Net | Total | Largest parts |
|---|---|---|
| HA, HB | 5.3, 7.1 | VSS 4.6 and 6.3 |
| FN1, FN2 | 32.9, 33.3 | own source (SN1, SN2) 15.9 and 15.8, SN 7.0 and 5.7 |
| FP1, FP2 | 26.9, 29.3 | SP 20.1 and 20.2 |
| SP | 101.4 | VSS 47.7, the n-well's 45 fF among them |
| SN | 168.3 | VDD 125.4, the p-well's 110 fF among them |

The extraction gives both well junctions as area capacitance, so the top level keeps only the
wires between blocks. signoff/piadif_core.toml lists the drawn block alone and holds the locked
row core_hysteresis; the trip bench's fixture includes the four schematic blocks, and signoff's
own netlist of the core comes first, so the extracted core is the one simulated.

## Design notes

The documents in `doc/` explain the design. Design review keeps the findings on the plan, the
second review and the review of the first circuit, each with its fix and the run that covers it.
Matching and hysteresis holds the matching work and the mismatch records, Headroom the saturation
margins, Crossings the crossing run, Enable the enable time, the output hold and the disabled
current, Bias codes the delay and current at each code, and Design failures a note for each
failure met, with its cause and fix.

## Status

Every block works at every locked corner with the core drawn and extracted, and the real-number
model follows the transistors to within 1.4 % at tt (2.2 % at ss_hot). Three faults are planted:
the tracking fold sources mirrored 1:1 instead of 4:1 (hysteresis_min), the output mirror's
standing current left out (pwd), both patches of schematic blocks, and one finger of the PMOS pair
on the other drain in the layout script (lvs). Open: the project's own row device_stress at the
1.8 V and 1.98 V corners, the headroom of the tails at ss_cold, the layout of the four blocks
other than the core, and failsafe detection of an open input. The supply current at tt is
1.217 mA, which leaves 0.18 mA under the 1.4 mA limit for the failsafe detector's budget of
0.2 mA.
