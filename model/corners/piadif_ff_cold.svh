// Piadif model parameters at ff_cold, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-2.2545e-05), \
  .HYSTERESIS_LOW(0.0254602), \
  .T0_RISE_LOW(0.983714), \
  .K_RISE_LOW(0.0308478), \
  .T0_FALL_LOW(0.951853), \
  .K_FALL_LOW(0.0284572), \
  .CM_MID(0.9), \
  .OFFSET_MID(7.29e-06), \
  .HYSTERESIS_MID(0.0252578), \
  .T0_RISE_MID(0.975945), \
  .K_RISE_MID(0.0305623), \
  .T0_FALL_MID(0.94243), \
  .K_FALL_MID(0.0281727), \
  .CM_HIGH(1.88), \
  .OFFSET_HIGH(-1.0205e-05), \
  .HYSTERESIS_HIGH(0.0252182), \
  .T0_RISE_HIGH(0.839343), \
  .K_RISE_HIGH(0.035543), \
  .T0_FALL_HIGH(0.818682), \
  .K_FALL_HIGH(0.0324244), \
  .T_ENABLE(200)
