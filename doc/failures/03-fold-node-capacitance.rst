Fold nodes loaded by wide mirrors
=================================

**Seen.** The fold sources and sinks were first drawn at L = 0.5 um and 0.1 V of overdrive, 400 um
wide for 200 uA. With the fold pole at 1/gm of a cascode carrying 30 uA, the input-to-latch delay
stayed near 1 ns at tt.

**Cause.** The fold node capacitance grows with the mirror width, and the fold only needs its
sources saturated at 0.25 V to 0.35 V of VDS.

**Fix.** The fold sources, tracking sources and sinks use L = 0.25 um at about 0.15 V to 0.2 V of
overdrive, 45 um to 60 um wide, on their own bias lines (VBPF, VBNF). The input pairs went from
200 um to 100 um, which halves the gate-drain kick that the input edge puts on the fold nodes.
Together these took the +-200 mV delay at tt from 1.03 ns to 0.91 ns.
