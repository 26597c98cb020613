// Self-checking testbench of the Piadif model at one corner's fitted parameters.
// PIADIF_PARAMETERS comes from a parameter file compiled ahead of it.

`timescale 1ns / 1fs

module piadif_tb;

  localparam real AMPLITUDE = 0.1;      // V at the pins
  localparam real BIT_NS = 2.5;         // 400 Mb/s
  localparam real EDGE_NS = 0.25;       // source ramp, 150 ps from 20 % to 80 %
  localparam real STEP_NS = 0.01;       // source update during a ramp
  localparam real NEAR = 0.3e-3;        // V either side of a trip point
  localparam int PRBS_BITS = 32767;

  real inp = 0.0, inn = 0.0;
  logic en = 1'b0, bias1 = 1'b1, bias0 = 1'b0;
  wire out;
  int errors = 0;
  bit watch = 1'b0;

  piadif #(`PIADIF_PARAMETERS) dut (
    .INP(inp), .INN(inn), .EN(en), .BIAS1(bias1), .BIAS0(bias0), .OUT(out)
  );

  // Expected figures, straight from the parameters
  function automatic real between(input real cm, input real low, input real mid, input real high);
    if (cm <= dut.CM_MID) return low + (mid - low) * (cm - dut.CM_LOW) / (dut.CM_MID - dut.CM_LOW);
    return mid + (high - mid) * (cm - dut.CM_MID) / (dut.CM_HIGH - dut.CM_MID);
  endfunction

  function automatic real upper_trip(input real cm);
    return between(cm, dut.OFFSET_LOW, dut.OFFSET_MID, dut.OFFSET_HIGH)
         + 0.5 * between(cm, dut.HYSTERESIS_LOW, dut.HYSTERESIS_MID, dut.HYSTERESIS_HIGH);
  endfunction

  function automatic real lower_trip(input real cm);
    return upper_trip(cm) - between(cm, dut.HYSTERESIS_LOW, dut.HYSTERESIS_MID, dut.HYSTERESIS_HIGH);
  endfunction

  function automatic real step_delay(input real cm, input bit rising, input real level);
    if (rising)
      return between(cm, dut.T0_RISE_LOW, dut.T0_RISE_MID, dut.T0_RISE_HIGH)
           + between(cm, dut.K_RISE_LOW, dut.K_RISE_MID, dut.K_RISE_HIGH) / (level - upper_trip(cm));
    return between(cm, dut.T0_FALL_LOW, dut.T0_FALL_MID, dut.T0_FALL_HIGH)
         + between(cm, dut.K_FALL_LOW, dut.K_FALL_MID, dut.K_FALL_HIGH) / (lower_trip(cm) - level);
  endfunction

  task automatic drive(input real cm, input real differential);
    inp = cm + 0.5 * differential;
    inn = cm - 0.5 * differential;
  endtask

  task automatic expect_out(input logic value, input string what);
    if (out !== value) begin
      errors++;
      $display("error at %.3f ns: OUT is %b, expected %b, %s", $realtime, out, value, what);
    end
  endtask

  // OUT must never be unknown while the model is enabled and settled
  always @(out)
    if (watch && $isunknown(out)) begin
      errors++;
      $display("error at %.3f ns: OUT went unknown", $realtime);
    end

  // Enable
  task automatic check_enable();
    drive(dut.CM_MID, AMPLITUDE);
    #100 expect_out(1'b0, "while EN is low");
    en = 1'b1;
    #1 expect_out(1'bx, "just after EN rose");
    #(dut.T_ENABLE - 2.0) expect_out(1'bx, "before the enable time");
    #2 expect_out(1'b1, "after the enable time, input high");
    watch = 1'b1;
    drive(dut.CM_MID, -AMPLITUDE);
    #20 expect_out(1'b0, "input low");
  endtask

  // Trip points: just short of a trip point OUT holds, just past it OUT switches
  task automatic check_trip(input real cm);
    real wait_ns;
    wait_ns = 2.0 * step_delay(cm, 1'b1, upper_trip(cm) + NEAR) + 2.0 * step_delay(cm, 1'b0, lower_trip(cm) - NEAR);
    drive(cm, -AMPLITUDE);
    #50 expect_out(1'b0, "below the trip points");
    drive(cm, upper_trip(cm) - NEAR);
    #(wait_ns) expect_out(1'b0, $sformatf("just under the upper trip point at CM %.3f V", cm));
    drive(cm, upper_trip(cm) + NEAR);
    #(wait_ns) expect_out(1'b1, $sformatf("just over the upper trip point at CM %.3f V", cm));
    drive(cm, lower_trip(cm) + NEAR);
    #(wait_ns) expect_out(1'b1, $sformatf("just over the lower trip point at CM %.3f V", cm));
    drive(cm, lower_trip(cm) - NEAR);
    #(wait_ns) expect_out(1'b0, $sformatf("just under the lower trip point at CM %.3f V", cm));
  endtask

  // Delay of a step of the input to +-AMPLITUDE, to within 1 ps
  task automatic check_delay(input real cm, input bit rising);
    real start, expected, measured;
    drive(cm, rising ? -AMPLITUDE : AMPLITUDE);
    #50;
    expected = step_delay(cm, rising, rising ? AMPLITUDE : -AMPLITUDE);
    start = $realtime;
    drive(cm, rising ? AMPLITUDE : -AMPLITUDE);
    fork : edge_wait
      wait (out === rising);
      #(10 * expected);
    join_any
    disable edge_wait;
    measured = $realtime - start;
    if (out !== rising || measured > expected + 1e-3 || measured < expected - 1e-3) begin
      errors++;
      $display("error: %s delay at CM %.3f V is %.4f ns, expected %.4f ns",
               rising ? "rising" : "falling", cm, measured, expected);
    end else
      $display("%s delay at CM %.3f V: %.4f ns", rising ? "rising" : "falling", cm, measured);
  endtask

  // Delay of a ramped edge counts from the trip point's crossing, not from the ramp's end
  task automatic check_ramp(input real cm, input bit rising);
    real start, crossing, expected, measured, level;
    int steps;
    steps = 250;
    drive(cm, rising ? -AMPLITUDE : AMPLITUDE);
    #50;
    start = $realtime;
    crossing = -1.0;
    for (int step = 1; step <= steps; step++) begin
      #(EDGE_NS / steps);
      level = (rising ? -AMPLITUDE : AMPLITUDE) * (1.0 - 2.0 * step / steps);
      drive(cm, level);
      if (crossing < 0.0 && (rising ? level > upper_trip(cm) : level < lower_trip(cm)))
        crossing = $realtime;
    end
    expected = crossing - start + step_delay(cm, rising, rising ? AMPLITUDE : -AMPLITUDE);
    wait (out === rising);
    measured = $realtime - start;
    if (measured > expected + 1e-3 || measured < expected - 1e-3) begin
      errors++;
      $display("error: ramped %s edge at CM %.3f V took %.4f ns, expected %.4f ns",
               rising ? "rising" : "falling", cm, measured, expected);
    end
  endtask

  // Bias code and common mode outside what the parameters hold
  task automatic check_validity();
    watch = 1'b0;
    drive(dut.CM_MID, AMPLITUDE);
    #20 expect_out(1'b1, "input high");
    bias0 = 1'b1;
    #1 expect_out(1'bx, "at a bias code other than the fitted one");
    bias0 = 1'b0;
    #1 expect_out(1'b1, "back at the fitted code");
    drive(dut.CM_LOW - 0.1, AMPLITUDE);
    #1 expect_out(1'bx, "below the common-mode range");
    drive(dut.CM_MID, AMPLITUDE);
    #1 expect_out(1'b1, "back in range");
    en = 1'b0;
    #1 expect_out(1'b0, "after EN fell");
    en = 1'b1;
    #(dut.T_ENABLE + 1.0) expect_out(1'b1, "enabled again");
    watch = 1'b1;
  endtask

  // PRBS-15 at 400 Mb/s with ramped edges, sampled at each bit centre after the delay
  task automatic check_prbs(input real cm);
    logic [14:0] state = 15'h7fff;
    logic previous = 1'b0;
    logic sent [$];
    real sample_ns;
    int missed = 0;

    drive(cm, -AMPLITUDE);
    #50;
    sample_ns = 0.5 * BIT_NS + 0.5 * (step_delay(cm, 1'b1, AMPLITUDE) + step_delay(cm, 1'b0, -AMPLITUDE));
    fork
      // Source
      for (int bit_index = 0; bit_index < PRBS_BITS; bit_index++) begin
        logic value;
        value = state[14] ^ state[13];
        state = {state[13:0], value};
        sent.push_back(value);
        if (value != previous) begin
          for (int step = 1; step <= int'(EDGE_NS / STEP_NS); step++) begin
            drive(cm, (value ? -AMPLITUDE : AMPLITUDE) * (1.0 - 2.0 * step * STEP_NS / EDGE_NS));
            #(STEP_NS);
          end
          #(BIT_NS - EDGE_NS);
        end else
          #(BIT_NS);
        previous = value;
      end
      // Receiver, one bit behind the source's bit start by sample_ns
      begin
        #(sample_ns);
        for (int bit_index = 0; bit_index < PRBS_BITS; bit_index++) begin
          if (out !== sent[bit_index]) missed++;
          #(BIT_NS);
        end
      end
    join
    $display("PRBS-15 at CM %.3f V: %0d bits, %0d errors", cm, PRBS_BITS, missed);
    errors += missed;
  endtask

  initial begin
    check_enable();
    check_trip(dut.CM_LOW);
    check_trip(0.5 * (dut.CM_LOW + dut.CM_MID));
    check_trip(dut.CM_MID);
    check_trip(dut.CM_HIGH);
    for (int point = 0; point < 3; point++) begin
      real cm;
      cm = point == 0 ? dut.CM_LOW : point == 1 ? dut.CM_MID : dut.CM_HIGH;
      check_delay(cm, 1'b1);
      check_delay(cm, 1'b0);
      check_ramp(cm, 1'b1);
      check_ramp(cm, 1'b0);
    end
    check_validity();
    check_prbs(dut.CM_LOW);
    check_prbs(dut.CM_MID);
    check_prbs(dut.CM_HIGH);

    if (errors == 0) $display("PASS");
    else $display("FAIL: %0d errors", errors);
    $finish;
  end

endmodule
