* Piadif output: mirrors from HA and HB, the output gate and its release
.subckt piadif_out HA HB VBN HOLD HOLDB OUT VDD VSS

* Output mirror, OX high when HA is high
* OX falls through XMOA alone but rises through XMOB and the PMOS mirror, and XMOA must also
* overcome XMPOA while OB recovers. XMOA therefore gets four fingers and the PMOS mirror a gain of
* 2.5, which balances the two paths at +-100 mV and +-200 mV. XMOA draws no standing current of
* its own beyond what XMPOA lets through, so the larger copy costs only HB's capacitance. Recheck
* the pwd bench at every corner after changing any of them or the latch diodes.
XMOB OB HA VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ one finger of the latch diode, so W/nf and L follow XMDA
XMOA OX HB VSS VSS sky130_fd_pr__nfet_01v8 W=4.8 L=0.3 nf=4 ad=0.696 as=0.87 pd=5.96 ps=7.45  $ four such fingers
XMOK OB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ about 8 uA, so OB recovers before XMOA has to pull OX down
XMPOB OB OB VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ small, since its gate and XMPOA's load OB; L = 0.2 um keeps XMPOA's gain at low OX
XMPOA OX OB VDD VDD sky130_fd_pr__pfet_01v8 W=3.75 L=0.2 nf=2 ad=0.5438 as=1.0875 pd=4.33 ps=8.66  $ 2.5 times the diode
XMOXC OX HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ pulls OX low during the hold, so that the release waits for the latch; smallest, as it loads OX

* Output gate
* OUT is the NOR of OX and GATE, with no inverter between, because the mirror is turned round so
* that OX falls as OUT rises. GATE's device sits on the VDD side, so that NG is tied to VDD whenever
* the gate is open and cannot float above it.
XMGP2 NG GATE VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMGP1 OUT OX NG VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGN1 OUT OX VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMGN2 OUT GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ holds a static level only, so it is small to keep load off OUT

* Gate release
* GATE follows HOLD up at once. After HOLD falls it stays high, on its own capacitance, until OX
* is high, that is until the latch holds a zero, and XMRN3 with the inverter then keeps it low.
* OUT's first rise after enable is then a whole edge from the latch. XMRL bleeds GATE down 49 ns
* to 60 ns after HOLD falls (ss_cold to ss_hot), well past PRBS-7's longest run of ones (17.5 ns),
* so that a lane idling at a one is released inside the enable time too, and GATE has one state
* when EN is high from the start. HOLDB comes from the hold timer's first inverter. PMOS that are
* off while the macro is disabled, or that must not out-leak XMRL, are 0.5 um long: at 0.15 um
* each leaks about 0.1 uA at ff, 125 C.
XMRP GATE HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN1 GATE HOLDB RN VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN2 RN OX VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ smallest, as it loads OX
XMRN3 RN GATEB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRC RN HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds RN at VDD while disabled, where it would float; to VSS it would open the gate before HOLD falls
XMRL RN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=6 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a long copy of the 10 uA unit, its length set by the bleed time above
XMKP GATEB GATE VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN GATEB GATE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Wire loads, for a block of about 15 um by 25 um
COB OB VSS 3.5f   $ 20 um, mirror diode to both PMOS gates and the standing-current sink
COX OX VSS 4f     $ 22 um, mirror output, clamp, output gate and the release gate
CNG NG VSS 2f     $ 10 um, between the stacked PMOS
CGATE GATE VSS 2f $ 10 um, release gate to the output gate
CGATEB GATEB VSS 1f $ 5 um, inverter to the keeper
CRN RN VSS 1f    $ 5 um, along the release gate's pull-down

.ends piadif_out
