// Piadif model parameters at tt, written by scripts/model_bench.py from the
// transistor runs of the model bench; do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-4.22e-06), \
  .HYSTERESIS_LOW(0.0248776), \
  .T0_RISE_LOW(1.00049), \
  .K_RISE_LOW(0.0414329), \
  .T0_FALL_LOW(0.963505), \
  .K_FALL_LOW(0.0423931), \
  .CM_MID(0.9), \
  .OFFSET_MID(-1.65e-05), \
  .HYSTERESIS_MID(0.0224966), \
  .T0_RISE_MID(1.04481), \
  .K_RISE_MID(0.03929), \
  .T0_FALL_MID(1.01483), \
  .K_FALL_MID(0.0405455), \
  .CM_HIGH(1.7), \
  .OFFSET_HIGH(1.777e-05), \
  .HYSTERESIS_HIGH(0.0244905), \
  .T0_RISE_HIGH(0.925949), \
  .K_RISE_HIGH(0.0526764), \
  .T0_FALL_HIGH(0.901991), \
  .K_FALL_HIGH(0.0543672), \
  .T_ENABLE(100)
