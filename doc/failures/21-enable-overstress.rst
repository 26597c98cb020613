Switch reference kicked above VDD by EN
=======================================

**Seen.** When EN rose at ss, -40 C, 1.98 V with high res and cap, the switch reference VREF in
piadif_fold reached 2.94 V, 0.96 V above VDD, and stayed more than 0.4 V above it for about
18 ns. At ff_hot it reached 2.65 V. RG followed it through XRREF, so the drains of XMCR and
XMREP forward-biased into their n-wells, and XMSW and XMRS saw up to 2.9 V. The enable bench,
extended to read every node of the macro, gave these figures on the drawn core:

.. list-table::
   :header-rows: 1

   * - Corner
     - VREF peak (V)
     - Above VDD (mV)
     - Below VSS (mV)
     - Across a device (V)
   * - ss, -40 C, 1.98 V, res and cap high
     - 2.941
     - 961
     - 398
     - 2.941
   * - ff_hot
     - 2.645
     - 665
     - 431
     - 2.645

The first was made with `signoff sim signoff/crossings.toml enable --corner ss_cold_1v98_high`,
the second with `signoff sim signoff/piadif.toml enable --corner ff_hot`. Both show the rising
edge at VREF. The figures below VSS come from EN falling (see below).

**Cause.** While EN is low, XMCR holds VREF at VDD and SP floats near VSS. When EN rises, VBP
falls within about 20 ns and the PMOS tail charges SP towards its operating level. The 400 um
switch XMSW has its body as well as its source on SP, so almost all of its gate capacitance
couples SP to VREF, and VREF is carried up by nearly as much as SP rises. XMCR is off by then,
XMREP cannot sink current, and XMRS, one 10 uA unit, is all that pulls VREF back. The output hold
was timed to cover the recovery but left the kick itself in place.

**Fix.** A PMOS clamp, XMCV, goes from VREF to VSS with its gate on VBP. It conducts once VREF
passes VBP plus a threshold, and because it has the master line's length and VT, that level
stays close to VDD at every corner and follows VBP as the tail comes on. It sank 49 uA and 59 uA at the peak of the kick at ff_hot and at the crossing. In operation VREF
sits at most 0.35 V above VBP (at ff_hot), short of the clamp's threshold, and the clamp carried
0.2 nA there. These currents come from short transients run by hand on the same netlist, with
the fold on its schematic, and the decks were not kept. A first clamp at L = 0.15 um and 10 um
wide conducted in operation at ff_hot, where it took VREF from 1.493 V to 1.427 V, and it pulled
VREF down before SP had risen, which took SP 0.19 V below VSS. A PMOS at L = 0.15 um also leaks
about 0.19 uA per um with no VSG at ff, 125 C (an operating point of a 400 um device by hand),
so the clamp is 0.5 um long.

VREF now peaks 58 mV to 85 mV above VDD at the five corners and at the crossing, and RG with
it. The enable time, the disabled current and the false ones are unchanged, because VREF still
recovers through XMRS, now from VDD, and the hold still covers it.

Two floating nodes met on the way got their own enable clamps: ZT in the tracking diode stack
(XMCZ to VDD), which rose 0.35 V above VDD when EN fell, and ZN in the fold sink line stack of
piadif_bias (XMCD to VSS), which went 0.35 V below VSS.

Still open
----------

EN falling still drives several nodes outside the rails, and the new rows miss there:

* S1, between the code switch XMB1 and the enable switch XME1 of the BIAS0 leg, floats when
  BIAS0 is low. The charge of XME1's channel and overlap goes 0.33 V to 0.44 V below VSS when EN
  falls. A clamp on S1 to VSS from ENB took it to 0.31 V below, but it moved the charge into L1,
  which then went 0.34 V below, so it was not kept. The same holds for S2 at codes 0 and 1.
* NG, between the two PMOS of the output NOR, floats once X1 rises. HOLD's rising edge then
  lifts it 0.15 V to 0.33 V above VDD.
* FN and FP are kicked by their clamped gate lines when the fold turns off. At CM VDD - 0.1 V,
  FN2 and FP2 were 2.38 V apart at ff_cold and FP1 and SP 2.35 V apart at the 1.98 V crossing.

At 1.98 V, the EN edge of 0.1 ns couples 50 mV to 85 mV into ENB, HOLD, VBN, VCN and OUT through
gate overlaps, which is enough to take the voltage across some device over 1.98 V even on the
rising edge.
