// Piadif model parameters at ss_cold, written by scripts/model_bench.py from the
// transistor runs of the model bench; do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(3.355e-06), \
  .HYSTERESIS_LOW(0.0205412), \
  .T0_RISE_LOW(1.09877), \
  .K_RISE_LOW(0.0335408), \
  .T0_FALL_LOW(1.03301), \
  .K_FALL_LOW(0.0346971), \
  .CM_MID(0.9), \
  .OFFSET_MID(-2.368e-05), \
  .HYSTERESIS_MID(0.0279441), \
  .T0_RISE_MID(1.09199), \
  .K_RISE_MID(0.052188), \
  .T0_FALL_MID(1.05377), \
  .K_FALL_MID(0.0531518), \
  .CM_HIGH(1.5), \
  .OFFSET_HIGH(-1.42e-06), \
  .HYSTERESIS_HIGH(0.0238465), \
  .T0_RISE_HIGH(1.0738), \
  .K_RISE_HIGH(0.0529709), \
  .T0_FALL_HIGH(1.03584), \
  .K_FALL_HIGH(0.0550388), \
  .T_ENABLE(100)
