// Piadif model parameters at ss_hot, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-6.95e-06), \
  .HYSTERESIS_LOW(0.0350711), \
  .T0_RISE_LOW(1.13156), \
  .K_RISE_LOW(0.0508679), \
  .T0_FALL_LOW(1.08305), \
  .K_FALL_LOW(0.0506079), \
  .CM_MID(0.9), \
  .OFFSET_MID(-1.2345e-05), \
  .HYSTERESIS_MID(0.0323124), \
  .T0_RISE_MID(1.1293), \
  .K_RISE_MID(0.049818), \
  .T0_FALL_MID(1.08876), \
  .K_FALL_MID(0.0496699), \
  .CM_HIGH(1.5), \
  .OFFSET_HIGH(6.0355e-05), \
  .HYSTERESIS_HIGH(0.037422), \
  .T0_RISE_HIGH(1.05539), \
  .K_RISE_HIGH(0.0629888), \
  .T0_FALL_HIGH(1.01826), \
  .K_FALL_HIGH(0.0631021), \
  .T_ENABLE(200)
