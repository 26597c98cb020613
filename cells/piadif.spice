* Piadif LVDS receiver, top level with estimated wire loads
.subckt piadif INP INN CT OUT EN BIAS1 BIAS0 IREF VDD VSS

xterm INP INN CT piadif_term
xbias IREF EN BIAS0 BIAS1 VBP VBPF VBN VBNF VCP VCN ENB HOLD VDD VSS piadif_bias
xcore INP INN FN1 FN2 FP1 FP2 SN SP HA HB VSS VDD piadif_core
xfold SP SN FN1 FN2 FP1 FP2 HA HB VBP VBPF VBN VBNF VCP VCN EN ENB VDD VSS piadif_fold
xout HA HB VBN HOLD OUT VDD VSS piadif_out

* Wire loads between blocks; the core's own wiring comes from its extraction
CINP INP VSS 8f   $ 50 um from pad to both pairs
CINN INN VSS 8f
CFN1 FN1 VSS 10f  $ 60 um, core to fold
CFN2 FN2 VSS 10f
CFP1 FP1 VSS 10f
CFP2 FP2 VSS 10f
CHA HA VSS 8f     $ 40 um, fold cascodes to core and output mirror
CHB HB VSS 8f
* The core's extraction gives both well junctions as area capacitance at 0.12 fF/um2: the PMOS
* pair's n-well to the substrate (SP to VSS, 375 um2, 45 fF) and the isolated p-well to the deep
* n-well (SN to VDD, 919 um2, 110 fF). It gives no perimeter part for either, so only the wires
* to the fold stay here.
CSP SP VSS 10f    $ 60 um, core to PMOS tail and switch
CSN SN VSS 10f    $ 60 um, core to NMOS tail
COUT OUT VSS 5f   $ 30 um to the flip-flop
CHOLD HOLD VSS 10f $ 60 um, bias to the output gate

.ends piadif
