* Piadif LVDS receiver, top level with estimated wire loads
.subckt piadif INP INN CT OUT EN BIAS1 BIAS0 IREF VDD VSS

xterm INP INN CT piadif_term
xbias IREF EN BIAS0 BIAS1 VBP VBPF VBN VBNF VCP VCN ENB VDD VSS piadif_bias
xcore INP INN FN1 FN2 FP1 FP2 SN SP HA HB VSS piadif_core
xfold SP SN FN1 FN2 FP1 FP2 HA HB VBP VBPF VBN VBNF VCP VCN EN ENB VDD VSS piadif_fold
xout HA HB VBN ENB OUT VDD VSS piadif_out

* Wire loads
CINP INP VSS 8f   $ 50 um from pad to both pairs
CINN INN VSS 8f
CFN1 FN1 VSS 10f  $ 60 um, core to fold
CFN2 FN2 VSS 10f
CFP1 FP1 VSS 10f
CFP2 FP2 VSS 10f
CHA HA VSS 8f     $ 40 um, fold cascodes to core and output mirror
CHB HB VSS 8f
CSP SP VSS 60f    $ PMOS pair n-well to substrate, about 600 um2, and 60 um of wire
CSN SN VDD 60f    $ NMOS pair p-well to deep n-well, about 600 um2, and 60 um of wire
COUT OUT VSS 5f   $ 30 um to the flip-flop

.ends piadif
