// -----------------------------------------------------------------------------
// sequencer.sv  Orcet phase and power sequencer
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer (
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
  // started_q is stable through the even slot, so CLR2 and PH1 cannot both
  // pulse. CLR1 ends as started_q rises in clock 2, up to 0.3 ns before
  // late2 would end it, which is harmless since the clear drives no output.
  logic clear;

  sequencer_inv clear_inverter (.a(started_q), .y(clear));

  // ---------------------------------------------------------------- supply enables
  sequencer_or2 ra_fen_gate  (.a(enable_q), .b(enable_f), .y(RA_FEN));
  sequencer_or2 bias_en_gate (.a(ENABLE),   .b(RA_FEN),   .y(BIAS_EN));

  // ---------------------------------------------------------------- amplify delay
  // The chain sets PHA after LATCH, and its last tap is high in phase 2.
  // dlygate4sd3 falls about 8 % slower than it rises at ss_cold, so the
  // chain is inverted after TURN to send both clock edges through rising and
  // falling cells alike. Without it the phases differ by 0.2 ns.
  // The turn and amplify inverters are oversized on purpose. Their input
  // load moves PHA 0.02 to 0.03 ns later at ff_hot, where LATCHx must lead
  // it by 1.5 ns.
  localparam int TURN    = 3;
  localparam int AMPLIFY = 5;

  logic clock_n;
  logic [AMPLIFY:0] chain;
  logic turned;
  logic amplify1, amplify2;

  sequencer_inv clock_inverter (.a(CLK), .y(clock_n));

  assign chain[0] = CLK;
  for (genvar i = 0; i < AMPLIFY; i++) begin : delay
    if (i == TURN) begin : turn
      sequencer_inv #(.DRIVE(4)) turn_inverter (.a(chain[i]), .y(turned));
      sequencer_delay #(.SPEED(3)) stage (.a(turned), .y(chain[i+1]));
    end else begin : plain
      sequencer_delay #(.SPEED(3)) stage (.a(chain[i]), .y(chain[i+1]));
    end
  end

  // trim for the later LATCH: PHA must still follow it by 1.5 ns at ff_hot
  sequencer_delay #(.SPEED(3)) trim (.a(chain[AMPLIFY]), .y(amplify2));
  sequencer_inv #(.DRIVE(2)) amplify_inverter (.a(amplify2), .y(amplify1));

  // ---------------------------------------------------------------- sample phases
  // PHxE rises only after the other parity's amplify or clear output has
  // fallen, taken from the output nets.
  logic idle1, idle2;
  logic sample1_n, sample2_n;

  sequencer_nor2  idle1_gate (.a(PH1), .b(CLR2), .y(idle1));
  sequencer_nor2  idle2_gate (.a(PH2), .b(CLR1), .y(idle2));
  sequencer_nand3 ph1e_gate  (.a(CLK),     .b(enable_sampled), .c(idle2), .y(sample1_n));
  sequencer_nand3 ph2e_gate  (.a(clock_n), .b(enable_q),       .c(idle1), .y(sample2_n));
  sequencer_inv #(.DRIVE(4)) ph1e_driver (.a(sample1_n), .y(PH1E));
  sequencer_inv #(.DRIVE(4)) ph2e_driver (.a(sample2_n), .y(PH2E));

  // ---------------------------------------------------------------- early end
  // dlygate4sd2 slows about 1.9 times from ff_hot to ss_cold, against 1.4
  // to 1.5 for the amplify chain. PHx then falls near the end of the early-fall
  // window at ss_cold, which narrows the gap there (still 2.45 ns, over 2 ns).
  logic late1, late2;

  sequencer_delay #(.SPEED(2)) late1_delay (.a(PH1E), .y(late1));
  sequencer_delay #(.SPEED(2)) late2_delay (.a(PH2E), .y(late2));

  // ---------------------------------------------------------------- amplify phases
  // RA_EN is driven from the PHA gate itself, so it rises with PHA. The
  // amplify tap takes the input next to ground, the slower position, which
  // holds PHA back a few picoseconds more.
  logic amplify_even_n, amplify_odd_n;

  sequencer_nand3 ph1_gate  (.a(late1), .b(started_q), .c(amplify1), .y(amplify_even_n));
  sequencer_nand3 ph2_gate  (.a(late2), .b(started_f), .c(amplify2), .y(amplify_odd_n));
  sequencer_inv #(.DRIVE(4)) ph1_driver    (.a(amplify_even_n), .y(PH1));
  sequencer_inv #(.DRIVE(4)) ph2_driver    (.a(amplify_odd_n),  .y(PH2));
  sequencer_inv              ra_en2_driver (.a(amplify_even_n), .y(RA_EN2));
  sequencer_inv              ra_en1_driver (.a(amplify_odd_n),  .y(RA_EN1));
  sequencer_and3 clr2_gate (.a(late1), .b(amplify1), .c(clear), .y(CLR2));
  sequencer_and3 clr1_gate (.a(late2), .b(amplify2), .c(clear), .y(CLR1));

  // ---------------------------------------------------------------- driven outputs
  // A stage output floats from its own PHxS falling until RA_EN or CLR
  // rises. active rises with either parity's amplify or clear output, taken
  // from the output nets, and the input switches wait two delay cells more.
  logic active, active_mid, active_late;

  sequencer_nand2 active_gate (.a(idle1), .b(idle2), .y(active));
  sequencer_delay #(.SPEED(3)) active_delay  (.a(active),     .y(active_mid));
  sequencer_delay #(.SPEED(3)) settle_delay  (.a(active_mid), .y(active_late));

  // ---------------------------------------------------------------- input switches
  // PHxS falls with late, about 0.3 to 0.6 ns after PHxE, so that the
  // bottom-plate switches are off before the input switch opens; opening
  // them closer together shifts the stage common mode by 10 to 34 mV.
  // late also holds the rise back: PHxE rises before active has fallen at
  // the end of an amplify phase.
  logic block1_n, block2_n;

  sequencer_nand3 ph1s_block (.a(late1), .b(active), .c(active_late), .y(block1_n));
  sequencer_nand3 ph2s_block (.a(late2), .b(active), .c(active_late), .y(block2_n));
  sequencer_inv #(.DRIVE(2)) ph1s_gate (.a(block1_n), .y(PH1S));
  sequencer_inv #(.DRIVE(2)) ph2s_gate (.a(block2_n), .y(PH2S));

  // ---------------------------------------------------------------- comparator clocks
  // LATCHx rises three gates after its own PHxS falls, taken from the
  // output net, because a StrongARM fired onto a closed input switch kicks
  // the stage input. It falls as PHxS rises. LATCH1 stays low until the
  // first odd slot and falls when the enables drop after the last clock.
  // hold2 falls with the clock once ENABLE is low: after the last clock
  // PH2S falls while enable_q is still high, and LATCH2 would pulse.
  logic opened1, opened2, latch1_n, latch2_n;
  logic stop2, hold2;

  sequencer_o21ai stop2_gate     (.a1(enable_sampled), .a2(clock_n), .b1(enable_q), .y(stop2));
  sequencer_inv   hold2_inverter (.a(stop2), .y(hold2));

  sequencer_inv   #(.DRIVE(4)) latch1_inverter (.a(PH1S), .y(opened1));
  sequencer_inv   #(.DRIVE(4)) latch2_inverter (.a(PH2S), .y(opened2));
  sequencer_nand2 #(.DRIVE(2)) latch1_gate     (.a(opened1), .b(enable_f), .y(latch1_n));
  sequencer_nand2 #(.DRIVE(2)) latch2_gate     (.a(opened2), .b(hold2),    .y(latch2_n));
  sequencer_inv   #(.DRIVE(4)) latch1_driver   (.a(latch1_n), .y(LATCH1));
  sequencer_inv   #(.DRIVE(4)) latch2_driver   (.a(latch2_n), .y(LATCH2));

endmodule
