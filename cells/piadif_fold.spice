* Piadif fold: tails, tail-current switch, fold sources, sinks and cascodes
.subckt piadif_fold SP SN FN1 FN2 FP1 FP2 HA HB VBP VBT VBPF VBN VBNF VCP VCN EN ENB VDD VSS

* PMOS tail
* L = 1 um, so the tail loses 7% of its current over common mode instead of 12%. Its diode is in
* piadif_bias.
XMPT SP VBT VDD VDD sky130_fd_pr__pfet_01v8 W=640 L=1 nf=32 ad=92.8 as=98.6 pd=649.28 ps=689.86  $ 16 units of 40/1, I_T = 160 uA, VDSsat near 0.1 V

* Switch reference, a replica of the PMOS pair's upper limit
XMREP RG RG VDD VDD sky130_fd_pr__pfet_01v8 W=25 L=0.15 nf=5 ad=4.35 as=4.35 pd=31.74 ps=31.74  $ switch density at I_T, so VSG matches the switch
XRREF RG VREF sky130_fd_pr__res_generic_po w=1 l=200  $ 10 kOhm at 10 uA keeps 0.1 V across the tail
XMRS VREF VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ one 10 uA unit

* Tail-current switch and NMOS tail
XMSW SWD VREF SP SP sky130_fd_pr__pfet_01v8 W=400 L=0.15 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2  $ as wide as both PMOS inputs, so the hand-over is centred on VREF
XMSWD SWD SWD VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22  $ switch current, 0 to I_T
XMNT SN SWD VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=1 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22  $ NMOS tail; L = 1 um so it follows the switch from 0.1 V of VDS

* Fold current that tracks the NMOS tail
* The diode sits under a replica of the fold cascode, as in the bias lines.
XMTR TRK SWD VSS VSS sky130_fd_pr__nfet_01v8 W=41.6 L=1 nf=4 ad=6.032 as=9.048 pd=42.76 ps=64.14  $ quarter copy and 4%, which makes up the PMOS tail's loss at the top common mode
XMPTC TRK VCP ZT VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMPTRD ZT TRK VDD VDD sky130_fd_pr__pfet_01v8 W=18 L=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
XMPTR1 FN1 TRK VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9  $ four times back, one whole NMOS tail into each fold node; L = 0.5 um for matching
XMPTR2 FN2 TRK VDD VDD sky130_fd_pr__pfet_01v8 W=72 L=0.5 nf=8 ad=10.44 as=13.05 pd=74.32 ps=92.9

