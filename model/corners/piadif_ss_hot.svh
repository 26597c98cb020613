// Piadif model parameters at ss_hot, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-1.4855e-05), \
  .HYSTERESIS_LOW(0.0277495), \
  .T0_RISE_LOW(1.052), \
  .K_RISE_LOW(0.0428694), \
  .T0_FALL_LOW(1.07572), \
  .K_FALL_LOW(0.0400295), \
  .CM_MID(0.9), \
  .OFFSET_MID(-2.1485e-05), \
  .HYSTERESIS_MID(0.0252742), \
  .T0_RISE_MID(1.03435), \
  .K_RISE_MID(0.0389079), \
  .T0_FALL_MID(1.06354), \
  .K_FALL_MID(0.0362062), \
  .CM_HIGH(1.5), \
  .OFFSET_HIGH(-2.264e-05), \
  .HYSTERESIS_HIGH(0.0294554), \
  .T0_RISE_HIGH(0.881269), \
  .K_RISE_HIGH(0.0483046), \
  .T0_FALL_HIGH(0.919389), \
  .K_FALL_HIGH(0.0450457), \
  .T_ENABLE(200)
