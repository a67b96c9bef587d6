// Self-checking testbench of the control logic around the real-number model
`timescale 1ns / 1ps

module thrumel_tb;

  localparam real    LSB     = 1.0 / 512.0;
  localparam real    VCM     = 0.35;
  localparam real    VREF    = 0.25 * 24.5 / 8.0;
  localparam real    PERIOD  = 50.0;
  localparam integer STDERR  = 32'h8000_0002;

  real        vinp = VCM;
  real        vinn = VCM;
  real        vref = VREF;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       test = 1'b0;
  logic [3:0] trim = 4'd8;
  logic [4:0] dout_c, dout_f;
  logic       drdy;

  thrumel_model dut (
    .VINP(vinp), .VINN(vinn), .VREF(vref), .CLK(clk), .RST_N(rst_n), .TEST(test),
    .TRIM(trim), .DOUT_C(dout_c), .DOUT_F(dout_f), .DRDY(drdy)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // checks
  integer failures = 0;
  integer checks   = 0;
  string  group    = "reset";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $fdisplay(STDERR, "FAIL %0t ps [%s] %s", $time, group, what);
    end
  endtask

  // conversion
  real    f0, f1, k;
  integer conversions = 0;
  integer decisions;
  real    t_clk;

  task automatic convert(input real x, output integer c, output integer f);
    vinp = VCM + x * LSB / 2.0;
    vinn = VCM - x * LSB / 2.0;
    @(posedge clk);
    t_clk = $realtime;
    decisions = 0;
    #0.5;
    while (drdy !== 1'b1 && $realtime < t_clk + PERIOD - 0.1) #0.1;
    check(drdy === 1'b1, $sformatf("no DRDY within the period, x %0.2f LSB", x));
    c = dout_c;
    f = dout_f;
    conversions++;
  endtask

  // only the whole part of F0 scales with k, so no two whole fine codes merge; its
  // fraction comes off as a whole number of codes
  function automatic integer corrected(input integer c, input integer f);
    return 16 * c + $rtoi($floor(16.0 * (f - $floor(f0)) / k + 0.5))
                  - $rtoi($floor(16.0 * (f0 - $floor(f0)) / k + 0.5));
  endfunction

  function automatic integer ideal(input real x);
    integer d;
    d = $rtoi($floor(x + 256.0));
    return d < 0 ? 0 : d > 511 ? 511 : d;
  endfunction

  function automatic integer ones(input logic [23:0] taps);
    integer n;
    n = 0;
    for (int i = 0; i < 24; i++) n += taps[i];
    return n;
  endfunction

  task automatic convert_and_check(input real x, input integer tolerance);
    integer c, f, d;
    convert(x, c, f);
    d = corrected(c, f);
    check(d - ideal(x) <= tolerance && ideal(x) - d <= tolerance,
          $sformatf("x %0.2f LSB: C %0d F %0d code %0d, ideal %0d", x, c, f, d, ideal(x)));
    check(f >= 1 && f <= 23, $sformatf("x %0.2f LSB: fine code %0d at a range end", x, f));
  endtask

  // monitors: DRDY and the held results
  always @(posedge dut.valid) decisions++;

  always @(posedge clk) if (rst_n) begin
    #0.5;
    check(drdy === 1'b0, "DRDY still high after the CLK edge");
    check(dut.sample === 1'b0, "SAMPLE still high after the CLK edge");
  end

  real t_edge;
  always @(posedge clk) t_edge = $realtime;

  always @(posedge dut.tdc_clr) if (rst_n)
    check($realtime - t_edge < 2.0, "TDC_CLR later than 2 ns after CLK");

  always @(dout_c or dout_f)
    if (drdy === 1'b1) check(1'b0, "codes moved while DRDY was high");

  always @(posedge drdy) begin
    check(dut.done === 1'b1, "DRDY without DONE");
    check(dut.sample === 1'b1, "DRDY before tracking");
    check($realtime - t_clk < 46.0, $sformatf("conversion took %0.2f ns", $realtime - t_clk));
  end

  // stimulus
  integer c, f, d, fsum;
  real    x, xt;

  initial begin
    void'(dut.load_params("model/thrumel_typical.params"));

    // reset from time 0: an edge is needed for the asynchronous clears
    #0.001 rst_n = 1'b0;
    #20;
    check(drdy === 1'b0, "DRDY high in reset");
    check(dut.sample === 1'b1, "not tracking in reset");
    check(dut.latch_clk === 1'b0 && dut.pre === 1'b0 && dut.run === 1'b0, "ramp or latch active in reset");
    #40 rst_n = 1'b1;

    // TEST: fine stage alone, gain ratio from two levels stepped over one code
    group = "test";
    test = 1'b1;
    fsum = 0;
    for (int j = 0; j < 8; j++) begin
      convert(j / 8.0, c, f);
      fsum += f;
      check(c == 0, $sformatf("TEST coarse code %0d", c));
      check(decisions == 0, $sformatf("%0d decisions in a TEST conversion", decisions));
    end
    f0 = fsum / 8.0;
    fsum = 0;
    for (int j = 0; j < 8; j++) begin
      convert(16.0 + j / 8.0, c, f);
      fsum += f;
      check(c == 0, $sformatf("TEST coarse code %0d", c));
    end
    f1 = fsum / 8.0;
    k = f1 - f0;
    check(f0 >= 3.0 && f0 <= 5.0, $sformatf("F0 %0.3f", f0));
    check(k >= 15.5 && k <= 17.0, $sformatf("k %0.3f", k));
    $fdisplay(STDERR, "calibration: F0 %0.3f, k %0.3f", f0, k);
    test = 1'b0;

    // both 8C down during a TEST conversion, nothing else
    test = 1'b1;
    fork
      convert(0.0, c, f);
      begin
        @(posedge dut.pre);
        check(dut.dp === 4'b1000 && dut.dn === 4'b1000 && dut.flip === 1'b0,
              $sformatf("TEST drives DP %b DN %b FLIP %b", dut.dp, dut.dn, dut.flip));
      end
    join
    test = 1'b0;

    // full scale
    group = "levels";
    for (int j = 0; j < 40; j++) begin
      x = -255.6 + j * 510.9 / 39.0;
      convert_and_check(x, 1);
      check(decisions == 5, $sformatf("%0d decisions", decisions));
    end

    // each coarse threshold, upward then downward
    group = "thresholds";
    for (int m = 1; m < 32; m++) begin
      xt = -256.0 + 16.0 * m;
      convert_and_check(xt - 1.5, 1);
      convert_and_check(xt - 0.1, 1);
      convert_and_check(xt + 0.1, 1);
      convert_and_check(xt + 1.5, 1);
    end
    for (int m = 31; m > 0; m--) begin
      xt = -256.0 + 16.0 * m;
      convert_and_check(xt + 1.5, 1);
      convert_and_check(xt + 0.1, 1);
      convert_and_check(xt - 0.1, 1);
      convert_and_check(xt - 1.5, 1);
    end

    // over-range: a latch offset of 3 LSB either way is absorbed by the fine stage
    group = "overrange";
    for (int s = -1; s <= 1; s += 2) begin
      dut.comparator.offset_latch = s * 3.0 * LSB;
      for (int m = 2; m < 32; m += 6) begin
        xt = -256.0 + 16.0 * m;
        convert_and_check(xt - 0.5, 1);
        convert_and_check(xt + 0.5, 1);
      end
    end

    // underflow: CT_OUT already high at START gives 0, never a folded 24
    group = "underflow";
    dut.comparator.offset_latch = 6.0 * LSB;
    convert(-256.0 + 16.0 * 10 - 5.5, c, f);
    check(f == 0, $sformatf("underflow gave F %0d", f));
    check(dut.q === 24'h0, $sformatf("underflow captured Q %h", dut.q));
    dut.comparator.offset_latch = 0.0;
    force dut.ct_out = 1'b1;
    convert(0.3, c, f);
    check(f == 0, $sformatf("STOP high at START gave F %0d", f));
    release dut.ct_out;

    // overflow: no STOP, DONE captures the full line
    group = "overflow";
    dut.comparator.offset_latch = -6.0 * LSB;
    convert(-256.0 + 16.0 * 20 + 5.5, c, f);
    check(f == 24, $sformatf("overflow gave F %0d", f));
    dut.comparator.offset_latch = 0.0;
    force dut.ct_out = 1'b0;
    convert(0.3, c, f);
    check(f == 24, $sformatf("no STOP gave F %0d", f));
    release dut.ct_out;

    // single bubbles within two stages of the edge, fine codes 5 to 19 from mid-code residues
    group = "bubbles";
    for (int edge_at = 5; edge_at <= 19; edge_at++) begin
      x = -256.0 + 16.0 * 8 + (edge_at + 0.5) * 0.99 - 4.0;
      for (int j = edge_at - 3; j <= edge_at + 2; j++) begin
        dut.tdc.bubble_mask = 24'h1 << j;
        convert(x, c, f);
        check(f - ones(dut.q) <= 1 && ones(dut.q) - f <= 1,
              $sformatf("taps %b gave F %0d", dut.q, f));
      end
    end
    dut.tdc.bubble_mask = '0;

    // DRDY ends at the next CLK edge
    group = "drdy";
    convert(10.0, c, f);
    check(drdy === 1'b1, "DRDY low before the next CLK");
    @(posedge clk);
    #0.2;
    check(drdy === 1'b0, "DRDY still high 0.2 ns after CLK");
    #2.0;

    $fdisplay(STDERR, "%0d conversions, %0d checks", conversions, checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
