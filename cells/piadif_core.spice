* Piadif input core: complementary pairs and hysteresis load
.subckt piadif_core INP INN FN1 FN2 FP1 FP2 SN SP HA HB VSS VDD

* NMOS pair, p-well over deep n-well tied to SN
* The source resistors bring the NMOS pair's gm down to the PMOS pair's, whose gm/ID is two thirds
* as large, so both tails can carry the whole I_T for the same large-signal current.
XMN1 FN1 INP SN1 SN sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ 0.4 uA/um when the tails share; wider adds Cgd kick to the fold nodes
XMN2 FN2 INN SN2 SN sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ sigma(VT) 0.9 mV at this area
* The source resistors are 2 um wide, since at 1 um each one's mismatch alone gave up to 1.6 mV of
* offset sigma at ss, -40 C.
XRS1 SN1 SN sky130_fd_pr__res_generic_po w=2 l=12.35  $ 306 Ohm at tt, so the NMOS pair meets the PMOS pair near the hand-over
XRS2 SN2 SN sky130_fd_pr__res_generic_po w=2 l=12.35

* PMOS pair, own n-well tied to SP
XMP1 FP1 INP SP SP sky130_fd_pr__pfet_01v8 W=200 L=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4  $ twice the NMOS pair, for about 35 mV less VSG at ss, -40 C
XMP2 FP2 INN SP SP sky130_fd_pr__pfet_01v8 W=200 L=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* Hysteresis load
* L = 0.3 um at about 0.25 V of overdrive: a VT step moves the trip current half as much as at
* L = 0.15 um, and the gates add little to HA and HB, whose capacitance sets most of the delay.
XMDA HA HA VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=0.3 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96  $ diode, two 1.2 um fingers
XMDB HB HB VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=0.3 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.96
XMXA HA HB VSS VSS sky130_fd_pr__nfet_01v8 W=3.16 L=0.3 nf=2 ad=0.4582 as=0.9164 pd=3.74 ps=7.48  $ cross-coupled, 1.32 times the diode
XMXB HB HA VSS VSS sky130_fd_pr__nfet_01v8 W=3.16 L=0.3 nf=2 ad=0.4582 as=0.9164 pd=3.74 ps=7.48

.ends piadif_core
