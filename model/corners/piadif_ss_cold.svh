// Piadif model parameters at ss_cold, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-6.435e-06), \
  .HYSTERESIS_LOW(0.0206865), \
  .T0_RISE_LOW(1.09954), \
  .K_RISE_LOW(0.0334586), \
  .T0_FALL_LOW(1.03403), \
  .K_FALL_LOW(0.0345868), \
  .CM_MID(0.9), \
  .OFFSET_MID(-2.3705e-05), \
  .HYSTERESIS_MID(0.0278106), \
  .T0_RISE_MID(1.09213), \
  .K_RISE_MID(0.0522884), \
  .T0_FALL_MID(1.0541), \
  .K_FALL_MID(0.053292), \
  .CM_HIGH(1.5), \
  .OFFSET_HIGH(-1.211e-05), \
  .HYSTERESIS_HIGH(0.0238251), \
  .T0_RISE_HIGH(1.07445), \
  .K_RISE_HIGH(0.0529842), \
  .T0_FALL_HIGH(1.03674), \
  .K_FALL_HIGH(0.0550503), \
  .T_ENABLE(200)
