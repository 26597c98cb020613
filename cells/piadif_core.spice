* Piadif input core: complementary pairs and hysteresis load
.subckt piadif_core INP INN FN1 FN2 FP1 FP2 SN SP HA HB VSS

* NMOS pair, p-well over deep n-well tied to SN
XMN1 FN1 INP SN SN sky130_fd_pr__nfet_01v8 W=200 L=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4  $ 0.2 uA/um when the tails share, for weak-inversion gm and low VGS
XMN2 FN2 INN SN SN sky130_fd_pr__nfet_01v8 W=200 L=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4  $ sigma(VT) 0.6 mV at this area

* PMOS pair, own n-well tied to SP
XMP1 FP1 INP SP SP sky130_fd_pr__pfet_01v8 W=200 L=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4  $ same density as the NMOS pair, so gm/I matches at the hand-over
XMP2 FP2 INN SP SP sky130_fd_pr__pfet_01v8 W=200 L=0.15 nf=20 ad=29 as=31.9 pd=205.8 ps=226.4

* Hysteresis load
XMDA HA HA VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48  $ diode, 88 uA standing current
XMDB HB HB VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48
XMXA HA HB VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=0.15 nf=13 ad=2.03 as=2.03 pd=18.06 ps=18.06  $ cross-coupled, 1.3 times the diode for about 20 mV of hysteresis
XMXB HB HA VSS VSS sky130_fd_pr__nfet_01v8 W=13 L=0.15 nf=13 ad=2.03 as=2.03 pd=18.06 ps=18.06

.ends piadif_core
