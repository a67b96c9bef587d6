// Reset test of the control logic: no output may be unknown once reset is asserted
`timescale 1ns / 1ps

module thrumel_reset_tb;

  localparam integer STDERR = 32'h8000_0002;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        test = 1'b0;
  logic        valid = 1'b0;
  logic        cmp = 1'b0;
  logic        done = 1'b0;
  logic [23:0] q = '0;

  logic       sample, latch_clk, flip, pre, run, start, tdc_clr, drdy;
  logic [3:0] dp, dn;
  logic [4:0] dout_c, dout_f;

  thrumel_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .TEST(test), .VALID(valid), .CMP(cmp), .DONE(done), .Q(q),
    .SAMPLE(sample), .LATCH_CLK(latch_clk), .DP(dp), .DN(dn), .FLIP(flip), .PRE(pre),
    .RUN(run), .START(start), .TDC_CLR(tdc_clr), .DOUT_C(dout_c), .DOUT_F(dout_f), .DRDY(drdy)
  );

  wire [25:0] outputs = {sample, latch_clk, dp, dn, flip, pre, run, start, tdc_clr, dout_c, dout_f, drdy};
  logic [25:0] unknown = '0;

  task automatic sample_outputs(input string when);
    for (int i = 0; i < 26; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!unknown[i]) $fdisplay(STDERR, "unknown output bit %0d %s", i, when);
        unknown[i] = 1'b1;
      end
  endtask

  integer count;

  // the asynchronous clears need an edge: high for 1 ps, then low from there on
  initial begin
    #0.001 rst_n = 1'b0;
    #10 sample_outputs("in reset");
    #10 rst_n = 1'b1;
    #10 sample_outputs("after release");
    count = 0;
    for (int i = 0; i < 26; i++) count += unknown[i];
    $display("reset_unknowns = %0d", count);
    $finish(0);
  end

  // first CLK edge after both samples
  initial #50 clk = 1'b1;

endmodule
