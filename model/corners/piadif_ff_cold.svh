// Piadif model parameters at ff_cold, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(2.402e-06), \
  .HYSTERESIS_LOW(0.0176302), \
  .T0_RISE_LOW(0.899842), \
  .K_RISE_LOW(0.0348999), \
  .T0_FALL_LOW(0.892095), \
  .K_FALL_LOW(0.0364933), \
  .CM_MID(0.9), \
  .OFFSET_MID(6.74445e-05), \
  .HYSTERESIS_MID(0.0171587), \
  .T0_RISE_MID(0.922525), \
  .K_RISE_MID(0.0359727), \
  .T0_FALL_MID(0.919466), \
  .K_FALL_MID(0.0380609), \
  .CM_HIGH(1.88), \
  .OFFSET_HIGH(1.152e-06), \
  .HYSTERESIS_HIGH(0.0147132), \
  .T0_RISE_HIGH(0.838622), \
  .K_RISE_HIGH(0.0437008), \
  .T0_FALL_HIGH(0.850505), \
  .K_FALL_HIGH(0.0463826), \
  .T_ENABLE(200)
