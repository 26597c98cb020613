* Piadif fold: tails, tail-current switch, fold sources, sinks and cascodes
.subckt piadif_fold SP SN FN1 FN2 FP1 FP2 HA HB VBP VBPF VBN VBNF VCP VCN EN ENB VDD VSS

* PMOS tail, from its own diode
* L = 1 um, so the tail loses 7% of its current over common mode instead of 12%. Its gate is
* 3.7 pF, so the diode runs at half the tail current, eight VBN units: from one unit, VBT took
* over 200 ns to settle after EN rose and the first bits after the output hold were wrong.
XMPT SP VBT VDD VDD sky130_fd_pr__pfet_01v8 W=640 L=1 nf=32 ad=92.8 as=98.6 pd=649.28 ps=689.86  $ I_T = 160 uA, VDSsat near 0.1 V
XMTD VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=1 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22
XMTS VBT VBN VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ eight 10 uA units

* Switch reference, a replica of the PMOS pair's upper limit
XMREP RG RG VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74  $ switch density at I_T, so VSG matches the switch
XRREF RG VREF sky130_fd_pr__res_generic_po w=1 l=200  $ 10 kOhm at 10 uA keeps 0.1 V across the tail
XMRS VREF VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one 10 uA unit

* Tail-current switch and NMOS tail
XMSW SWD VREF SP SP sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2  $ as wide as both PMOS inputs, so the hand-over is centred on VREF
XMSWD SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22  $ switch current, 0 to I_T
XMNT SN SWD VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22  $ NMOS tail, 1:1 copy; L = 1 um so it follows the switch from 0.1 V of VDS

* Fold current that tracks the NMOS tail
* The diode sits under a replica of the fold cascode, as in the bias lines.
XMTR TRK SWD VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ quarter copy, 40 uA at most
XMPTC TRK VCP ZT VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPTRD ZT TRK VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMPTR1 FN1 TRK VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9  $ four times back, one whole NMOS tail into each fold node; L = 0.5 um for matching
XMPTR2 FN2 TRK VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* Fixed fold sources and PMOS cascodes
XMPF1 FN1 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=113.4 L=0.35 nf=12 ad=16.443 as=19.1835 pd=116.88 ps=136.36  $ 220 uA, 12 fingers of the line's 18 uA diode; L = 0.35 um at twice the first area, for matching without loading FN too much
XMPF2 FN2 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=113.4 L=0.35 nf=12 ad=16.443 as=19.1835 pd=116.88 ps=136.36
XMPC1 HA VCP FN1 VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16  $ up to about 200 uA; two fingers round one drain, since HA costs about 9 ps a femtofarad
XMPC2 HB VCP FN2 VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* Bottom sinks and NMOS cascodes
XMNS1 FP1 VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=1 nf=10 ad=10.44 as=12.528 pd=74.9 ps=89.88  $ 200 uA, 1.25 I_T; 10 fingers of the line's diode at twenty times the first area for matching, since FP barely moves
XMNS2 FP2 VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=1 nf=10 ad=10.44 as=12.528 pd=74.9 ps=89.88
XMNC1 FN1 VCN FP1 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ folds up into FN1, never into HA, so HA may fall to ground
XMNC2 FN2 VCN FP2 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Latch bleed
* One 10 uA unit on each latch node takes part of the standing current past the latch, so the
* cross-coupled pair can be stronger for the same hysteresis.
XMBA HA VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMBB HB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* Enable clamps
XMCT TRK EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCR VREF EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCS SWD ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB VBT EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads, for a fold of about 40 um by 100 um beside the core
CSWD SWD VSS 7f   $ 40 um, switch drains to the gates of the NMOS tail and its copies
CTRK TRK VSS 7f   $ 40 um, tracking diode to the gates of both tracking sources
CZT ZT VSS 2f     $ 10 um
CVREF VREF VSS 7f $ 40 um, reference to the 40 gate fingers of the switch
CRG RG VSS 2.5f   $ 15 um, replica to the reference resistor
CVBT VBT VSS 5f   $ 30 um, tail diode to the 32 gate fingers of the tail

.ends piadif_fold
