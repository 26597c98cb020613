// Piadif model parameters at tt, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(5.53e-06), \
  .HYSTERESIS_LOW(0.0250624), \
  .T0_RISE_LOW(1.00151), \
  .K_RISE_LOW(0.0412654), \
  .T0_FALL_LOW(0.9645), \
  .K_FALL_LOW(0.0422514), \
  .CM_MID(0.9), \
  .OFFSET_MID(-1.921e-05), \
  .HYSTERESIS_MID(0.0225489), \
  .T0_RISE_MID(1.04521), \
  .K_RISE_MID(0.039248), \
  .T0_FALL_MID(1.01552), \
  .K_FALL_MID(0.0404895), \
  .CM_HIGH(1.7), \
  .OFFSET_HIGH(-1.522e-05), \
  .HYSTERESIS_HIGH(0.0245144), \
  .T0_RISE_HIGH(0.926259), \
  .K_RISE_HIGH(0.0527055), \
  .T0_FALL_HIGH(0.902986), \
  .K_FALL_HIGH(0.0542784), \
  .T_ENABLE(200)
