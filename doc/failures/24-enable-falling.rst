Nodes pushed past the rails when EN falls
=========================================

**Seen.** With the start clamp XMCV in place (note 21), EN rising stayed within 87 mV of the
rails, but EN falling still failed the three rows of the enable bench on the drawn core:

.. list-table::
   :header-rows: 1

   * - Node
     - Where it went
     - Worst corner
   * - S1, BIAS0 code leg
     - 441.6 mV below VSS
     - ff_cold
   * - NG, output NOR
     - 330.3 mV above VDD
     - ss, -40 C, 1.98 V
   * - FN2 against FP2
     - 2.388 V apart
     - ff_cold
   * - FP1 against SP
     - 2.353 V apart
     - ss, -40 C, 1.98 V

They come from `signoff sim signoff/piadif.toml enable --corner ff_cold` and
`signoff sim signoff/crossings.toml enable --corner ss_cold_1v98_high`. A copy of the bench with
EN falling at CM 1.88 V only, run by hand at ff_cold through signoff on the same netlist and not
kept, found three more: NPF 0.28 V and XN 0.26 V below VSS, and ZP 0.24 V above VDD, all in
piadif_bias.

**Cause.** Three things, each a node left floating or a clamp released in the wrong order.

* In the code legs, the code switch sat next to the line and the enable switch under it. With
  BIAS0 low, S1 was cut off from VBP by XMB1 and sat at L1, near VSS. When EN fell, XME1's
  channel charge went into S1, which then had no path at all.
* In the output NOR, X1's PMOS sat on the VDD side. On disable, HOLD turned XMGP2 off first, then
  X1 rose and turned XMGP1 off, so NG was left floating at VDD while X1's own edge lifted it
  through XMGP1's overlap.
* In the fold, the clamps turned the cascode gates (VCP, VCN) and the switch reference off within
  about 0.5 ns, while the fold sources (VBPF, TRK) and the PMOS tail (VBP) took 2 ns to 3 ns,
  because their lines carry several picofarads of gate. The sources then charged FN to VDD with
  no way out, and their rising gates pushed it further. VCN falling fast pumped FP below VSS, and
  at the top common mode the tail kept charging SP after the switch had closed.

**Fix.** Each is mended in transistors.

* The enable switch now sits next to the line in both switched legs (XME1, XME2), and the code
  switch under it. S1 and S2 sit at VBP while EN is high and stay well inside the rails when it
  falls, and L1 and L2 are always held by their mirrors.
* HOLD's PMOS (XMGP2) now sits on the VDD side of the NOR. NG is tied to VDD whenever HOLD is
  low, and on disable it follows OUT down through XMGP1 before X1 turns XMGP1 off.
* The clamps on VBN (XMCN), VCP (XMCC) and VREF (XMCR) are weak devices of 0.42 um by 1 um. VBN
  and VCP then follow the master line down, so the cascodes and the switch stay on until the
  sources and the tail are off, and FN and SP drain instead of being charged. FP1 and FP2 get
  clamps to VSS (XMCB1, XMCB2), and so do NPF and XN (XMCE, XMCX), with ZP clamped to VDD (XMCY).

Every node now stays within 206 mV of the rails on both edges, at the five corners and at the
1.98 V crossing, and no device sees more than 1.98 V at the 1.6 V and 1.8 V corners. At 1.98 V
the coupling of fast edges through gate overlaps still takes some devices 0.11 V to 0.15 V over,
and Enable lists where. The new order of the NOR puts X1's PMOS next to OUT, which raised OUT's
overshoot on its falling edges from 35 mV to 84 mV at ff_cold and made OUT's rising edge a little
faster (delay at ss_hot 1.386 ns against 1.410 ns). Because the lines now wind down with the
master line, the VDD current takes 68 ns to 97 ns after EN falls to drop under 1 uA, where it
took 18 ns to 52 ns. The disabled current rose by at most 0.02 uA, to 0.082 uA at ff_hot.

Three things were tried on the way and not kept. Clamps from FN1 and FN2 to VDD held FN only to
83 mV above VDD while the clamps fired in the old order, and with FP clamped to VSS they leave
the whole supply across the NMOS cascodes while disabled, a leakage path we did not want at ff,
125 C. An NMOS from NG to OUT, gated
by HOLD, kept NG low while disabled, but XMGP2 then leaked with the whole supply across it, and
the disabled current rose to 0.77 uA at ff_hot. A
weaker XMGN2, to soften X1's dip, let X1 rise before OUT fell, and NG was left floating again,
0.39 V above VDD at the 1.98 V crossing. These come from the enable bench and from the copy of
it run by hand, both at the corners named, on the drawn core.
