// -----------------------------------------------------------------------------
// sequencer_tb.sv  Self-checking testbench of the sequencer RTL
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_tb;

  localparam realtime PERIOD = 50.0;

  logic CLK = 1'b0, ENABLE = 1'b0, RESET_N = 1'b0;
  logic PH1, PH2, PH1E, PH2E, PH1S, PH2S, LATCH1, LATCH2;
  logic RA_EN1, RA_EN2, CLR1, CLR2, RA_FEN, BIAS_EN;

  sequencer dut (.*);

  int failures = 0;
  int checks = 0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20) $display("FAIL %0t ns: %s", $realtime, message);
    end
  endtask

  // ---------------------------------------------------------------- clock
  always #(PERIOD / 2) CLK = ~CLK;

  // ---------------------------------------------------------------- never together
  realtime t_ph1, t_ph2, t_ph1e_fall, t_ph2e_fall, t_ph1s_fall, t_ph2s_fall;
  realtime t_latch1, t_latch2, t_enable;
  realtime t_driven1, t_driven2;

  wire amplify1 = PH2 | CLR1;  // odd parity amplifies or clears
  wire amplify2 = PH1 | CLR2;
  wire driven1 = RA_EN1 | CLR1;  // odd outputs driven or held by the clear
  wire driven2 = RA_EN2 | CLR2;

  always @* begin
    #0;
    if (RESET_N) begin
      check(!(PH1 && PH2), "PH1 and PH2 overlap");
      check(!(PH1E && PH2E), "PH1E and PH2E overlap");
      check(!(PH1E && amplify1), "odd stages sample while amplifying");
      check(!(PH2E && amplify2), "even stages sample while amplifying");
      check(!(CLR1 && PH2) && !(CLR2 && PH1), "CLR and PHA together");
      check(!amplify1 || LATCH1, "LATCH1 low while the odd parity amplifies");
      check(!amplify2 || LATCH2, "LATCH2 low while the even parity amplifies");
      check(RA_EN1 === PH2 || $realtime - t_ph2 < 0.2, "RA_EN1 differs from PH2");
      check(RA_EN2 === PH1 || $realtime - t_ph1 < 0.2, "RA_EN2 differs from PH1");
    end
  end

  // ---------------------------------------------------------------- edge times
  always @(PH1) t_ph1 = $realtime;
  always @(PH2) t_ph2 = $realtime;
  always @(negedge PH1E) t_ph1e_fall = $realtime;
  always @(negedge PH2E) t_ph2e_fall = $realtime;
  always @(negedge PH1S) t_ph1s_fall = $realtime;
  always @(negedge PH2S) t_ph2s_fall = $realtime;
  always @(posedge LATCH1) t_latch1 = $realtime;
  always @(posedge LATCH2) t_latch2 = $realtime;
  always @(posedge ENABLE) t_enable = $realtime;
  always @(posedge driven1) t_driven1 = $realtime;
  always @(posedge driven2) t_driven2 = $realtime;

  always @(negedge PH1) if (RESET_N) check($realtime - t_ph1e_fall >= 0.2, "PH1 falls less than 0.2 ns after PH1E");
  always @(negedge PH2) if (RESET_N) check($realtime - t_ph2e_fall >= 0.2, "PH2 falls less than 0.2 ns after PH2E");
  always @(posedge LATCH1) check(!PH1E, "LATCH1 rises before PH1E falls");
  always @(posedge LATCH2) check(!PH2E, "LATCH2 rises before PH2E falls");
  always @(posedge LATCH1) check(!PH1S && $realtime - t_ph1s_fall >= 0.1, "LATCH1 rises less than 0.1 ns after PH1S falls");
  always @(posedge LATCH2) check(!PH2S && $realtime - t_ph2s_fall >= 0.1, "LATCH2 rises less than 0.1 ns after PH2S falls");
  always @(negedge PH1S) check(!PH1E, "PH1S falls before PH1E");
  always @(negedge PH2S) check(!PH2E, "PH2S falls before PH2E");
  always @(posedge PH2S) check($realtime - t_latch1 >= 1.5, "PH2S rises less than 1.5 ns after LATCH1");
  always @(posedge PH1S) check($realtime - t_latch2 >= 1.5, "PH1S rises less than 1.5 ns after LATCH2");
  always @(posedge PH2) check($realtime - t_latch1 >= 1.5, "PH2 rises less than 1.5 ns after LATCH1");
  always @(posedge PH1) check($realtime - t_latch2 >= 1.5, "PH1 rises less than 1.5 ns after LATCH2");
  always @(posedge BIAS_EN) check($realtime - t_enable < 1.0, "BIAS_EN waits for a clock");

  // ---------------------------------------------------------------- floating outputs
  // A stage output floats from its own PHxS falling until RA_EN or CLR rises.
  // The next parity's input switch closes, and its comparators reset, only
  // 0.5 ns or more after that. The one exception is LATCH1 falling as the
  // enables drop after the last clock.
  int clear_slot_checks1, clear_slot_checks2;

  // An asynchronous reset can pulse CLR and PHxS while the enables fall.
  // Nothing that is converted is sampled then, so the order is checked while
  // RESET_N is high; check_idle holds every output low 1 ns into the reset.
  always @(posedge PH1S) if (RESET_N) begin
    check(driven2 && $realtime - t_driven2 >= 0.5, "PH1S rises less than 0.5 ns after RA_EN2 or CLR2");
    if (CLR2) clear_slot_checks1++;
    #0.5 check(!LATCH1, "LATCH1 still high 0.5 ns after PH1S rises");
  end
  always @(posedge PH2S) if (RESET_N) begin
    check(driven1 && $realtime - t_driven1 >= 0.5, "PH2S rises less than 0.5 ns after RA_EN1 or CLR1");
    if (CLR1) clear_slot_checks2++;
    #0.5 check(!LATCH2, "LATCH2 still high 0.5 ns after PH2S rises");
  end
  always @(negedge LATCH2) if (RESET_N) begin
    check(driven1 && $realtime - t_driven1 >= 0.5, "LATCH2 falls less than 0.5 ns after RA_EN1 or CLR1");
    if (CLR1) clear_slot_checks2++;
  end
  always @(negedge LATCH1) if (RESET_N) begin
    if (PH1E) begin
      check(driven2 && $realtime - t_driven2 >= 0.5, "LATCH1 falls less than 0.5 ns after RA_EN2 or CLR2");
      if (CLR2) clear_slot_checks1++;
    end else begin
      #0.5 check(!RA_FEN, "LATCH1 falls before RA_EN2 or CLR2 while converting");
    end
  end

  // ---------------------------------------------------------------- pulse counts
  int count_ph1e, count_ph2e, count_ph1, count_ph2, count_ph1s, count_ph2s;
  int count_latch1, count_latch2, count_clr1, count_clr2;
  always @(posedge PH1E) count_ph1e++;
  always @(posedge PH2E) count_ph2e++;
  always @(posedge PH1) count_ph1++;
  always @(posedge PH2) count_ph2++;
  always @(posedge PH1S) count_ph1s++;
  always @(posedge PH2S) count_ph2s++;
  always @(posedge LATCH1) count_latch1++;
  always @(posedge LATCH2) count_latch2++;
  always @(posedge CLR1) count_clr1++;
  always @(posedge CLR2) count_clr2++;

  task automatic clear_counts;
    {count_ph1e, count_ph2e, count_ph1, count_ph2, count_ph1s, count_ph2s} = '0;
    {count_latch1, count_latch2, count_clr1, count_clr2} = '0;
  endtask

  // ---------------------------------------------------------------- power-down levels
  task automatic check_idle(input string where);
    check({PH1, PH2, PH1E, PH2E, PH1S, PH2S, LATCH1, LATCH2} === 8'b0, {"phases not low ", where});
    check({RA_EN1, RA_EN2, CLR1, CLR2, RA_FEN} === 5'b0, {"enables not low ", where});
    check(BIAS_EN === ENABLE, {"BIAS_EN differs from ENABLE ", where});
  endtask

  // One burst: ENABLE rises mid-period, stays for `clocks` rising edges,
  // falls mid-period; then the converter idles for `rest` periods.
  task automatic burst(input int clocks, input int rest);
    @(negedge CLK);
    #5 ENABLE = 1'b1;
    #0.5 check(BIAS_EN === 1'b1, "BIAS_EN does not follow ENABLE up");
    clear_counts();
    {clear_slot_checks1, clear_slot_checks2} = '0;
    repeat (clocks) @(posedge CLK);
    @(negedge CLK);
    #5 ENABLE = 1'b0;
    @(posedge CLK);
    #(PERIOD / 2 + 5);
    check(count_ph1e == clocks, $sformatf("PH1E pulses %0d, expected %0d", count_ph1e, clocks));
    check(count_ph2e == clocks, $sformatf("PH2E pulses %0d, expected %0d", count_ph2e, clocks));
    check(count_ph1s == clocks && count_ph2s == clocks, "PHxS pulse count");
    check(count_latch1 == clocks && count_latch2 == clocks, "LATCH pulse count");
    check(count_clr1 == 1 && count_clr2 == 1, $sformatf("CLR pulses %0d and %0d, expected 1", count_clr1, count_clr2));
    check(count_ph1 == clocks - 1, $sformatf("PH1 pulses %0d, expected %0d", count_ph1, clocks - 1));
    check(count_ph2 == clocks - 1, $sformatf("PH2 pulses %0d, expected %0d", count_ph2, clocks - 1));
    check(clear_slot_checks1 == 1, $sformatf("PH1S in the CLR2 slot checked %0d times, expected 1", clear_slot_checks1));
    check(clear_slot_checks2 == 2, $sformatf("PH2S and LATCH2 in the CLR1 slot checked %0d times, expected 2", clear_slot_checks2));
    repeat (rest) begin
      @(posedge CLK);
      #3 check_idle("in power-down after phase 1 edge");
      @(negedge CLK);
      #3 check_idle("in power-down after phase 2 edge");
    end
  endtask

  // ---------------------------------------------------------------- clear slots
  // CLR2 fills phase 1 of clock 1 and CLR1 phase 2 of clock 1.
  initial begin
    @(posedge RESET_N);
    @(posedge ENABLE);
    @(posedge CLK);
    #10 check(CLR2 && !PH1 && LATCH2, "clock 1 phase 1 is not a CLR2 slot");
    @(negedge CLK);
    #10 check(CLR1 && !PH2 && LATCH1, "clock 1 phase 2 is not a CLR1 slot");
    @(posedge CLK);
    #10 check(PH1 && !CLR2, "clock 2 phase 1 is not an amplify slot");
    @(negedge CLK);
    #10 check(PH2 && !CLR1, "clock 2 phase 2 is not an amplify slot");
  end

  // ---------------------------------------------------------------- sequence
  initial begin
    #(PERIOD * 1.3) RESET_N = 1'b1;
    repeat (2) @(posedge CLK);
    #3 check_idle("before the first ENABLE");

    burst(8, 3);
    burst(1, 2);
    burst(2, 2);
    burst(5, 1);

    // reset while converting
    @(negedge CLK);
    #5 ENABLE = 1'b1;
    repeat (3) @(posedge CLK);
    #7 RESET_N = 1'b0;
    #1 ENABLE = 1'b0;
    #1 check_idle("in reset");
    #20 RESET_N = 1'b1;
    repeat (2) @(posedge CLK);
    #3 check_idle("after reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
