Drawn core
==========

The input core is drawn by `layout/piadif_core.tcl` from the kit's Magic device generators, and
`make layout` writes `build/gds/piadif_core.gds`. The cell is 35.7 µm by 101.1 µm (3614 µm²), with the source resistors 2 µm wide. From the bottom
up it holds the latch on the substrate, the NMOS pair and its source resistors in a p-well over
deep n-well, and the PMOS pair in its own n-well.

.. image:: piadif_core.png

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
