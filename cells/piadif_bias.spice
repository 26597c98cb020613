* Piadif bias: self-cascode mirror from IREF, code legs, bias lines and enable
.subckt piadif_bias IREF EN BIAS0 BIAS1 VBP VBT VBPF VBN VBNF VCP VCN ENB HOLD HOLDB VDD VSS

* Enable inverter
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* IREF input, sunk whether enabled or not
XMRT IREF IREF NR VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ saturated upper half of the self-cascode
XMRB NR IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lower half, in triode, W/L ten times smaller

* Code legs, 10 uA a unit: 2 always, 1 on BIAS0, 2 on BIAS1
* The enable switch sits on the line side of each code switch. Below it, a leg whose code bit is
* low left S1 or S2 floating near VSS, and EN falling pumped it 0.44 V under VSS.
XMLT0 L0 IREF NL0 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMLB0 NL0 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME0 VBP EN L0 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMLT1 L1 IREF NL1 VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLB1 NL1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME1 VBP EN S1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMB1 S1 BIAS0 L1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMLT2 L2 IREF NL2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMLB2 NL2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XME2 VBP EN S2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMB2 S2 BIAS1 L2 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* PMOS tail line, 80 uA at code 2, from code legs of its own
* The tail's 640/1 gate is 5 pF. On the master line it made VBP settle 70 ns after EN and the
* output hold end after 190 ns, and a diode fed from VBN moved I_T 9% between corners, so the
* tail's diode takes twice the master's units straight from IREF.
XMTLT0 T0 IREF TN0 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTLB0 TN0 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMTE0 VBT EN T0 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTLT1 T1 IREF TN1 VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMTLB1 TN1 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTE1 VBT EN TS1 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTB1 TS1 BIAS0 T1 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTLT2 T2 IREF TN2 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTLB2 TN2 IREF VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMTE2 VBT EN TS2 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTB2 TS2 BIAS1 T2 VSS sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMTD VBT VBT VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=1 nf=16 ad=46.4 as=52.2 pd=324.64 ps=365.22  $ half the tail
XMCB VBT EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Master PMOS line, 40 uA at code 2
XMPM VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7  $ four 10 uA units of 20/0.5

* NMOS sink line
XMPN VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16  $ two 10 uA units of 5/0.5

* Fold source and sink lines, 18 uA and 20 uA
* Each diode is one finger of its fold devices and sits under a replica of the fold cascode, so it
* sees the same VDS and the short-channel mirrors keep their ratio. The sink line is a copy of the
* source line, so the 20 uA between the fold sources and sinks no longer depends on two lines
* agreeing to 1% (they had drifted 4% apart between corners).
XMNPF NPF VBN VSS VSS sky130_fd_pr__nfet_01v8 W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMNPC VBPF VCN NPF VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ cascode, so the line does not follow VBPF from corner to corner
XMPFC VBPF VCP ZP VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPFD ZP VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=9.45 L=0.5 nf=1 ad=2.7405 as=2.7405 pd=19.48 ps=19.48  $ one finger of the fold sources
XMPFD2 ZP2 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=10.4 L=0.5 nf=1 ad=3.016 as=3.016 pd=21.38 ps=21.38  $ 1.1 fingers, so the sinks carry 11/12 of the sources
XMPFC2 VBNF VCP ZP2 VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNFC VBNF VCN ZN VSS sky130_fd_pr__nfet_01v8 W=3.6 L=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
XMNFD ZN VBNF VSS VSS sky130_fd_pr__nfet_01v8 W=7.2 L=1 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98  $ one finger of the fold sinks

* Cascode gates
XMPCN VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMNCT VCN VCN XN VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ replica of the NMOS cascodes at their mean density
XMNCR XN VCN VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=1 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98  $ in triode, sets FP near 0.25 V
XMNCP VCP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPCT VCP VCP YP VDD sky130_fd_pr__pfet_01v8 W=2.25 L=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08  $ replica of the PMOS cascodes at their mean density
XRPC VDD YP sky130_fd_pr__res_generic_po w=1 l=550  $ 26.5 kOhm, 0.27 V at 10 uA: FN stays near VDD - 0.3 V at every corner, where a triode device drops 0.25 V cold and 0.43 V hot

* Enable clamps
XMCF VBPF EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCG VBNF ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP VBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCC VCP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so VCP follows VBN and the PMOS cascodes outlast the fold sources
XMCN VBN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, so VBN follows VBP down
XMCK VCN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCD ZN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ZN floats as VBNF and VCN fall, and went 0.35 V below VSS when EN fell
XMCE NPF ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as ZN, NPF went 0.28 V below VSS
XMCX XN ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as ZN, XN went 0.26 V below VSS
XMCY ZP EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ ZP floats as VBPF and VCP rise, and went 0.24 V above VDD

* Output hold
* HOLD keeps OUT low after EN rises until the tails have settled. EN rising kicks the switch
* reference in piadif_fold above VDD, and one VBN unit (XMRS) brings it back, so a copy of that
* unit discharging a gate capacitor tracks it over the corners and codes.
XMTC T EN VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMTS T VBN VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ as XMRS, because a narrower copy changed its ratio by 2.4 from corner to corner
XMTK VSS T VSS VSS sky130_fd_pr__nfet_01v8 W=20 L=6 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ 0.9 pF of gate, which sets the hold time
XMH1P HOLDB T VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ L = 0.5 um, because at 0.15 um it leaks 0.2 uA at ff, 125 C while disabled
XMH1N HOLDB T VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2P HOLD HOLDB VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMH2N HOLD HOLDB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends piadif_bias
