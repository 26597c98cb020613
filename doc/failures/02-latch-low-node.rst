Latch low node cut off the bottom cascodes
==========================================

**Seen.** With the NMOS cascodes draining from HA and HB, as first planned, the low side of the
hysteresis latch sits at 0.03 V to 0.1 V, set by the cross-coupled device in deep triode. The NMOS
cascode on that side then has no VDS, its sink falls into triode and FP drops from 0.2 V to
0.07 V. On the next flip FP must be recharged, partly from the rising latch node. At tt and
+-100 mV the input-to-latch delay was 1.27 ns against 0.22 ns for the same stage without the
latch, and the hysteresis at CM 1.7 V was 8 mV against 18 mV at CM 0.1 V, because the low node's
current grows by the cut-off cascode's current, and that current grows with the common mode
(transient and ramp runs, schematic, tt).

**Cause.** A current-driven latch pulls its low node close to ground, below any cascode source
that can sit under it.

**Fix.** The NMOS cascodes now drain into FN1 and FN2, the sources of the PMOS cascodes, which
stay near VDD - 0.3 V. The PMOS pair's current then reaches HA and HB through the PMOS cascodes,
which stay saturated with HA or HB at ground. The sum at HA is unchanged. This changes the
architecture, and the change is in the design review table.
