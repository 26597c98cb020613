// Piadif model parameters at ff_cold, written by scripts/model_bench.py from the
// transistor runs of the model bench (make model-parameters); do not edit.
`define PIADIF_PARAMETERS \
  .CM_LOW(0.1), \
  .OFFSET_LOW(-1.1695e-05), \
  .HYSTERESIS_LOW(0.02523), \
  .T0_RISE_LOW(0.872253), \
  .K_RISE_LOW(0.030347), \
  .T0_FALL_LOW(0.861208), \
  .K_FALL_LOW(0.0282223), \
  .CM_MID(0.9), \
  .OFFSET_MID(-2.2055e-05), \
  .HYSTERESIS_MID(0.0249725), \
  .T0_RISE_MID(0.863462), \
  .K_RISE_MID(0.0300766), \
  .T0_FALL_MID(0.852026), \
  .K_FALL_MID(0.0278475), \
  .CM_HIGH(1.88), \
  .OFFSET_HIGH(8.24e-06), \
  .HYSTERESIS_HIGH(0.0249275), \
  .T0_RISE_HIGH(0.718647), \
  .K_RISE_HIGH(0.0351972), \
  .T0_FALL_HIGH(0.721939), \
  .K_FALL_HIGH(0.0324412), \
  .T_ENABLE(200)
