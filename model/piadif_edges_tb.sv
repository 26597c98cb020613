// Single edges through the model, timed as the transistor benches time them.
// PIADIF_PARAMETERS comes from a parameter file compiled ahead of it.

`timescale 1ns / 1fs

module piadif_edges_tb;

  real inp, inn;
  logic en = 1'b0;
  wire out;
  real amplitude;
  integer millivolts;

  piadif #(`PIADIF_PARAMETERS) dut (
    .INP(inp), .INN(inn), .EN(en), .BIAS1(1'b1), .BIAS0(1'b0), .OUT(out)
  );

  // Differential ramp of the bench source: 250 ps from start to end, 1 ps steps
  task automatic ramp(input real common, input real first, input real last);
    for (int step = 1; step <= 250; step++) begin
      #0.001;
      inp = common + 0.5 * (first + (last - first) * step / 250.0);
      inn = common - 0.5 * (first + (last - first) * step / 250.0);
    end
  endtask

  // One edge: settle on the far side, ramp, and time OUT from the zero crossing
  task automatic time_edge(input real common, input bit rising);
    real start, crossing;
    inp = common - (rising ? 0.5 : -0.5) * amplitude;
    inn = common + (rising ? 0.5 : -0.5) * amplitude;
    #50;
    if (out !== !rising) begin
      $display("error: OUT is %b before the %s edge at CM %.3f V", out, rising ? "rising" : "falling", common);
      $finish(1);
    end
    start = $realtime;
    crossing = start + 0.125;
    ramp(common, rising ? -amplitude : amplitude, rising ? amplitude : -amplitude);
    fork : wait_out
      wait (out === rising);
      #20 begin
        $display("error: no %s edge at CM %.3f V", rising ? "rising" : "falling", common);
        $finish(1);
      end
    join_any
    disable wait_out;
    $display("model %.3f %.3f %0d %.6f", common, amplitude, rising ? -1 : 1, $realtime - crossing);
  endtask

  initial begin
    if (!$value$plusargs("millivolts=%d", millivolts)) millivolts = 100;
    amplitude = millivolts / 1000.0;
    #1 en = 1'b1;
    #(dut.T_ENABLE + 1.0);
    for (int point = 0; point < 3; point++) begin
      real common;
      common = point == 0 ? dut.CM_LOW : point == 1 ? dut.CM_MID : dut.CM_HIGH;
      time_edge(common, 1'b1);
      time_edge(common, 1'b0);
    end
    $finish;
  end

endmodule
