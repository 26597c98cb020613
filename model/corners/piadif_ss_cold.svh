// Piadif model parameters at ss_cold, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(3.851e-05), \
  .HYSTERESIS_LOW(0.023818), \
  .T0_RISE_LOW(1.11586), \
  .K_RISE_LOW(0.0284989), \
  .T0_FALL_LOW(1.1133), \
  .K_FALL_LOW(0.0263294), \
  .CM_MID(0.9), \
  .OFFSET_MID(-5.145e-06), \
  .HYSTERESIS_MID(0.0324982), \
  .T0_RISE_MID(1.03047), \
  .K_RISE_MID(0.0387201), \
  .T0_FALL_MID(1.03387), \
  .K_FALL_MID(0.0355831), \
  .CM_HIGH(1.5), \
  .OFFSET_HIGH(4.132e-05), \
  .HYSTERESIS_HIGH(0.0296608), \
  .T0_RISE_HIGH(1.00588), \
  .K_RISE_HIGH(0.0409646), \
  .T0_FALL_HIGH(1.00614), \
  .K_FALL_HIGH(0.0373249), \
  .T_ENABLE(200)
