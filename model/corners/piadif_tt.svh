// Piadif model parameters at tt, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(2.245e-05), \
  .HYSTERESIS_LOW(0.0267252), \
  .T0_RISE_LOW(0.948393), \
  .K_RISE_LOW(0.0352351), \
  .T0_FALL_LOW(0.95539), \
  .K_FALL_LOW(0.0328564), \
  .CM_MID(0.9), \
  .OFFSET_MID(1.612e-05), \
  .HYSTERESIS_MID(0.024877), \
  .T0_RISE_MID(0.956484), \
  .K_RISE_MID(0.0330441), \
  .T0_FALL_MID(0.963796), \
  .K_FALL_MID(0.0307328), \
  .CM_HIGH(1.7), \
  .OFFSET_HIGH(6.478e-05), \
  .HYSTERESIS_HIGH(0.027631), \
  .T0_RISE_HIGH(0.782172), \
  .K_RISE_HIGH(0.0406472), \
  .T0_FALL_HIGH(0.803641), \
  .K_FALL_HIGH(0.0377947), \
  .T_ENABLE(200)
