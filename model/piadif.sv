// Piadif LVDS receiver, real-number model for chip simulations. OUT goes high when INP - INN
// rises past offset + hysteresis/2 and low when it falls past offset - hysteresis/2, and each
// decision lands t0 + k/overdrive after the crossing, with t0 and k per edge and every figure
// interpolated over common mode. EN low holds OUT low; OUT is unknown for the enable time after EN
// rises, at another bias code than the fitted one, and outside the fitted common modes.

`timescale 1ns / 1fs

module piadif #(
  // The defaults are the tt fit, rounded; a corner's parameter file overrides them all

  // Common modes of the fit (V)
  parameter real CM_LOW = 0.1,
  parameter real CM_MID = 0.9,
  parameter real CM_HIGH = 1.7,

  // Trip points (V)
  parameter real OFFSET_LOW = 0.0,
  parameter real OFFSET_MID = 0.0,
  parameter real OFFSET_HIGH = 0.0,
  parameter real HYSTERESIS_LOW = 0.0252,
  parameter real HYSTERESIS_MID = 0.0232,
  parameter real HYSTERESIS_HIGH = 0.0259,

  // Delay t0 + k/overdrive of OUT rising and falling (ns, ns.V)
  parameter real T0_RISE_LOW = 1.079,
  parameter real T0_RISE_MID = 1.089,
  parameter real T0_RISE_HIGH = 0.920,
  parameter real K_RISE_LOW = 0.0368,
  parameter real K_RISE_MID = 0.0348,
  parameter real K_RISE_HIGH = 0.0424,
  parameter real T0_FALL_LOW = 1.071,
  parameter real T0_FALL_MID = 1.080,
  parameter real T0_FALL_HIGH = 0.926,
  parameter real K_FALL_LOW = 0.0334,
  parameter real K_FALL_MID = 0.0314,
  parameter real K_FALL_HIGH = 0.0381,

  // Validity
  parameter real T_ENABLE = 200.0,        // ns from EN rising to good data
  parameter logic [1:0] CODE = 2'd2,      // BIAS1, BIAS0 of the fit
  parameter real CM_MARGIN = 0.01,        // V beyond the fitted common modes still modelled
  parameter real OVERDRIVE_MIN = 1.0e-4   // V, bounds the delay right at the trip point
) (
  input  real  INP,
  input  real  INN,
  input  logic EN,
  input  logic BIAS1,
  input  logic BIAS0,
  output logic OUT
);

  // Piecewise-linear in common mode, held flat beyond the ends
  function automatic real across(input real cm, input real low, input real mid, input real high);
    if (cm <= CM_LOW) return low;
    if (cm >= CM_HIGH) return high;
    if (cm <= CM_MID) return low + (mid - low) * (cm - CM_LOW) / (CM_MID - CM_LOW);
    return mid + (high - mid) * (cm - CM_MID) / (CM_HIGH - CM_MID);
  endfunction

  // The overdrive is re-read at every input change, so a ramp that is still rising when the
  // input crosses gets the delay of its final level.
  real vin, cm, hysteresis, upper, lower, overdrive;
  logic side = 1'b0;        // decided side, 1 above the upper trip point
  logic pending = 1'b0;     // the input is past the trip point of the other side
  logic in_range;
  logic ready = 1'b0;
  realtime crossed, deadline;
  event moved;

  always @(INP or INN) ->moved;

  // Trip points and delay at the present input
  task automatic evaluate();
    real t0, k;
    vin = INP - INN;
    cm = 0.5 * (INP + INN);
    in_range = (cm >= CM_LOW - CM_MARGIN) && (cm <= CM_HIGH + CM_MARGIN);
    hysteresis = across(cm, HYSTERESIS_LOW, HYSTERESIS_MID, HYSTERESIS_HIGH);
    upper = across(cm, OFFSET_LOW, OFFSET_MID, OFFSET_HIGH) + 0.5 * hysteresis;
    lower = upper - hysteresis;
    overdrive = side ? lower - vin : vin - upper;

    if (overdrive <= 0.0) begin
      pending = 1'b0;
      return;
    end

    if (!pending) begin
      pending = 1'b1;
      crossed = $realtime;
    end

    if (side) begin
      t0 = across(cm, T0_FALL_LOW, T0_FALL_MID, T0_FALL_HIGH);
      k = across(cm, K_FALL_LOW, K_FALL_MID, K_FALL_HIGH);
    end else begin
      t0 = across(cm, T0_RISE_LOW, T0_RISE_MID, T0_RISE_HIGH);
      k = across(cm, K_RISE_LOW, K_RISE_MID, K_RISE_HIGH);
    end
    if (overdrive < OVERDRIVE_MIN) overdrive = OVERDRIVE_MIN;
    deadline = crossed + t0 + k / overdrive;
  endtask

  // Decision: wait for the deadline unless the input moves first
  initial begin
    logic expired;
    #0;
    forever begin
      evaluate();
      if (pending) begin
        expired = 1'b0;
        fork
          begin
            #(deadline > $realtime ? deadline - $realtime : 0.0);
            expired = 1'b1;
          end
          @(moved);
        join_any
        disable fork;
        if (expired) begin
          side = !side;
          pending = 1'b0;
        end
      end else begin
        @(moved);
      end
    end
  end

  // Enable time
  initial forever begin
    @(posedge EN);
    fork
      #(T_ENABLE);
      @(negedge EN);
    join_any
    disable fork;
    ready = (EN === 1'b1);
  end

  always @(EN) if (EN !== 1'b1) ready = 1'b0;

  always @* begin
    if (EN === 1'b0) OUT = 1'b0;
    else if (EN !== 1'b1 || !ready || {BIAS1, BIAS0} !== CODE || !in_range) OUT = 1'bx;
    else OUT = side;
  end

endmodule