* Fixed fold sources and PMOS cascodes
XMPF1 FN1 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=113.4 L=0.5 nf=12 ad=16.443 as=19.1835 pd=116.88 ps=136.36  $ 220 uA, 12 fingers of the line's 18 uA diode; L = 0.5 um for matching. Twice the width at L = 0.7 um cost 72 ps at ss_hot in drain capacitance on FN
XMPF2 FN2 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=113.4 L=0.5 nf=12 ad=16.443 as=19.1835 pd=116.88 ps=136.36
XMPC1 HA VCP FN1 VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16  $ up to about 200 uA; two fingers round one drain, since HA costs about 9 ps a femtofarad
XMPC2 HB VCP FN2 VDD sky130_fd_pr__pfet_01v8 W=30 L=0.15 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* Bottom sinks and NMOS cascodes
XMNS1 FP1 VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=1 nf=10 ad=10.44 as=12.528 pd=74.9 ps=89.88  $ 200 uA, 1.25 I_T; 10 fingers of the line's diode at twenty times the first area for matching, since FP barely moves
XMNS2 FP2 VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=72 L=1 nf=10 ad=10.44 as=12.528 pd=74.9 ps=89.88
XMNC1 FN1 VCN FP1 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ folds up into FN1, never into HA, so HA may fall to ground
XMNC2 FN2 VCN FP2 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Latch bleed
* The hysteresis is the latch's trip current over the input transconductance, which is highest
* when cold. Each bleed mirrors the diode XMBL, which carries 20 uA less VBL/RBL, a VGS over a poly
* resistor that grows when cold and at low res, so the latch keeps more of its standing current
* where the transconductance is high. The bleeds sit at HA's 0.95 V against the diode's 0.69 V,
* so they carry about 3.8 times the diode (30 uA at tt), and the ratio follows HA's level too.
* Two fingers at L = 0.35 um round one drain have twice the area of a single 8/0.25 device with
* less drain on HA. That device's VT mismatch gave 1.9 mV of offset sigma for each bleed.
XMBA HA VBL VSS VSS sky130_fd_pr__nfet_01v8 W=11.2 L=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56  $ 3.2 times the diode's width
XMBB HB VBL VSS VSS sky130_fd_pr__nfet_01v8 W=11.2 L=0.35 nf=2 ad=1.624 as=3.248 pd=11.78 ps=23.56
XMBS VBL VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  $ two units, 20 uA
XRBL VBL VSS sky130_fd_pr__res_generic_po w=0.5 l=518  $ 1036 squares, 56 kOhm at tt at this width, 12.2 uA
XMBL VBL VBL VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.35 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* Enable clamps
XMCT TRK EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCR VREF EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so the switch drains SP while the tail turns off
XMCS SWD ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCZ ZT EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ZT floats as TRK and VCP snap to VDD, and rose 0.35 V above it when EN fell
XMCB1 FP1 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ FP1 and FP2 float once VCN and VBNF fall, and went 0.26 V below VSS when EN fell
XMCB2 FP2 ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail start clamp
* While the tail's gate falls from VDD and before the tail conducts, its 640/1 overlap and the
* switch reference falling behind it pull SP, which the disabled macro leaves near VSS, up to
* 0.23 V under VSS. XMSC holds SP at VSS from EN rising until a small copy of the tail (XMXP)
* conducts and charges XSP, and is off while EN is low, so EN falling is left as it was.
XMSC SP GSP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ SP within 5 mV of VSS under the start kick at ff, 125 C
XMSP1 GQ XSP VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ on the VDD side, so GQ never floats at VSS when ENB falls
XMSP2 GSP ENB GQ VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ L = 0.5 um, as XMH1P, because at 0.15 um it leaked 0.17 uA with EN low at ff, 125 C
XMSN1 GSP XSP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN2 GSP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXP XSP VBT VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ 1/20 of the tail, at its length and VT
* XSP is held low by XMXN while EN is low and by the keeper XMXR until the copy outgrows it,
* because the copy's own overlap would pull it 0.14 V under VSS as VBT falls. The keeper mirrors
* VBN, so it scales with the copy. A keeper gated by GSP outgrew the copy at ff, -40 C, and the
* enable bench could then judge no bit there.
XMXN XSP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, so ENB falling hardly kicks XSP
XMXR XSP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ a small mirror of VBN, well under the copy's current
XMXK VSS XSP VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 35 fF against the couplings into XSP

* Start clamp on the switch reference
* When EN rises, the PMOS tail charges SP and the switch's gate carries VREF up with it, from VDD,
* faster than XMRS can pull it back. This device sinks that charge once VREF passes about VBP plus
* a threshold, which is near VDD at every corner, and stays off in operation, where VREF is at
* most 0.41 V above VBP (ff_hot, 0.9 nA through it).
XMCV VSS VBP VREF VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=42.32 ps=63.48  $ L as the master line XMPM, at half its width; 50 uA to 60 uA at the peak of the kick. At L = 0.15 um it would leak microamps with EN low at ff, 125 C

* Wire loads, for a fold of about 40 um by 100 um beside the core
CSWD SWD VSS 7f   $ 40 um, switch drains to the gates of the NMOS tail and its copies
CTRK TRK VSS 7f   $ 40 um, tracking diode to the gates of both tracking sources
CZT ZT VSS 2f     $ 10 um
CVREF VREF VSS 7f $ 40 um, reference to the 40 gate fingers of the switch
CRG RG VSS 2.5f   $ 15 um, replica to the reference resistor
CVBL VBL VSS 3f   $ 20 um, bleed line to both bleeds

.ends piadif_fold
