Short-channel mirrors lost their ratio
======================================

**Seen.** After the move to L = 0.25 um the fold sources gave 132 uA to 167 uA instead of 200 uA,
the sinks 223 uA instead of 192 uA, and the tracking sources 111 uA instead of 148 uA (DC
operating points, schematic, tt). The standing current in HA plus HB then fell with common mode
and the hysteresis with it.

**Cause.** The diodes sat at VDS = VGS, about 1 V, against 0.25 V to 0.35 V at the outputs, and
channel-length modulation at 0.25 um is about 25% over that span. The first diodes were also
narrower than one output finger, so their narrow-width shift differed.

**Fix.** Every short-channel diode is one finger of its outputs and sits under a replica of the
fold cascode (MPFC, MNFC, MPTC), so it sees the outputs' VDS. The currents now land within 2% of
their design values.
