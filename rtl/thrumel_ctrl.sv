// Conversion control for Thrumel. A CLK rising edge ends tracking and starts a
// self-timed SAR of five decisions paced by the comparator's VALID and by kit delay
// cells, then starts the ramp (PRE, then RUN) and waits for the TDC's DONE, when the
// coarse code and the encoded thermometer are registered and the converter returns
// to tracking. With TEST high the decisions and the flip are skipped and the 8C of
// both sides switch at once, so the fine stage converts the input alone. TEST is
// read at the CLK edge that starts a conversion, RST_N low ends a conversion at once,
// and a DONE from a conversion that RST_N ended raises no DRDY.
`timescale 1ns / 1ps

module thrumel_ctrl (
  input  logic        CLK,
  input  logic        RST_N,
  input  logic        TEST,
  input  logic        VALID,
  input  logic        CMP,
  input  logic        DONE,
  input  logic [23:0] Q,
  output logic        SAMPLE,
  output logic        LATCH_CLK,
  output logic [3:0]  DP,
  output logic [3:0]  DN,
  output logic        FLIP,
  output logic        PRE,
  output logic        RUN,
  output logic        START,
  output logic        TDC_CLR,
  output logic [4:0]  DOUT_C,
  output logic [4:0]  DOUT_F,
  output logic        DRDY
);

  logic       conv;
  logic       conv_go;
  logic       done_capture;
  logic       valid_clock;
  logic       armed;
  logic [3:0] cap_p;
  logic [3:0] cap_n;
  logic       flip_n;
  logic       last_done;
  logic       have_data;
  logic [4:0] step_is;
  logic       sar_enable;
  logic       fine_go;
  logic       pre_late;

  // conversion flag
  // Set by the clock and cleared by a pulse of one long cell from DONE's rise, so a
  // DONE that stays high through tracking never holds the next conversion off.
  logic done_seen;
  wire done_pulse   = done_seen & ~done_capture;
  wire conv_reset_n = RST_N & ~done_pulse;

  always_ff @(posedge CLK or negedge conv_reset_n)
    if (!conv_reset_n) conv <= 1'b0;
    else               conv <= 1'b1;

  // the samplers and the comparator's input switches as the sampler bench drives them
  thrumel_sample_driver sample_driver (.A(conv), .Y(SAMPLE));

  // this conversion's mode, TEST at the CLK edge that starts it (a change during a
  // conversion takes effect at the next one), and 'fresh': it started after the
  // last release of RST_N
  logic test_conv;
  logic fresh;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      test_conv <= 1'b0;
      fresh     <= 1'b0;
    end else if (!conv_go) begin   // tracking: the conversion flag's delayed copy
      test_conv <= TEST;
      fresh     <= 1'b1;
    end

  // start of conversion
  // The first decision waits one long cell for the sampling switch to open and the
  // comparator's pair to settle on the top plates (about the recovery it gets after
  // each decision), and the SAR registers are cleared meanwhile. The TDC, whose
  // result was held through tracking as the output, gets a longer clear that ends
  // well before its START.
  thrumel_delay #(.STAGES(1)) delay_go (.A(conv), .X(conv_go));
  logic clear_done;
  thrumel_delay #(.STAGES(4)) delay_clear (.A(conv_go), .X(clear_done));
  assign armed   = conv & conv_go;
  assign TDC_CLR = conv & ~clear_done;
  wire   clear_n = RST_N & ~(conv & ~conv_go);

  // self-timed decision loop
  // VALID is delayed once before it clocks the decision so that CMP, which rises
  // one gate ahead of VALID, has settled; the C-DAC moves on that clock. The
  // comparator equalises its preamp while VALID is high, so the C-DAC settles with
  // the preamp shorted, and only the edge that ends the latch phase (LATCH_CLK
  // falls, the latch resets, VALID falls) waits for it: the settling chain rises
  // behind the decision's clock and falls with it. After VALID falls the preamp
  // recovers for the VALID delay's fall and LATCH_CLK's gate alone (0.62 to 0.65 ns
  // at tt, 0.91 to 0.93 ns at slow_cold, about the 0.6 ns that the comparator
  // bench's 1.8 ns latch clock leaves it). The MSB and 4C steps (before decisions
  // 2 and 3) move the top plates by 250 and 125 mV and get one more middle cell of
  // equalised settling (the design review's V1 asks 1.3 ns from the C-DAC's move
  // to the next latch); the smaller steps get one long cell.
  logic settle_one;
  logic settle_two;
  logic settle_short;
  logic settle_done;
  thrumel_delay #(.STAGES(1)) delay_valid (.A(VALID), .X(valid_clock));
  thrumel_delay #(.STAGES(1)) delay_settle (.A(valid_clock), .X(settle_one));
  assign settle_short = valid_clock & settle_one;
  thrumel_delay #(.STAGES(1), .KIND(2)) delay_settle_more (.A(settle_short), .X(settle_two));

  wire [3:0] decided = cap_p | cap_n;
  // after decision 1 or 2: the select changes on the decision's clock, while both
  // chains are low (each fell with the previous decision's recovery)
  wire big_step = decided[3] & ~decided[1];
  assign settle_done = settle_one & (settle_two | ~big_step);
  assign step_is[0] = ~decided[3];
  assign step_is[1] = decided[3] & ~decided[2];
  assign step_is[2] = decided[2] & ~decided[1];
  assign step_is[3] = decided[1] & ~decided[0];
  assign step_is[4] = decided[0] & ~last_done;

  assign sar_enable = armed & ~test_conv & ~last_done;
  // LATCH_CLK = sar_enable & ~(valid_clock & settle_done) in one kept a21oi_2, so that
  // VALID's delayed fall starts the next latch through one gate
  thrumel_latch_gate latch_gate (.A1(valid_clock), .A2(settle_done), .B1(~sar_enable),
                                 .Y(LATCH_CLK));

  // monotonic switching: the higher side's cap goes down
  // Each decision register is set once a conversion and cleared at its start, so
  // its input is Q | step & CMP, one kit gate (CMP on it directly, the N side
  // behind one inverter): CMP's setup to the valid clock passes no fan-out buffer
  // and no two-level mux. CMP drives five gates and the inverter five.
  logic       cmp_n;
  logic [3:0] next_p;
  logic [3:0] next_n;
  logic       next_flip;
  thrumel_inverter cmp_inverter (.A(CMP), .Y(cmp_n));
  for (genvar k = 0; k < 4; k++) begin : capture
    thrumel_capture capture_p (.STEP(step_is[3-k]), .D(CMP), .Q(cap_p[k]), .X(next_p[k]));
    thrumel_capture capture_n (.STEP(step_is[3-k]), .D(cmp_n), .Q(cap_n[k]), .X(next_n[k]));
  end
  thrumel_capture capture_flip (.STEP(step_is[4]), .D(cmp_n), .Q(flip_n), .X(next_flip));

  // the MSB registers on kept flops of double drive: each also drives its pin's gate,
  // the step select and the output code, and a placement buffer there cost the
  // C-DAC's drive its margin to the valid clock
  thrumel_decision_reg reg_p3 (.D(next_p[3]), .CLK(valid_clock), .RESET_B(clear_n), .Q(cap_p[3]));
  thrumel_decision_reg reg_n3 (.D(next_n[3]), .CLK(valid_clock), .RESET_B(clear_n), .Q(cap_n[3]));

  always_ff @(posedge valid_clock or negedge clear_n)
    if (!clear_n) begin
      cap_p[2:0] <= 3'b000;
      cap_n[2:0] <= 3'b000;
      flip_n     <= 1'b0;
      last_done  <= 1'b0;
    end else begin
      cap_p[2:0] <= next_p[2:0];
      cap_n[2:0] <= next_n[2:0];
      flip_n     <= next_flip;
      last_done  <= last_done | step_is[4];
    end

  // TEST: both 8C down together, so the ramp phase sees its usual common mode
  wire test_switch = test_conv & armed;
  assign DP   = {(cap_p[3] & armed) | test_switch, cap_p[2:0] & {3{armed}}};
  assign DN   = {(cap_n[3] & armed) | test_switch, cap_n[2:0] & {3{armed}}};
  assign FLIP = flip_n & armed;

  // ramp start
  // In TEST the 8C of both sides step down as the conversion starts, a common-mode
  // step that a normal conversion makes some 15 ns before PRE; the TEST conversion,
  // whose F0 and k calibrate the normal ones, starts its ramp three cells after the
  // TDC's clear (PRE eight cells after the start, as before the first decision
  // moved up a cell), so that step has settled too.
  // PRE follows the last decision by one long cell: the flip's 1C step and the
  // latch's reset kick settle on the top plates together with the ramp's pre-step.
  // RUN follows PRE by three cells, in which a residue below zero, lifted above it
  // by the pre-step, also turns CT_OUT low before the TDC arms its strobe.
  logic clear_late;
  thrumel_delay #(.STAGES(2)) delay_clear_more (.A(clear_done), .X(clear_late));
  assign fine_go = armed & (test_conv ? clear_late : last_done);
  thrumel_delay #(.STAGES(1)) delay_pre (.A(fine_go), .X(pre_late));
  assign PRE = pre_late & conv;
  thrumel_delay #(.STAGES(3)) delay_run (.A(PRE), .X(RUN));

  // TDC start, one short cell behind RUN. The TDC opens its window five locked stage
  // delays later, which tracks the comparator's continuous-time delay over supply and
  // temperature where a chain of kit cells does not.
  logic run_late;
  thrumel_delay #(.STAGES(1), .KIND(1)) delay_start (.A(RUN), .X(run_late));
  assign START = run_late & RUN;

  // results
  // The conversion ends on DONE. The TDC's stop latch holds its capture until the
  // next clear, whatever START does, and START stays high for the RUN chain's three
  // cells after the conversion flag falls, so an overflow capture on DONE itself
  // has resolved long before the line is disarmed. DRDY rises one long cell after
  // DONE, when the encoder has settled. DONE counts only with START (low when a
  // conversion starts, while DONE from the last one is still high) and in a
  // conversion started after RST_N's release (the line's edge runs on after RST_N
  // has ended a conversion). Coarse and fine codes stay valid through tracking.
  assign done_seen = DONE & START & fresh;
  thrumel_delay #(.STAGES(1)) delay_capture (.A(done_seen), .X(done_capture));

  always_ff @(posedge done_capture or negedge RST_N)
    if (!RST_N) have_data <= 1'b0;
    else        have_data <= 1'b1;

  assign DOUT_C = {cap_p, last_done & ~flip_n};
  assign DOUT_F = thermometer_code(Q);
  assign DRDY   = have_data & ~conv;

  // thermometer to binary
  // A stage counts as the edge when the one before it passed and it and the next
  // did not; the lowest such edge wins, so a single bubble past the edge is ignored.
  // Codes run from 0 (no stage passed) to 24 (all passed).
  function automatic logic [4:0] thermometer_code(input logic [23:0] taps);
    logic [26:0] padded;
    logic [4:0]  code;
    padded = {2'b00, taps, 1'b1};
    code = 5'd0;
    for (int i = 24; i >= 0; i--)
      if (padded[i] && !padded[i+1] && !padded[i+2]) code = 5'(i);
    return code;
  endfunction

endmodule

// Decision capture, X = Q | STEP & D: one kit gate kept by name, so that synthesis
// does not fold it into a mux behind a buffer on CMP
module thrumel_capture (
  input  logic STEP,
  input  logic D,
  input  logic Q,
  output logic X
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_a21o_1 capture_cell (.A1(STEP), .A2(D), .B1(Q), .X(X));
`else
  assign X = Q | STEP & D;
