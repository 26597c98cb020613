PMOS cascode level that moved with temperature
==============================================

**Seen.** The fold node FN sat about 0.25 V below VDD at ss, -40 C and 0.43 V below it at ff,
125 C. With the fold sources and the latch resized for matching, that left the fold sources
XMPF with no saturation margin at ss_cold and CM 0.1 V, while at ff_hot and CM 1.88 V the NMOS
pair went into triode and the latch no longer resolved (headroom bench and operating points from
short transients, schematic). Moving the triode device XMPCR to fix one corner broke the other.

**Cause.** XMPCR, the triode PMOS under the cascode replica, set the drop from VDD. Its
resistance rises with temperature through the mobility, so the drop was smallest cold, where the
fold sources need the most room, and largest hot, where the NMOS pair at the top common mode
needs FN high.

**Fix.** A poly resistor takes XMPCR's place (XRPC in piadif_bias, 26.5 kOhm for 0.27 V at the
line's 10 uA). FN now sits 0.25 V to 0.3 V below VDD at every corner, and every device meant to
be saturated keeps 50 mV except the two tails at ss_cold (see Headroom).
