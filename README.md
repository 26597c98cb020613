# Piadif

Piadif is an LVDS receiver hard macro for SKY130. It receives a ±100 mV differential signal at
400 Mb/s with no bit errors at any input common mode from 0.1 V to VDD − 0.1 V, on a 1.6 V to
1.98 V supply from −40 °C to 125 °C. An NMOS and a PMOS input pair work side by side, and a tail
switch hands the tail current to whichever pair has headroom. Both pairs are folded and summed at
two latch nodes, where a diode and cross-coupled load gives about 20 mV of hysteresis. An output
mirror and a gate make the CMOS output. A 100 Ω centre-tapped poly termination and a cascoded bias
mirror with a 2-bit bias code complete the macro.

```
 INP ─┬───────────┬──────────────┐
  piadif_term   NMOS pair     PMOS pair                 piadif_core
 CT ──┤           │ FN1/FN2      │ FP1/FP2
 INN ─┴───────────┴──────────────┴─► piadif_fold ─► HA/HB ─► piadif_out ─► OUT
                                     (tails, switch,   (hysteresis
                                      folds, cascodes)  load in core)
 IREF, EN, BIAS[1:0] ─► piadif_bias ─► bias lines to every block
```

## Results

Every figure below comes from the schematic, with junction areas and estimated wire loads, in one
whole run of `make signoff` (`signoff run signoff/piadif.toml`) made before the core was drawn,
at the five locked corners, with 30 fixed-seed mismatch samples at each corner for the worst trip
point. The benches now simulate the drawn core, whose first figures are under Drawn core below. Delays are at ±200 mV, the others at ±100 mV, at the default bias
code.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Bit errors, PRBS-7 at 400 Mb/s, CM 0.1 V to VDD − 0.1 V | 0 | 0 | 0 | 0 | 0 | 0 | met |
| Bit errors from enable, CM 0.9 V | 0 | 0 | | | | | met |
| Propagation delay, CM 0.9 V (ns) | ≤ 1.5 | 0.923 | 1.173 | 1.087 | 0.754 | 0.886 | met |
| Delay spread over CM and supply (ps) | ≤ 350 | 199 | 282 | 186 | 205 | 226 | met |
| Pulse-width distortion, worse CM end (ps) | ≤ 150 | 40 | 31 | 38 | 53 | 109 | met |
| Hysteresis over the trip common modes (mV) | 10 to 40 | 18.2 to 20.1 | 14.6 to 22.0 | 26.1 to 29.3 | 12.6 to 15.0 | 13.3 to 19.8 | met |
| Worst trip point, largest of 30 samples (mV) | ≤ 45 | 36.9 | 41.3 | 41.6 | 34.2 | 33.6 | met |
| Supply current, PRBS-7, worst CM (mA) | ≤ 1.4 | 1.105 | | | | | met |
| Model delay against the transistors (%) | ≤ 15 | | | | | | not built |
| Bit errors at 600 Mb/s, CM ends (stretch) | 0 | 0 | | | | | met |
| Tail sum, least over largest over CM (own row) | ≥ 0.8 | 0.872 | 0.719 | 0.885 | 0.866 | 0.910 | missed at ss_cold |

The standing current in HA plus HB stays within a ratio of 1.05 to 1.19 over the common-mode grid
at every corner (prbs.standing_ratio, same run). The last row is the project's own, from the second
review of the plan. At ss, −40 °C and 1.6 V no common mode between about 0.65 V and 0.85 V gives
either pair's tail its 0.1 V, and the two pairs together carry 72% of their current at CM 0.1 V.
The receiver still meets every row there.

Open items are listed in `signoff/pending`, and CI prints that list.

## Pins

| Pin | Direction | Description |
|---|---|---|
| INP, INN | input | LVDS lane, terminated on die by 100 Ω |
| CT | analog | termination centre tap, left open or decoupled off the macro |
| OUT | output | received data, high when INP > INN, drives one sky130_fd_sc_hd D input |
| EN | input | 1 receives; 0 turns every bias off and holds OUT low |
| BIAS1, BIAS0 | input | bias current 0.50, 0.75, 1.00 or 1.25 of nominal for codes 0 to 3; the default is code 2 |
| IREF | input | 20 µA into the pin, sunk whether EN is high or low |
| VDD, VSS | supply | 1.6 V to 1.98 V |

