SP pulled under VSS when EN rises
=================================

**Seen.** With the changes of note 24 in place, the enable bench still put more than 1.98 V
across the PMOS tail when EN rose. SP went 224 mV under VSS at tt and 227 mV at ff_hot, so VDD
to SP reached 2.024 V at tt and 2.207 V at ff_hot (``signoff sim signoff/piadif.toml enable
--corner C``, drawn core). It did so at every common mode, not only at CM 0.1 V: at ff_hot SP
went 206 mV under VSS at CM 0.9 V and 176 mV at CM 1.88 V, because the operating point with EN
low leaves SP near VSS whatever the input.

**Cause.** A copy of the bench's deck with EN rising at CM 0.1 V at ff_hot, saving SP and the
lines, and not kept, showed two couplings in turn. VBT falls from VDD at about 45 mV/ns, but the
640/1 tail conducts only once its VSG passes about 0.7 V (VBT at 1.26 V, 16 ns after EN). Until
then the falling gate pulls SP down through the tail's gate-drain overlap. VBN is up 5 ns after
EN, so XMRS starts pulling VREF down before the tail conducts as well, and the 400 um switch,
whose gate sits over its own n-well on SP, drags SP down with VREF. SP reached 228 mV under VSS
15 ns after EN. With XMRS's gate tied to VSS in the same copy, SP still went 145 mV under, so the
tail's gate gave about 60% of the excursion and VREF the rest.

**Fix.** piadif_fold holds SP at VSS while the tail starts. XMSC, a 4/0.15 NMOS from SP to VSS,
is driven by a NOR of ENB and XSP, so it comes on as EN rises and is off whenever EN is low. XSP
is the drain of XMXP, a 1/20 copy of the tail on VBT, held low by XMXN while EN is low and by a
weak keeper (XMXR, a small mirror of VBN) until the copy conducts. When the tail conducts, the copy
charges XSP, the NOR releases XMSC and the tail charges SP as before. XMSC sinks the displacement
current of both couplings, and SP stayed within 5 mV of VSS at ff_hot (same copy of the deck).
Because XMSC is off while EN is low, EN falling runs as before. The clamp adds one 4 um drain to
SP, and the delay at ss_hot is 1.3946 ns with it against 1.3945 ns without (``signoff sim
signoff/piadif.toml delay --corner ss_hot``).

The enable bench on the drawn core gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Across a device, EN rising (V), before
     - Across a device, EN rising (V), after
     - Worst pair after
   * - tt
     - 2.024
     - 1.918
     - VBN and VCP
   * - ss_cold
     - 1.776
     - 1.716
     - VDD and GSP
   * - ss_hot
     - 1.840
     - 1.709
     - VBN and VCP
   * - ff_cold
     - 2.115
     - 2.108
     - VBN and VCP
   * - ff_hot
     - 2.207
     - 2.110
     - VBN and VCP
   * - ss, -40 C, 1.98 V, high res and cap
     - 2.103
     - 2.102
     - VBN and VCP

These come from ``signoff sim signoff/piadif.toml enable --corner C`` and, for the crossing,
``signoff sim signoff/crossings.toml enable --corner ss_cold_1v98_high``. device_stress is now met
at tt. Enable time, disabled current and the EN falling figures stayed within 0.2 ns, 0.001 uA
and 0.01 V of their old values on the main runs. The worst node under VSS is now VBN, FP1 or GSP
(at most 116 mV) where it was SP (up to 240 mV). GSP dips as ENB falls, just before it rises, by
116 mV at ss_cold, where 1.6 V leaves room for it. When EN falls, SP is lifted a little more at
the top common mode (124.8 mV over VDD at the crossing against 118.3 mV). We take that to be the
copy's 32 um of gate slowing VBT's return, but did not check it further.

Five versions were tried on the way and not kept. The figures are at ff_hot unless named, from
the enable bench or from the copy of its deck named above.

* XMSC driven by an inverter of XSP, so that it held SP while EN was low too. On EN falling at
  CM 1.88 V, the clamp pulled SP from 1.7 V to 0.1 V within a nanosecond while the tail was still
  on, and FP1 went 177 mV under VSS (2.156 V from ENB to FP1).
* XSP reset by a long XMXN (0.42/4). Its channel charge pushed XSP 413 mV under VSS as EN rose.
* The NOR's ENB device at L = 0.15 um. The disabled current at ff_hot rose from 0.295 uA to
  0.461 uA at CM 0.1 V, the PMOS's leakage with the whole supply across it. At L = 0.5 um it is back to
  0.295 uA. Placed on the VDD side of the NOR, it left the node between the two PMOS floating at
  VSS, and ENB's edge took that node 381 mV under VSS. With XSP's gate on the VDD side instead,
  the copy's own overlap pulled XSP 141 mV under VSS as VBT fell, which a keeper removed.
* That keeper gated by XMSC's gate (0.42/8). At ff_cold the enable bench then judged no bit at any
  common mode (999), because the keeper, strong when cold, held XSP down against the copy. The
  keeper now mirrors VBN, so that it scales with the copy.
* A weak clamp from VBN to VSS on XMSC's gate, to stop the dip of VBN discussed below. VBN went
  53 mV under VSS instead of 101 mV and VBN to VCP fell from 2.113 V to 2.067 V, but the NMOS
  lines then stayed low until the tail conducted, VREF came down 25 ns later, SP rose to 1.93 V
  before VREF came down, and TRK went 86 mV over VDD (copy of the deck).

Still open
----------

At 1.98 V the row is still missed, for reasons that this clamp does not touch. On EN rising, the
fast first drop of VBP pushes VBN about 100 mV under VSS through XMPN's overlap once the weak clamp XMCN
has let go, while EN's edge and then VBN's rise lift the released VCP 55 mV over VDD, so XMNCP
sees 2.110 V at ff_hot. On EN falling, OX in piadif_out goes 50 mV under VSS (2.030 V). The EN
pin itself, driven by the bench's buf_1, dips 3 mV under VSS as it starts to rise, and every
enable clamp with its gate on EN and its source on VDD then sees 1.983 V, so at 1.98 V the row
allows no excursion at all on any node that a device ties to the opposite rail.