`endif
endmodule

// CMP's complement for the N side's captures, one kit inverter kept by name
module thrumel_inverter (
  input  logic A,
  output logic Y
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_inv_1 inverter_cell (.A(A), .Y(Y));
`else
  assign Y = ~A;
`endif
endmodule

// LATCH_CLK's gate, Y = ~(A1 & A2 | B1): a kit a21oi_2 kept by name (two series PMOS
// of twice the width raise the comparator's clock inverter; a nor4_1's four took 0.9 ns)
module thrumel_latch_gate (
  input  logic A1,
  input  logic A2,
  input  logic B1,
  output logic Y
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_a21oi_2 latch_cell (.A1(A1), .A2(A2), .B1(B1), .Y(Y));
`else
  // typical delay of the gate at tt, 1.2 V, into the comparator's clock inverter
  assign #0.05 Y = ~(A1 & A2 | B1);
`endif
endmodule

// SAMPLE's driver, Y = ~A: a kit inv_2 kept by name, the output stage of the
// sg13g2_buf_2 that drives SAMPLE in the sampler bench
module thrumel_sample_driver (
  input  logic A,
  output logic Y
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_inv_2 driver_cell (.A(A), .Y(Y));
`else
  assign Y = ~A;
`endif
endmodule

// Decision register with asynchronous clear: a kit dfrbpq_2 kept by name
module thrumel_decision_reg (
  input  logic D,
  input  logic CLK,
  input  logic RESET_B,
  output logic Q
);
`ifdef SYNTHESIS
  (* keep *) sg13g2_dfrbpq_2 reg_cell (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q));
