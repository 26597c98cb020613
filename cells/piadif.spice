* Piadif LVDS receiver, top level with estimated wire loads
.subckt piadif INP INN CT OUT EN BIAS1 BIAS0 IREF VDD VSS

xterm INP INN CT piadif_term
xbias IREF EN BIAS0 BIAS1 VBP VBT VBPF VBN VBNF VCP VCN ENB HOLD HOLDB VDD VSS piadif_bias
xcore INP INN FN1 FN2 FP1 FP2 SN SP HA HB VSS VDD piadif_core
xfold SP SN FN1 FN2 FP1 FP2 HA HB VBP VBT VBPF VBN VBNF VCP VCN EN ENB VDD VSS piadif_fold
xout HA HB VBN HOLD HOLDB OUT VDD VSS piadif_out

* Wire loads between blocks; the core's own wiring comes from its extraction
* The fold is taken to stand beside the core on the side of its straps, with the PMOS tail and
* switch level with the PMOS pair, the fold sources and sinks level with the NMOS pair, and the
* PMOS cascodes and bleeds level with the latch. Routes are 0.18 fF/um.
CINP INP VSS 8f   $ 50 um from pad to both pairs
CINN INN VSS 8f
CFN1 FN1 VSS 14f  $ 80 um, strap to the fold sources, tracking sources and NMOS cascodes, and down to the PMOS cascodes
CFN2 FN2 VSS 14f
CFP1 FP1 VSS 9f   $ 50 um, PMOS pair to the fold sinks and NMOS cascodes
CFP2 FP2 VSS 9f
* HA and HB: the PMOS cascodes, the bleeds and the output mirror's inputs sit against the latch,
* and a VSS track runs between HA and HB wherever they run together. The coupling is where the two
* leave the shield, at the latch and at the output mirror, and it counts about twice against the
* delay, because HA and HB swing in opposite directions.
CHA HA VSS 4f     $ 20 um beside the VSS shield
CHB HB VSS 4f
CHAB HA HB 1f     $ the unshielded ends, about 10 um at minimum spacing
* The core's extraction gives both well junctions as area capacitance at 0.12 fF/um2: the PMOS
* pair's n-well to the substrate (SP to VSS, 375 um2, 45 fF) and the isolated p-well to the deep
* n-well (SN to VDD, 919 um2, 110 fF). It gives no perimeter part for either, so only the wires
* to the fold stay here.
CSP SP VSS 15f    $ 80 um, core along the 32 fingers of the PMOS tail and the 40 of the switch
CSN SN VSS 11f    $ 60 um, core along the 16 fingers of the NMOS tail
COUT OUT VSS 5f   $ 30 um to the flip-flop
CHOLD HOLD VSS 10f $ 60 um, bias to the output gate
CHOLDB HOLDB VSS 10f $ 60 um, beside HOLD
CVBT VBT VSS 10f  $ 60 um, tail diode in the bias to the tail

.ends piadif