## Getting started

The project needs the `signoff` command, which runs every bench and judges every row, together
with ngspice and the SKY130 kit under `PDK_ROOT`. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

```
make function    # the main job: the whole receiver from enable, PRBS-7 at tt
make test        # the project's own tests
make layout      # the drawn core, build/gds/piadif_core.gds
```

`make BENCH CORNER=NAME` runs one bench at one corner, `make signoff` runs the whole sign-off as
CI does, and `make ss-cold` repeats the recorded runs at ss, −40 °C and 1.6 V.

## Benches

Each bench is a plain ngspice deck in `benches/`, and `benches/fixture.inc` holds what they
share: the 50 Ω per side source with 150 ps edges (20% to 80%) and a sky130_fd_sc_hd__dfxtp_1 on
OUT. Every deck but tails scales its source by the termination that each corner gives, so that
the amplitude is set at the pins, with `benches/termination.inc`. Errors are counted in
the control block at each bit centre after the measured delay, by `benches/errors.inc`, which the
function, prbs and fast decks include. The count is 127 when the delay cannot be measured or the
transient ended before the last sample, for example on "timestep too small". The delay and spread
decks time each edge with `benches/edge.inc`, which takes a rising input edge to OUT rising and a
falling one to OUT falling, and fails the edge when OUT was not on the other side of VDD/2 until
the input crossed. The standing current and the tail currents are read in piadif_fold, which stays
schematic when the core is drawn.

The PRBS-7 tables are written by `scripts/prbs.py` into `tests/cases/`. They run ten bits of the
next cycle past the last counted bit, because a filesource drops to 0 after its last point.
`make test` checks the tables, and runs the measurement includes on small ngspice decks in
`tests/cases/` with known delays, known bit errors, wrong-way outputs and a transient that stops
early.

| Bench | What it does | CPU time at tt |
|---|---|---|
| function | EN rises, then PRBS-7 at CM 0.9 V | 106 s |
| prbs | PRBS-7 at 15 to 16 common modes; errors, supply and standing current | 368 s |
| fast | PRBS-7 at 600 Mb/s at the two common-mode ends | 55 s |
| pwd | 1010 at the two common-mode ends | 26 s |
| delay | single ±200 mV edges at CM 0.9 V | 3.4 s |
| spread | single edges over the grid at 1.6, 1.8 and 1.98 V | 29 s |
| trip | slow ramps up and down at six common modes, one sample | 8.5 s a sample |
| tails | DC sweep of the two pairs' currents over common mode | 20 s |

The CPU times are the user time of `signoff sim ... --corner tt` for each bench, with several
benches running side by side on the project's 8-core machine, and include about 2 s of signoff's
own work a run. The trip bench runs 30 mismatch samples at each of five corners in sign-off, so its
8.5 s a sample is over the 5 s that the plan allowed. The whole sign-off run took 9.3 minutes of
wall time and 67 CPU minutes.

## Slow and cold

The spread and prbs benches were run once more at ss_cold (ss, −40 °C, 1.6 V, high resistance
and capacitance) outside CI, with `make ss-cold`, on the schematic. The spread was 282 ps
(0.899 ns to 1.181 ns over 14 common modes and the three supplies), and PRBS-7 gave no bit errors
at any of the 14 common modes from 0.1 V to 1.5 V, including every 50 mV step from 0.5 V to 0.9 V
where the pairs hand over. The standing current in HA plus HB ran from 138 µA to 165 µA and the
supply current from 0.71 mA to 0.97 mA. No dead band shows in these figures, so the planned n-well
forward bias was not needed for the specification's rows; the tail sum above still shows the
band.

## Drawn core

The input core is drawn by `layout/piadif_core.tcl` from the kit's Magic device generators, and
`make layout` writes `build/gds/piadif_core.gds`. `make picture` redraws `doc/piadif_core.png`
from it. The cell is 31.7 µm by 93.3 µm. From the bottom up it holds the latch on the substrate,
the NMOS pair and its source resistors in a p-well over deep n-well, and the PMOS pair in its own
n-well.

![piadif_core](doc/piadif_core.png)

