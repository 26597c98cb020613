// Piadif model parameters at ss_hot, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(1.465e-05), \
  .HYSTERESIS_LOW(0.0221178), \
  .T0_RISE_LOW(1.20645), \
  .K_RISE_LOW(0.0468262), \
  .T0_FALL_LOW(1.22193), \
  .K_FALL_LOW(0.0408591), \
  .CM_MID(0.9), \
  .OFFSET_MID(3.0055e-05), \
  .HYSTERESIS_MID(0.0200759), \
  .T0_RISE_MID(1.19173), \
  .K_RISE_MID(0.042644), \
  .T0_FALL_MID(1.21024), \
  .K_FALL_MID(0.0369548), \
  .CM_HIGH(1.5), \
  .OFFSET_HIGH(-1.15e-06), \
  .HYSTERESIS_HIGH(0.0234437), \
  .T0_RISE_HIGH(1.04394), \
  .K_RISE_HIGH(0.0525378), \
  .T0_FALL_HIGH(1.07265), \
  .K_FALL_HIGH(0.0457374), \
  .T_ENABLE(200)
