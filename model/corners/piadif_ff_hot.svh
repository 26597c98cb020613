// Piadif model parameters at ff_hot, written by scripts/model_bench.py from the
// transistor runs of the model bench; do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(1.873e-05), \
  .HYSTERESIS_LOW(0.0305247), \
  .T0_RISE_LOW(0.955422), \
  .K_RISE_LOW(0.0527274), \
  .T0_FALL_LOW(0.944369), \
  .K_FALL_LOW(0.053763), \
  .CM_MID(0.9), \
  .OFFSET_MID(2.07e-05), \
  .HYSTERESIS_MID(0.0302555), \
  .T0_RISE_MID(0.976591), \
  .K_RISE_MID(0.0545796), \
  .T0_FALL_MID(0.967191), \
  .K_FALL_MID(0.055961), \
  .CM_HIGH(1.88), \
  .OFFSET_HIGH(-7.475e-06), \
  .HYSTERESIS_HIGH(0.0210602), \
  .T0_RISE_HIGH(0.856688), \
  .K_RISE_HIGH(0.0557036), \
  .T0_FALL_HIGH(0.850957), \
  .K_FALL_HIGH(0.0574217), \
  .T_ENABLE(100)
