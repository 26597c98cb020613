* Piadif input core: complementary pairs and hysteresis load
.subckt piadif_core INP INN FN1 FN2 FP1 FP2 SN SP HA HB VSS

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
XMDA HA HA VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMDB HB HB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XMXA HA HB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
XMXB HB HA VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

.ends piadif_core
