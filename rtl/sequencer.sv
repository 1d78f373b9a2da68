// -----------------------------------------------------------------------------
// sequencer.sv  Orcet phase and power sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer #(
    parameter int CHAIN = 6
) (
    input  logic CLK,
    input  logic ENABLE,
    input  logic RESET_N,
    output logic PH1,
    output logic PH2,
    output logic PH1E,
    output logic PH2E,
    output logic PH1S,
    output logic PH2S,
    output logic LATCH1,
    output logic LATCH2,
    output logic RA_EN1,
    output logic RA_EN2,
    output logic CLR1,
    output logic CLR2,
    output logic RA_FEN,
    output logic BIAS_EN
);

  // ---------------------------------------------------------------- enable pipeline
  // Five latches on alternating clock levels form the enable history. Each
  // one is stable over the half period in which its readers switch, so no
  // gate decodes a value that changes at the edge it is timed from.
  logic enable_sampled;  // ENABLE at the last rising edge, held through phase 1
  logic enable_q;        // same, held through phase 2
  logic enable_f;        // enable_q one half period later
  logic started_q;       // high from clock 2 on
  logic started_f;       // started_q one half period later

  sequencer_latch_low  enable_sample_latch (.d(ENABLE),         .gate(CLK), .reset_n(RESET_N), .q(enable_sampled));
  sequencer_latch_high enable_latch        (.d(enable_sampled), .gate(CLK), .reset_n(RESET_N), .q(enable_q));
  sequencer_latch_low  enable_late_latch   (.d(enable_q),       .gate(CLK), .reset_n(RESET_N), .q(enable_f));
  sequencer_latch_high started_latch       (.d(enable_f),       .gate(CLK), .reset_n(RESET_N), .q(started_q));
  sequencer_latch_low  started_late_latch  (.d(started_q),      .gate(CLK), .reset_n(RESET_N), .q(started_f));

  // ---------------------------------------------------------------- clear slots
  // The even slot (phase 1 of clock 1) and the odd slot (phase 2 of clock 1)
  // are flagged from one half period before the slot to one after it.
  logic clear_even, clear_odd;
  assign clear_even = enable_q & ~started_q;
  assign clear_odd  = enable_f & ~started_f;

  assign RA_FEN  = enable_q | enable_f;
  assign BIAS_EN = ENABLE | enable_q | enable_f;

  // ---------------------------------------------------------------- amplify delay
  // The amplify and input-switch phases rise a fixed chain delay after each
  // CLK edge. The chain sets the time from LATCH rising to PHA and PHS rising.
  logic clock_n;
  logic [CHAIN:0] chain;
  logic delayed, delayed_n;

  sequencer_inv clock_inverter (.a(CLK), .y(clock_n));

  assign chain[0] = CLK;
  for (genvar i = 0; i < CHAIN; i++) begin : amplify_delay
    sequencer_delay #(.SPEED(3)) stage (.a(chain[i]), .y(chain[i+1]));
  end
  assign delayed = chain[CHAIN];
  sequencer_inv delayed_inverter (.a(delayed), .y(delayed_n));

  // ---------------------------------------------------------------- sample phases
  // PHxE rises only after the other parity's amplify or clear output has
  // fallen, taken from the output nets.
  logic idle1, idle2;
  logic sample1, sample2;

  sequencer_nor2 idle1_gate (.a(PH1), .b(CLR2), .y(idle1));
  sequencer_nor2 idle2_gate (.a(PH2), .b(CLR1), .y(idle2));
  sequencer_and3 ph1e_gate (.a(CLK),     .b(enable_sampled), .c(idle2), .y(sample1));
  sequencer_and3 ph2e_gate (.a(clock_n), .b(enable_q),       .c(idle1), .y(sample2));
  assign PH1E = sample1;
  assign PH2E = sample2;

  // ---------------------------------------------------------------- early end
  logic late1, late2;

  sequencer_delay #(.SPEED(1)) late1_delay (.a(sample1), .y(late1));
  sequencer_delay #(.SPEED(1)) late2_delay (.a(sample2), .y(late2));

  // ---------------------------------------------------------------- comparator clocks
  // LATCHx rises once PHxE has fallen and holds until the parity's own
  // amplify or clear output has fallen.
  logic run1, run2;

  sequencer_nand2 run2_gate (.a(clock_n), .b(enable_q),       .y(run2));
  sequencer_nand2 run1_gate (.a(CLK),     .b(enable_sampled), .y(run1));
  sequencer_aoi21 latch1_gate (.a1(run2), .a2(idle2), .b1(sample1), .y(LATCH1));
  sequencer_aoi21 latch2_gate (.a1(run1), .a2(idle1), .b1(sample2), .y(LATCH2));

  // ---------------------------------------------------------------- amplify and switch phases
  logic keep_even, keep_odd;

  sequencer_inv keep_even_inverter (.a(clear_even), .y(keep_even));
  sequencer_inv keep_odd_inverter  (.a(clear_odd),  .y(keep_odd));

  sequencer_and2 ph1s_gate (.a(late1), .b(delayed),   .y(PH1S));
  sequencer_and2 ph2s_gate (.a(late2), .b(delayed_n), .y(PH2S));
  sequencer_and3 ph1_gate  (.a(late1), .b(delayed),   .c(keep_even),  .y(PH1));
  sequencer_and3 ph2_gate  (.a(late2), .b(delayed_n), .c(keep_odd),   .y(PH2));
  sequencer_and3 clr2_gate (.a(late1), .b(delayed),   .c(clear_even), .y(CLR2));
  sequencer_and3 clr1_gate (.a(late2), .b(delayed_n), .c(clear_odd),  .y(CLR1));
  sequencer_buf  ra_en2_driver (.a(PH1), .y(RA_EN2));
  sequencer_buf  ra_en1_driver (.a(PH2), .y(RA_EN1));

endmodule
