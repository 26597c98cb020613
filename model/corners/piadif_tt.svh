// Piadif model parameters at tt, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-3.605e-06), \
  .HYSTERESIS_LOW(0.0251535), \
  .T0_RISE_LOW(1.07942), \
  .K_RISE_LOW(0.0367966), \
  .T0_FALL_LOW(1.07123), \
  .K_FALL_LOW(0.0333721), \
  .CM_MID(0.9), \
  .OFFSET_MID(-2.3775e-05), \
  .HYSTERESIS_MID(0.0232349), \
  .T0_RISE_MID(1.08931), \
  .K_RISE_MID(0.0348009), \
  .T0_FALL_MID(1.08033), \
  .K_FALL_MID(0.0313773), \
  .CM_HIGH(1.7), \
  .OFFSET_HIGH(-1.0975e-05), \
  .HYSTERESIS_HIGH(0.0258671), \
  .T0_RISE_HIGH(0.920335), \
  .K_RISE_HIGH(0.0424232), \
  .T0_FALL_HIGH(0.925613), \
  .K_FALL_HIGH(0.0381381), \
  .T_ENABLE(200)
