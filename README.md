# Piadif

Piadif is an LVDS receiver hard macro for SKY130, the input port of a microcontroller for the
serial data and clock lanes of an external ADC. It receives ±100 mV at 400 Mb/s with no bit errors
at any input common mode from 0.1 V to VDD − 0.1 V, on a 1.6 V to 1.98 V supply from −40 °C to
125 °C. An NMOS and a PMOS input pair work side by side and a tail switch hands the tail current to
whichever pair has headroom. Both pairs are folded into two latch nodes, where a diode and
cross-coupled load gives about 24 mV to 28 mV of hysteresis at tt. An output mirror and a NOR
gate make the CMOS output, which drives one sky130_fd_sc_hd flip-flop. A 100 Ω centre-tapped poly termination
and a cascoded bias mirror with a 2-bit code complete the macro.

```
 INP ─┬───────────┬──────────────┐
  piadif_term   NMOS pair     PMOS pair                 piadif_core (drawn)
 CT ──┤           │ FN1/FN2      │ FP1/FP2
 INN ─┴───────────┴──────────────┴─► piadif_fold ─► HA/HB ─► piadif_out ─► OUT
                                     (tails, switch,   (hysteresis
                                      folds, cascodes)  load in core)
 IREF, EN, BIAS[1:0] ─► piadif_bias ─► bias lines and output hold
```

