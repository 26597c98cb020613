* Piadif output: mirrors from HA and HB, inverter and enable gate
.subckt piadif_out HA HB VBN ENB OUT VDD VSS

* Output mirror, OX high when HB is high
* A small standing current keeps the PMOS diode on, so OX rises as fast as it falls.
XMOB OB HB VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=0.4 nf=3 ad=0.464 as=0.464 pd=4.36 ps=4.36
XMOA OX HA VSS VSS sky130_fd_pr__nfet_01v8 W=2.4 L=0.4 nf=3 ad=0.464 as=0.464 pd=4.36 ps=4.36
XMOK OB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58  $ about 5 uA
XMPOB OB OB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16  $ small, so the diode turns off fast when HB falls
XMPOA OX OB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMOXC OX ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds OX low when disabled

* Inverter and enable gate
XMI1P X1 OX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N X1 OX VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGP1 NG X1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16  $ NOR with ENB, so OUT is low when disabled
XMGP2 OUT ENB NG VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMGN1 OUT X1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN2 OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends piadif_out
