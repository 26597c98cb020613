// Piadif model parameters at ff_hot, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-2.125e-06), \
  .HYSTERESIS_LOW(0.0303114), \
  .T0_RISE_LOW(0.954643), \
  .K_RISE_LOW(0.0529486), \
  .T0_FALL_LOW(0.94403), \
  .K_FALL_LOW(0.0539178), \
  .CM_MID(0.9), \
  .OFFSET_MID(-9.85e-07), \
  .HYSTERESIS_MID(0.0302996), \
  .T0_RISE_MID(0.976793), \
  .K_RISE_MID(0.054566), \
  .T0_FALL_MID(0.967968), \
  .K_FALL_MID(0.0558582), \
  .CM_HIGH(1.88), \
  .OFFSET_HIGH(-8.645e-06), \
  .HYSTERESIS_HIGH(0.0209278), \
  .T0_RISE_HIGH(0.856476), \
  .K_RISE_HIGH(0.0558133), \
  .T0_FALL_HIGH(0.850942), \
  .K_FALL_HIGH(0.0575277), \
  .T_ENABLE(200)
