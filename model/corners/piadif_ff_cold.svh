// Piadif model parameters at ff_cold, written by scripts/model_bench.py from the
// transistor runs of the model bench; do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-3.0625e-05), \
  .HYSTERESIS_LOW(0.0174973), \
  .T0_RISE_LOW(0.898942), \
  .K_RISE_LOW(0.035037), \
  .T0_FALL_LOW(0.891355), \
  .K_FALL_LOW(0.0365458), \
  .CM_MID(0.9), \
  .OFFSET_MID(-3.8514e-05), \
  .HYSTERESIS_MID(0.0171945), \
  .T0_RISE_MID(0.921634), \
  .K_RISE_MID(0.0360994), \
  .T0_FALL_MID(0.919323), \
  .K_FALL_MID(0.0379321), \
  .CM_HIGH(1.88), \
  .OFFSET_HIGH(-6.6266e-05), \
  .HYSTERESIS_HIGH(0.0145856), \
  .T0_RISE_HIGH(0.837226), \
  .K_RISE_HIGH(0.0439094), \
  .T0_FALL_HIGH(0.8498), \
  .K_FALL_HIGH(0.0463939), \
  .T_ENABLE(100)
