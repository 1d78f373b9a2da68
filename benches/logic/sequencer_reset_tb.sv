// -----------------------------------------------------------------------------
// sequencer_reset_tb.sv  Unknown outputs of the mapped sequencer after reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam realtime PERIOD = 50.0;

  logic CLK = 1'b0, ENABLE = 1'b0, RESET_N = 1'b0;
  wire [13:0] outputs;

  sequencer dut (
      .CLK(CLK), .ENABLE(ENABLE), .RESET_N(RESET_N),
      .PH1(outputs[0]), .PH2(outputs[1]), .PH1E(outputs[2]), .PH2E(outputs[3]),
      .PH1S(outputs[4]), .PH2S(outputs[5]), .LATCH1(outputs[6]), .LATCH2(outputs[7]),
      .RA_EN1(outputs[8]), .RA_EN2(outputs[9]), .CLR1(outputs[10]), .CLR2(outputs[11]),
      .RA_FEN(outputs[12]), .BIAS_EN(outputs[13])
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // Every output is sampled each nanosecond from 5 ns into reset to the end,
  // through reset, power-down and four clocks of conversion.
  logic [13:0] unknown = '0;
  logic sampling = 1'b0;
  always #1 if (sampling)
    for (int i = 0; i < 14; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;

  initial begin
    #5 sampling = 1'b1;
    #(2 * PERIOD) RESET_N = 1'b1;
    repeat (2) @(posedge CLK);
    @(negedge CLK);
    #5 ENABLE = 1'b1;
    repeat (4) @(posedge CLK);
    @(negedge CLK);
    #5 ENABLE = 1'b0;
    repeat (2) @(posedge CLK);
    #5;
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
