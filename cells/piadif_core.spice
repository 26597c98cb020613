* Piadif input core: complementary pairs and hysteresis load
.subckt piadif_core INP INN FN1 FN2 FP1 FP2 SN SP HA HB VSS VDD

* NMOS pair, p-well over deep n-well tied to SN
* The source resistors bring the NMOS pair's gm down to the PMOS pair's, whose gm/ID is two thirds
* as large, so both tails can carry the whole I_T for the same large-signal current.
XMN1 FN1 INP SN1 SN sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ 0.4 uA/um when the tails share; wider adds Cgd kick to the fold nodes
XMN2 FN2 INN SN2 SN sky130_fd_pr__nfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ sigma(VT) 0.9 mV at this area
XRS1 SN1 SN sky130_fd_pr__res_generic_po w=1 l=6  $ 290 Ohm, gm R near 0.5
XRS2 SN2 SN sky130_fd_pr__res_generic_po w=1 l=6

* PMOS pair, own n-well tied to SP
XMP1 FP1 INP SP SP sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ same size as the NMOS pair
XMP2 FP2 INN SP SP sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* Hysteresis load
XMDA HA HA VSS VSS sky130_fd_pr__nfet_01v8 W=9.1 L=0.15 nf=13 ad=1.421 as=1.421 pd=13.86 ps=13.86  $ diode, about 100 uA standing current
XMDB HB HB VSS VSS sky130_fd_pr__nfet_01v8 W=9.1 L=0.15 nf=13 ad=1.421 as=1.421 pd=13.86 ps=13.86
XMXA HA HB VSS VSS sky130_fd_pr__nfet_01v8 W=11.9 L=0.15 nf=17 ad=1.827 as=1.827 pd=17.82 ps=17.82  $ cross-coupled, 17 fingers against the diode's 13 for 20 mV of hysteresis
XMXB HB HA VSS VSS sky130_fd_pr__nfet_01v8 W=11.9 L=0.15 nf=17 ad=1.827 as=1.827 pd=17.82 ps=17.82

.ends piadif_core
