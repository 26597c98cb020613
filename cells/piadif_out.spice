* Piadif output: mirrors from HA and HB, inverters and enable gate
.subckt piadif_out HA HB ENB OUT VDD VSS

* Output mirror
XMOA OA HA VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74  $ half the hysteresis diode
XMOB OX HB VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74
XMPOA OA OA VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMPOB OX OA VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
XMOXC OX ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds OX low when disabled

* Inverters and enable gate
XMI1P X1 OX VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI1N X1 OX VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2P X2 X1 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMI2N X2 X1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGP1 NG X2 VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMGP2 OUT ENB NG VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMGN1 OUT X2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMGN2 OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends piadif_out
