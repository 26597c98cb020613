// Piadif model parameters at ff_hot, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-3.2475e-05), \
  .HYSTERESIS_LOW(0.0276259), \
  .T0_RISE_LOW(0.969437), \
  .K_RISE_LOW(0.047406), \
  .T0_FALL_LOW(0.95892), \
  .K_FALL_LOW(0.043565), \
  .CM_MID(0.9), \
  .OFFSET_MID(3.5e-05), \
  .HYSTERESIS_MID(0.026869), \
  .T0_RISE_MID(0.964097), \
  .K_RISE_MID(0.0480493), \
  .T0_FALL_MID(0.951485), \
  .K_FALL_MID(0.0442524), \
  .CM_HIGH(1.88), \
  .OFFSET_HIGH(-5.395e-05), \
  .HYSTERESIS_HIGH(0.0207613), \
  .T0_RISE_HIGH(0.78137), \
  .K_RISE_HIGH(0.0447925), \
  .T0_FALL_HIGH(0.790893), \
  .K_FALL_HIGH(0.041093), \
  .T_ENABLE(200)