`else
  always_ff @(posedge CLK or negedge RESET_B)
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
`endif
endmodule

// Delay made of kit delay cells, KIND 1, 2 or 3 for sg13g2_dlygate4sd1/2/3_1. The
// cells are instantiated by name and kept, so synthesis can neither remove nor
// resize them.
module thrumel_delay #(
  parameter int STAGES = 1,
  parameter int KIND = 3
) (
  input  logic A,
  output logic X
);
`ifdef SYNTHESIS
  wire [STAGES:0] chain;
  assign chain[0] = A;
  for (genvar i = 0; i < STAGES; i++) begin : stage
    if (KIND == 1) begin : short_cell
      (* keep *) sg13g2_dlygate4sd1_1 delay_cell (.A(chain[i]), .X(chain[i+1]));
    end else if (KIND == 2) begin : middle_cell
      (* keep *) sg13g2_dlygate4sd2_1 delay_cell (.A(chain[i]), .X(chain[i+1]));
    end else begin : long_cell
      (* keep *) sg13g2_dlygate4sd3_1 delay_cell (.A(chain[i]), .X(chain[i+1]));
    end
  end
  assign X = chain[STAGES];
`else
  // typical delays of the cells at tt, 1.2 V, into one gate
  localparam real CELL_NS = KIND == 1 ? 0.13 : KIND == 2 ? 0.18 : 0.36;
  assign #(CELL_NS * STAGES) X = A;
`endif
endmodule
