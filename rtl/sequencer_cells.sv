// -----------------------------------------------------------------------------
// sequencer_cells.sv  Kit cells on the sequencer timing paths
// -----------------------------------------------------------------------------
// Synthesis (SYNTHESIS defined) instances the sg13g2_stdcell cell itself and
// keeps it. Simulation uses the cell function with a round delay near that of
// the cell on kit transistors at tt, 1.2 V, so that testbenches see the edge
// order. Timing margins are judged on transistors, never on these delays.

`timescale 1ns / 1ps

module sequencer_delay #(
    parameter int SPEED = 3
) (
    input  logic a,
    output logic y
);
`ifdef SYNTHESIS
  generate
    if (SPEED == 1) begin : sd1
      (* keep *) sg13g2_dlygate4sd1_1 kit (.A(a), .X(y));
    end else if (SPEED == 2) begin : sd2
      (* keep *) sg13g2_dlygate4sd2_1 kit (.A(a), .X(y));
    end else begin : sd3
      (* keep *) sg13g2_dlygate4sd3_1 kit (.A(a), .X(y));
    end
  endgenerate
`else
  localparam realtime DELAY = SPEED == 1 ? 0.15 : SPEED == 2 ? 0.21 : 0.39;
  assign #(DELAY) y = a;
`endif
endmodule

module sequencer_inv #(
    parameter int DRIVE = 1
) (
    input  logic a,
    output logic y
);
`ifdef SYNTHESIS
  generate
    if (DRIVE == 4) begin : x4
      (* keep *) sg13g2_inv_4 kit (.A(a), .Y(y));
    end else if (DRIVE == 2) begin : x2
      (* keep *) sg13g2_inv_2 kit (.A(a), .Y(y));
    end else begin : x1
      (* keep *) sg13g2_inv_1 kit (.A(a), .Y(y));
    end
  endgenerate
`else
  assign #(0.04) y = ~a;
`endif
endmodule

module sequencer_buf (
    input  logic a,
    output logic y
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_buf_2 kit (.A(a), .X(y));
`else
  assign #(0.08) y = a;
`endif
endmodule

module sequencer_nand2 #(
    parameter int DRIVE = 1
) (
    input  logic a,
    input  logic b,
    output logic y
);
`ifdef SYNTHESIS
  generate
    if (DRIVE == 2) begin : x2
      (* keep *) sg13g2_nand2_2 kit (.A(a), .B(b), .Y(y));
    end else begin : x1
      (* keep *) sg13g2_nand2_1 kit (.A(a), .B(b), .Y(y));
    end
  endgenerate
`else
  assign #(0.04) y = ~(a & b);
`endif
endmodule

module sequencer_nand3 (
    input  logic a,
    input  logic b,
    input  logic c,
    output logic y
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_nand3_1 kit (.A(a), .B(b), .C(c), .Y(y));
`else
  assign #(0.06) y = ~(a & b & c);
`endif
endmodule

module sequencer_nor2 #(
    parameter int DRIVE = 1
) (
    input  logic a,
    input  logic b,
    output logic y
);
`ifdef SYNTHESIS
  generate
    if (DRIVE == 2) begin : x2
      (* keep *) sg13g2_nor2_2 kit (.A(a), .B(b), .Y(y));
    end else begin : x1
      (* keep *) sg13g2_nor2_1 kit (.A(a), .B(b), .Y(y));
    end
  endgenerate
`else
  assign #(0.05) y = ~(a | b);
`endif
endmodule

module sequencer_or2 (
    input  logic a,
    input  logic b,
    output logic y
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_or2_1 kit (.A(a), .B(b), .X(y));
`else
  assign #(0.10) y = a | b;
`endif
endmodule

module sequencer_and2 (
    input  logic a,
    input  logic b,
    output logic y
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_and2_2 kit (.A(a), .B(b), .X(y));
`else
  assign #(0.10) y = a & b;
`endif
endmodule

module sequencer_and3 (
    input  logic a,
    input  logic b,
    input  logic c,
    output logic y
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_and3_2 kit (.A(a), .B(b), .C(c), .X(y));
`else
  assign #(0.12) y = a & b & c;
`endif
endmodule

// y = ~((a1 & a2) | b1)
module sequencer_aoi21 (
    input  logic a1,
    input  logic a2,
    input  logic b1,
    output logic y
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_a21oi_2 kit (.A1(a1), .A2(a2), .B1(b1), .Y(y));
`else
  assign #(0.08) y = ~((a1 & a2) | b1);
`endif
endmodule

// y = ~((a1 | a2) & b1)
module sequencer_o21ai (
    input  logic a1,
    input  logic a2,
    input  logic b1,
    output logic y
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_o21ai_1 kit (.A1(a1), .A2(a2), .B1(b1), .Y(y));
`else
  assign #(0.06) y = ~((a1 | a2) & b1);
`endif
endmodule

// transparent while gate is high, cleared while reset_n is low
module sequencer_latch_high (
    input  logic d,
    input  logic gate,
    input  logic reset_n,
    output logic q
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_dlhrq_1 kit (.D(d), .GATE(gate), .RESET_B(reset_n), .Q(q));
`else
  always_latch begin
    if (!reset_n) q <= #(0.20) 1'b0;
    else if (gate) q <= #(0.20) d;
  end
`endif
endmodule

// transparent while gate is low, cleared while reset_n is low
module sequencer_latch_low (
    input  logic d,
    input  logic gate,
    input  logic reset_n,
    output logic q
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_dllrq_1 kit (.D(d), .GATE_N(gate), .RESET_B(reset_n), .Q(q));
`else
  always_latch begin
    if (!reset_n) q <= #(0.20) 1'b0;
    else if (!gate) q <= #(0.20) d;
  end
`endif
endmodule