The input core (both pairs, the NMOS pair's source resistors and the latch) is drawn in Magic and
every bench simulates its extraction. The other four blocks are hand-written SPICE schematics with
junction areas and estimated wire loads. `doc/datasheet.rst` is the document to place the macro
from.

## Results

Every row below is judged with the drawn and extracted core in the receiver and the other four
blocks on their schematics (signoff calls such a run "on the schematic", since not every block is
drawn). The figures come from one whole run of `.ci/run` in a fresh clone of this release, which
signs off `signoff/piadif.toml`, `signoff/piadif_core.toml` and `signoff/crossings.toml` at the
five locked corners, with 30 fixed-seed mismatch samples at each corner for the trip rows. Delays
are at ±200 mV, the other rows at ±100 mV, at the default bias code.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, PRBS-7 at 400 Mb/s, CM 0.1 V to VDD − 0.1 V in 0.2 V steps | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Bit errors at the hand-over points, CM 0.55 V to 0.85 V (own row) | 0 |  | 0 |  |  |  | met |
| Bit errors from EN rising, CM 0.9 V | 0 | 0 |  |  |  |  | met |
| Propagation delay, CM 0.9 V (ns) | ≤ 1.5 | 1.140 | 1.096 | 1.265 | 1.032 | 1.230 | met |
| Delay spread over CM and supply (ps) | ≤ 350 | 195 | 171 | 204 | 190 | 250 | met |
| Pulse-width distortion, 1010, worse CM end (ps) | ≤ 150 | 21 | 22 | 12 | 35 | 58 | met |
| Hysteresis over the trip common modes (mV) | 10 to 40 | 23.6 to 28.5 | 24.2 to 35.5 | 25.3 to 30.0 | 22.7 to 27.2 | 20.9 to 27.6 | met |
| Worst trip point, largest of 30 samples (mV) | ≤ 45 | 27.5 | 30.6 | 28.1 | 27.2 | 24.1 | met |
| Supply current, PRBS-7, worst CM (mA) | ≤ 1.4 | 1.225 |  |  |  |  | met |
| Model delay against the transistors (%) | ≤ 15 | 1.14 |  |  |  |  | met |
| Bit errors at 600 Mb/s, CM ends (stretch) | 0 | 0 |  |  |  |  | met |
| Core hysteresis, piadif_core alone (mV) | ≥ 10 | 23.6 | 24.2 | 25.3 | 22.6 | 20.9 | met |
| Least hysteresis of any of 30 samples (mV, own row) | ≥ 5 | 12.1 | 12.2 | 13.4 | 10.5 | 8.4 | met |
| Tail sum, least over largest over CM (own row) | ≥ 0.8 | 0.945 | 0.823 | 0.945 | 0.951 | 0.968 | met |
| Enable time (ns, own row) | ≤ 200 | 105.2 | 124.3 | 93.0 | 112.9 | 95.4 | met |
| Disabled VDD current (µA, own row) | ≤ 1 | 0.043 | 0.039 | 0.056 | 0.039 | 0.318 | met |
| Bits high with EN low, zeros read as ones after EN rises (own rows) | 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | met |
| Excursion above VDD, below VSS on EN edges (mV, own rows) | ≤ 300 | 66, 88 | 99, 123 | 63, 80 | 74, 105 | 78, 91 | met |
| Voltage across a device on EN edges (V, own row) | ≤ 1.98 | 1.911 | 1.723 | 1.703 | 2.101 | 2.103 | missed at 1.98 V |

The same run holds the crossings kept in `signoff/crossings.toml`: hysteresis from 17.4 mV (ff,
125 °C, 1.6 V, high res) to 35.8 mV (ss, −40 °C, 1.98 V, low res), tail sum 0.879 and 0.883 at sf
and fs at −40 °C, delay 1.288 ns and 1.254 ns at fs and ss at 125 °C and 1.98 V, pulse-width
distortion 78.8 ps and 37.5 ps at sf and ss there, and at ss, −40 °C, 1.98 V, high res an enable
time of 125.1 ns with no false one and 2.105 V across a device. The planted faults are all caught:
the tracking sources at 1:1 take hysteresis_min to 0 mV, the output mirror without its standing
current takes the pulse-width distortion to 176.9 ps at ss_hot, and a PMOS finger on the wrong
drain fails LVS. The verdicts are SIGNOFF PASS for piadif_core and SIGNOFF OPEN for piadif and
the crossings, on device_stress alone.

This release bought the margins that the drawn macro and the failsafe detector will take:

| Figure | Target | Result | Run | Status |
|---|---|---|---|---|
| Delay at every locked corner and crossing | ≤ 1.30 ns | 1.265 ns at ss_hot, 1.288 ns at fs, 125 °C, 1.98 V | CI; `make crossings` | met |
| Pulse-width distortion at every corner and crossing | ≤ 100 ps | 57.6 ps at ff_hot, 80.8 ps at sf, −40 °C, 1.6 V | CI; `make crossings` | met |
| Supply current at tt | ≤ 1.25 mA | 1.225 mA | CI | met |
| Worst trip point in 300 samples at ss_cold and ff_hot | ≤ 40 mV | 38.22 mV and 33.21 mV | `make mismatch` | met |
| Zeros read as ones at any phase of the EN edge | 0 | 0 | CI | met |
| Voltage across a device on EN edges | ≤ 1.98 V | 2.103 V at ff_hot | CI | missed, pending |
| Wall time of `.ci/run` on 8 cores | ≤ 15 min | 22.8 min | CI | missed, pending |

At ss_hot the delay now splits into 481 ps to the fold crossing, 422 ps to 436 ps in the latch,
227 ps to 273 ps in the output mirror and 87 ps to 107 ps in the gate (breakdown bench). In
300 samples every part keeps at least 12.4 mV of hysteresis at ss_cold and 8.0 mV at ff_hot, and
PRBS-7 on the whole 50 mV grid gave no error at any of the five corners (`make prbs-grid`).
The datasheet gives these with their runs.

## Getting started

The project needs the `signoff` command, which runs the benches and judges every row, together with
ngspice, Magic, Icarus Verilog, KLayout's Python module and the SKY130 kit under `PDK_ROOT`. Only a
run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list, `signoff/pending`, which CI prints.

```
make function    # the main job: the whole receiver from enable, PRBS-7 at tt
make test        # the project's own tests and the model's testbench
```

`bash .ci/run` does what CI does: it installs what is missing, runs `make test` and then
`make signoff`, which signs off the three configurations in `signoff/` side by side.
`make BENCH CORNER=NAME` runs one bench at one corner, and `make layout` draws the core.

## Targets

These runs are recorded outside CI, each with its results in `doc/`.

| Target | What it runs | Record |
|---|---|---|
| `make mismatch` | the trip bench with 300 fixed-seed samples at ss_cold and ff_hot, 90 at ff_cold | Matching and hysteresis; datasheet |
| `make prbs-grid` | PRBS-7 on the whole 50 mV common-mode grid at the five corners | CI time and the benches' steps |
| `make crossings` | trip, delay, pwd and tails at twelve crossings (`signoff/sweeps/crossings.toml`) | Crossings |
| `make grid` | the trip bench on a 0.1 V grid at the five corners and four crossings | Matching and hysteresis |
| `make model-parameters` | the model bench at the five corners, into `model/corners/` | Model parameters |
| `make codes` | delay, errors and supply current at each bias code at tt, ss_cold and ss_hot | Bias codes |
| `make headroom`, `make noise` | saturation margins and input-referred noise, schematic | Headroom; Matching and hysteresis |
| `make plots`, `make picture` | the datasheet's curves and the core's picture | datasheet |

## Benches

Every bench is a plain ngspice deck in `benches/` that drives the receiver from 50 Ω per side with
150 ps edges and loads OUT with a sky130_fd_sc_hd__dfxtp_1. `doc/benches.rst` explains what they
share and how each measures. The CPU time is the user time of one
`signoff sim signoff/piadif.toml BENCH --corner C` on the final cells at the bench's slowest corner.

| Bench | What it does | Rows | CPU time (corner) |
|---|---|---|---|
| function | EN rises, then PRBS-7 at CM 0.9 V | function_typical | 212 s (tt) |
| prbs | PRBS-7 on the 0.2 V common-mode grid and both ends; errors, supply and standing current | prbs_cm_ends, function_cm_range, supply_current | 450 s (ff_cold) |
| handover | PRBS-7 at the six 50 mV points of the hand-over | handover_errors | 251 s (ss_cold) |
| fast | PRBS-7 at 600 Mb/s at the two common-mode ends | prbs_600 | 111 s (tt) |
| delay | single ±200 mV edges at CM 0.9 V | delay | 5.9 s (ss_hot) |
| spread | single edges over the grid at 1.6, 1.8 and 1.98 V | delay_spread | 65 s (ss_cold) |
| pwd | 1010 at the two common-mode ends | pwd | 48 s (ff_hot) |
| trip | slow ramps up and down at ten common modes | hysteresis_min, hysteresis_max, trip_point, hysteresis_floor, core_hysteresis | 45 s a sample (ff_cold) |
| tails | the two pairs' currents over a common-mode ramp | tail_sum | 5.4 s (ff_cold) |
| enable | EN rising and falling under PRBS-7, at three common modes and four phases, every node against the rails | enable rows | 287 s (ff_hot) |
| model | command bench: edges and the trip bench, the fit, and the model in Icarus | model_delay | 50 s (tt) |
| breakdown | single edges timed at the fold, the latch, OX and OUT | none | 5.7 s (tt) |
| prbs_grid, trip_grid, codes, waveform | recorded runs on finer grids, at each bias code, and for the plot | none | prbs_grid about 26 CPU-minutes a corner |
| headroom, noise | saturation margins and input-referred noise, schematic only | none | about 10 s and 2 s |

The CPU times were measured on the final cells with seven of these runs going at once, at the
slowest corner of each bench that CI runs at several corners. The trip figure is its 31 runs at
ff_cold (1385 s) over 31. prbs_grid was measured at tt before this release's output stage, and
headroom and noise on the first release.

## CI time

The whole `.ci/run` of this release, in a fresh clone with an empty HOME and no other simulation
on the machine, took 22.8 minutes of wall time (1369 s) and 158.7 CPU-minutes (9438 s user, 84 s
system) on the 8 cores: `make test`, then the three sign-offs side by side, of which piadif takes
the longest. The aim of 15 minutes is missed, and it stands in the pending list. By the estimate
in CI time and the benches' steps, the trip bench's 172 runs (30 locked samples at five corners,
the fault, the core and the crossings) take about 40% of the CPU time, and prbs, enable and pwd
most of the rest. No cut tried on the trip bench kept its figures to its 0.1 mV resolution.
A later run of the same cells, after changes to the documents alone, took 10.7 minutes of wall
time and 72.5 CPU-minutes on a faster host. The CPU time fell by the same factor as the wall
time, so the benches are no shorter, and the aim stays pending.

## Documents

| Document | What it holds |
|---|---|
| `doc/datasheet.rst` | pins, operating conditions, connection, results over corners and crossings, mismatch, enable, bias codes, curves, model |
| `doc/design_review.rst` | the findings of every review, with the fix and the run that covers each |
| `doc/failures/` | a note for each design failure, with its cause and fix |
| `doc/matching.rst` | offset and hysteresis under mismatch, by device, and the mismatch records |
| `doc/enable.rst` | enabling and disabling, the output hold and the rails |
| `doc/crossings.rst`, `doc/headroom.rst`, `doc/bias_codes.rst` | the crossing runs, saturation margins and bias codes |
| `doc/benches.rst`, `doc/ci.rst` | how the benches measure, and what CI costs |
| `doc/layout.rst` | the drawn core |
| `doc/model_parameters.rst` | the model's fitted parameters at each corner |

## Open items

`signoff/pending`, which CI prints, lists what is not met:

- **Voltage across a device on the EN edges** (own row device_stress), 2.101 V at ff_cold,
  2.103 V at ff_hot and 2.105 V at ss, −40 °C, 1.98 V, high res, against 1.98 V. The tail start
  clamp removed the largest cause (SP pulled 240 mV under VSS), and what is left is at 1.98 V only:
  VBN dips about 100 mV under VSS while VCP floats 55 mV over VDD as EN rises. At 1.98 V the row
  allows no excursion past a rail on any node that a device ties to the other rail.
- **Saturation margin** (the aim of 50 mV for every saturated device): the tails in the dead band
  between the pairs at ss_cold, the fold sources (42.7 mV) since they were lengthened for matching,
  and the output mirror's XMOB when it has pulled OB down (headroom bench, schematic).
- **CI time**, 22.8 minutes against the aim of 15.

The rest of the macro is not drawn yet, and failsafe detection of an idle or open lane is not
built. The macro has no feedback amplifier and no self-biased block, because IREF feeds the bias,
so no stability or start-up row applies.
