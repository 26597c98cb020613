// Piadif model parameters at ss_cold, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(2.1335e-05), \
  .HYSTERESIS_LOW(0.0242623), \
  .T0_RISE_LOW(0.986361), \
  .K_RISE_LOW(0.0263989), \
  .T0_FALL_LOW(0.992385), \
  .K_FALL_LOW(0.0247237), \
  .CM_MID(0.9), \
  .OFFSET_MID(-3.2175e-05), \
  .HYSTERESIS_MID(0.0328441), \
  .T0_RISE_MID(0.879161), \
  .K_RISE_MID(0.0370701), \
  .T0_FALL_MID(0.899815), \
  .K_FALL_MID(0.0342002), \
  .CM_HIGH(1.5), \
  .OFFSET_HIGH(3.895e-05), \
  .HYSTERESIS_HIGH(0.0299212), \
  .T0_RISE_HIGH(0.857256), \
  .K_RISE_HIGH(0.038493), \
  .T0_FALL_HIGH(0.873168), \
  .K_FALL_HIGH(0.0356083), \
  .T_ENABLE(200)
