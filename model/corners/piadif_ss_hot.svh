// Piadif model parameters at ss_hot, written by scripts/model_bench.py from the
// transistor runs of the model bench; do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(1.7805e-05), \
  .HYSTERESIS_LOW(0.0351173), \
  .T0_RISE_LOW(1.13188), \
  .K_RISE_LOW(0.0507895), \
  .T0_FALL_LOW(1.08269), \
  .K_FALL_LOW(0.0506182), \
  .CM_MID(0.9), \
  .OFFSET_MID(1.384e-05), \
  .HYSTERESIS_MID(0.0323357), \
  .T0_RISE_MID(1.12943), \
  .K_RISE_MID(0.0497666), \
  .T0_FALL_MID(1.08828), \
  .K_FALL_MID(0.0497004), \
  .CM_HIGH(1.5), \
  .OFFSET_HIGH(1.0235e-05), \
  .HYSTERESIS_HIGH(0.0374079), \
  .T0_RISE_HIGH(1.05458), \
  .K_RISE_HIGH(0.0631401), \
  .T0_FALL_HIGH(1.01812), \
  .K_FALL_HIGH(0.0630175), \
  .T_ENABLE(100)
