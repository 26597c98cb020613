// Piadif model parameters at ff_hot, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-3.975e-05), \
  .HYSTERESIS_LOW(0.0233894), \
  .T0_RISE_LOW(1.11036), \
  .K_RISE_LOW(0.049892), \
  .T0_FALL_LOW(1.07231), \
  .K_FALL_LOW(0.0429108), \
  .CM_MID(0.9), \
  .OFFSET_MID(-3.56e-06), \
  .HYSTERESIS_MID(0.0227044), \
  .T0_RISE_MID(1.10564), \
  .K_RISE_MID(0.0507571), \
  .T0_FALL_MID(1.06583), \
  .K_FALL_MID(0.0435329), \
  .CM_HIGH(1.88), \
  .OFFSET_HIGH(1.16775e-05), \
  .HYSTERESIS_HIGH(0.0169756), \
  .T0_RISE_HIGH(0.920273), \
  .K_RISE_HIGH(0.0475064), \
  .T0_FALL_HIGH(0.908544), \
  .K_FALL_HIGH(0.0403079), \
  .T_ENABLE(200)
