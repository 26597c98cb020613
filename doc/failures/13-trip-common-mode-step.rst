Trip search disturbed by the common-mode step
=============================================

**Seen.** In 4 of 30 mismatch samples at ff_hot the trip bench found no trip point at CM 1.88 V
and printed its failing figure, 999 mV. In those samples OUT rose for about 1 ns just after the
common mode had moved from 0.9 V to 1.88 V, with the input held at -50 mV (trip bench, 30
samples at ff_hot, schematic, and a copy of one sample's deck that wrote its waveforms).

**Cause.** The bench moved the common mode in 20 ns and started the input ramp at once. A step
of 1 V in 20 ns kicks the fold nodes, and at the top common mode at ff_hot the latch's low node
sits at only 0.1 V to 0.3 V, so it flipped while they settled. The search took that glitch for
the rising trip point and placed its fine window wrongly.

**Fix.** The bench holds the input for 40 ns after each common-mode move before it ramps, in
both passes. The 30 samples at ff_hot then all give a trip point. No real LVDS link moves its
common mode by a volt in 20 ns, so the receiver itself was not changed for this.