Each input pair is drawn in two rows of ten fingers. The first row runs A B B A A B B A A B, with
a drain between equal fingers and a source between unequal ones, and the second row is the first
turned by 180°, so both devices share one centroid. The PMOS pair shares its source diffusion, and
the NMOS pair, whose sources are separate, breaks its diffusion at every source. A dummy finger on
its own diffusion ends each row, shorted to the pair's body net, so LVS drops it. A ring ties the
PMOS n-well to SP. The NMOS p-well is tied to SN by a ring and by a tap at each end of both rows,
because Magic rebuilds a p-well under deep n-well only around its diffusions, and an n-well ring
over the edge of the deep n-well is tied to VDD. The source resistors sit side by side between two
dummies whose ends all go to SN.

The four latch devices share two rows. Each row holds half of every device in units of two
fingers around one drain strip, each a cross-coupled finger with a diode, and the second row is
the first turned by 180°. The generator alternates the gate contacts of a diffusion between the
bottom and the top, so we place each unit's fingers so that HA's gates end up on one side and HB's
on the other. HA and HB then run on a metal 1 comb along each row, with every drain strip straight
into its own comb, and VSS runs on metal 3 over the middle of the rows. Cross fingers beyond the
diodes' count stand alone at the row ends. With 13 and 17 fingers the finger over from each device
sits in the middle of a row, so XMDA and XMDB, and XMXA and XMXB, share their centroids along the
rows but differ by 0.26 µm and 0.20 µm across them.

The latch sizes are the four numbers at the top of the script: `diode` and `cross` give each
device's finger width, length and finger count. A new size goes there and into XMDA, XMDB, XMXA
and XMXB in `cells/piadif_core.spice`, and nothing else changes. The script was run through DRC and
LVS with lengths of 0.15 µm to 0.5 µm, even and odd finger counts, more diodes than cross fingers,
and a diode and cross device of different lengths or widths.

The core passes DRC and LVS with 553 fF of wiring capacitance. Magic gives the nets below the
most, in fF.

| Net | Total | Largest parts |
|---|---|---|
| HA | 14.3 | VSS 11.6, HB 2.6 |
| HB | 16.8 | VSS 14.1, HA 2.6 |
| FN1, FN2 | 32.7, 33.0 | own source (SN1, SN2) 15.9, SN 6.9 and 5.6, the other input 5.3 and 5.4 |
| FP1, FP2 | 26.9, 29.3 | SP 20.1 and 20.2 |
| SP | 101.5 | VSS 47.7, the n-well's 45 fF among them |
| SN | 162.3 | VDD 120.4, the p-well's 110 fF among them |

The extraction gives both well junctions as area capacitance, so the top level keeps only the
wires between blocks. With the extracted core the receiver gives these figures, each from
`signoff sim` at one corner. The schematic's are those of the table above, except the worst trip
point, which was run again with `--schematic` on the same seeds.

| Figure | Limit | Schematic | Drawn core |
|---|---|---|---|
| Propagation delay at tt (ns) | ≤ 1.5 | 0.923 | 1.110 |
| Propagation delay at ss_cold (ns) | ≤ 1.5 | 1.173 | 1.331 |
| Hysteresis over the trip common modes at tt (mV) | 10 to 40 | 18.2 to 20.1 | 18.2 to 20.1 |
| Worst trip point at tt, 30 samples (mV) | ≤ 45 | 36.8 | 999, no trip point in two samples |
| core_hysteresis, tt, ss_cold, ss_hot, ff_cold, ff_hot (mV) | ≥ 10 | | 18.2, 14.2, 25.7, 13.1, 13.5 |

The worst trip point misses because each latch finger draws its own mismatch in the extracted
netlist, and `doc/failures/09-latch-finger-mismatch.rst` explains it. The prbs and tails benches
read currents of the core's devices by name, which the extracted netlist renumbers, so they fail
on the drawn core (design review, R6). In `signoff/piadif_core.toml`, of kind analog, signoff
fails core_hysteresis with "has no layout yet" for the four blocks that stay schematic, while its
own item core_hysteresis/schematic, with the extracted core, meets the row at every corner; that
row stands in `signoff/pending`.

## Status

The first cut of every block works at every locked corner on the schematic, and the core is drawn.
Not built yet: the real-number SystemVerilog model and its bench, and two of the three planted
faults. The design review and its coverage are in `doc/design_review.rst`, and each design
failure met so far has a note in `doc/failures/`.
