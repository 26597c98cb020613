Cascode gates from dense diodes
===============================

**Seen.** In the first cut VCP and VCN came from single diode-connected devices run at high
current density. At tt the fold sources sat at 0.16 V of VDS and the bottom sinks at 0.08 V, both
in triode, and the sinks carried 149 uA instead of 192 uA (DC operating point, schematic, tt).

**Cause.** The VGS of a dense diode does not track the VGS of the cascodes plus the VDS that the
devices below need, so the margin was set by luck of the models.

**Fix.** Each cascode gate now comes from a replica of the cascode, run at the cascode's density,
stacked on a triode device of the same gate (piadif_bias, MNCT over MNCR and MPCT over MPCR). The
triode device sets the fold nodes near 0.2 V above VSS and 0.25 V below VDD.
