* Piadif output: mirrors from HA and HB, and the enable gate
.subckt piadif_out HA HB VBN ENB OUT VDD VSS

* Output mirror, OX high when HA is high
* OX rises through one more mirror than it falls, so the two paths are balanced by the PMOS mirror's
* L and ratio and by the standing current in its diode. Recheck the pwd bench at every corner after
* changing any of them or the latch diodes.
XMOB OB HA VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ one finger of the latch diode, so W/nf and L follow XMDA
XMOA OX HB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98  $ same as XMOB
XMOK OB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.5 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ about 8 uA, sets the balance when cold
XMPOB OB OB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ L = 0.2 um, because at 0.15 um XMPOA at low OX carried over three times the diode current
XMPOA OX OB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.2 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16  $ 0.75 of the diode, the width that centres the pulse-width distortion
XMOXC OX ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds OX low when disabled

* Enable gate
* OUT is the NOR of OX and ENB, with no inverter between, because the mirror is turned round so
* that OX falls as OUT rises. It saves about 100 ps at ss, 125 C. The ENB device sits on the VDD
* side: on the OUT side it left NG floating at VDD, and an edge could lift NG above VDD.
XMGP2 NG ENB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMGP1 OUT OX NG VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMGN1 OUT OX VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN2 OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Wire loads, for a block of about 15 um by 20 um
COB OB VSS 3.5f   $ 20 um, mirror diode to both PMOS gates and the standing-current sink
COX OX VSS 3.5f   $ 20 um, mirror output, clamp and output gate
CNG NG VSS 2f     $ 10 um, between the stacked PMOS

.ends piadif_out
