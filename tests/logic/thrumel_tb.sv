// Self-checking testbench of the control logic around the real-number model
`timescale 1ns / 1ps

module thrumel_tb;

  import thrumel_codes::*;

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

  // CLK_RUN low holds CLK low, for a period with no rising edge
  logic clk_run = 1'b1;
  always #(PERIOD / 2.0) clk = clk_run ? ~clk : 1'b0;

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
  integer drdy_rises  = 0;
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

  // the datasheet's correction (model/thrumel_codes.sv) with this bench's F0 and k
  function automatic integer corrected(input integer c, input integer f);
    return thrumel_codes::corrected(c, f, f0, k);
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

  // A conversion that RST_N ends early: RST_N falls 3 ns after CLK (SAR) or 2 ns
  // after START (TDC running) and stays low for WIDTH. The converter must track at
  // once with the C-DAC, latch and ramp at rest, and raise no DRDY before the next CLK.
  task automatic convert_reset(input real x, input bit in_fine, input real width);
    integer rises;
    vinp = VCM + x * LSB / 2.0;
    vinn = VCM - x * LSB / 2.0;
    @(posedge clk);
    t_clk = $realtime;
    decisions = 0;
    if (in_fine) begin
      @(posedge dut.start);
      #2.0;
    end else #3.0;
    rst_n = 1'b0;
    #0.5;
    check(dut.sample === 1'b1, "not tracking 0.5 ns after RST_N fell");
    check(dut.latch_clk === 1'b0 && dut.pre === 1'b0 && dut.tdc_clr === 1'b0,
          $sformatf("LATCH_CLK %b PRE %b TDC_CLR %b 0.5 ns after RST_N fell",
                    dut.latch_clk, dut.pre, dut.tdc_clr));
    check(dut.dp === 4'b0 && dut.dn === 4'b0 && dut.flip === 1'b0,
          $sformatf("DP %b DN %b FLIP %b 0.5 ns after RST_N fell", dut.dp, dut.dn, dut.flip));
    check(drdy === 1'b0, "DRDY high 0.5 ns after RST_N fell");
    #(width - 0.5);
    rst_n = 1'b1;
    rises = drdy_rises;
    while ($realtime < t_clk + PERIOD - 0.1) #0.1;
    check(drdy_rises == rises && drdy === 1'b0,
          $sformatf("DRDY rose after RST_N (%0.1f ns) ended the conversion", width));
    check(dut.run === 1'b0 && dut.start === 1'b0, "ramp or TDC running at the next CLK");
  endtask

  // monitors: DRDY and the held results
  always @(posedge dut.valid) decisions++;

  always @(posedge drdy) drdy_rises++;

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
    check($realtime - t_edge < 46.0, $sformatf("conversion took %0.2f ns", $realtime - t_edge));
  end

  // stimulus
  integer c, f, d, fsum, rises, c_held, f_held;
  real    x, xt, t_gap;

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

    // beyond full scale (+-0.6 V): the ends of the code, never a folded code, and the
    // next conversion in range is right
    group = "beyond";
    convert(0.6 / LSB, c, f);
    d = corrected(c, f);
    check(c == 31, $sformatf("+0.6 V: coarse code %0d", c));
    check(f == 24, $sformatf("+0.6 V: fine code %0d", f));
    check(d == 511, $sformatf("+0.6 V: corrected code %0d", d));
    check(decisions == 5, $sformatf("+0.6 V: %0d decisions", decisions));
    convert_and_check(-100.3, 1);
    convert(-0.6 / LSB, c, f);
    d = corrected(c, f);
    check(c == 0, $sformatf("-0.6 V: coarse code %0d", c));
    check(f == 0, $sformatf("-0.6 V: fine code %0d", f));
    check(d == 0, $sformatf("-0.6 V: corrected code %0d", d));
    check(decisions == 5, $sformatf("-0.6 V: %0d decisions", decisions));
    convert_and_check(100.3, 1);

    // RST_N low in the middle of a conversion ends it; the first conversion after the
    // release is right
    group = "reset_sar";
    convert_reset(60.2, 1'b0, 5.0);
    convert_and_check(-70.3, 1);
    check(decisions == 5, $sformatf("after reset: %0d decisions", decisions));
    group = "reset_fine";
    convert_reset(60.2, 1'b1, 5.0);
    convert_and_check(-70.3, 1);
    check(decisions == 5, $sformatf("after reset: %0d decisions", decisions));
    group = "reset_short";
    convert_reset(60.2, 1'b1, 1.0);
    convert_and_check(-70.3, 1);
    check(decisions == 5, $sformatf("after reset: %0d decisions", decisions));

    // TEST changed in the middle of a conversion takes effect at the next one
    group = "test_raised_sar";
    fork
      convert_and_check(-123.4, 1);
      begin @(posedge clk); #3.0; test = 1'b1; end
    join
    check(decisions == 5, $sformatf("TEST raised in the SAR: %0d decisions", decisions));
    convert(0.0, c, f);
    check(c == 0 && decisions == 0 && f - f0 < 1.5 && f0 - f < 1.5,
          $sformatf("next conversion: C %0d F %0d, %0d decisions, not a TEST one", c, f, decisions));
    group = "test_lowered_sar";
    fork
      convert(0.0, c, f);
      begin @(posedge clk); #3.0; test = 1'b0; end
    join
    check(c == 0 && decisions == 0 && f - f0 < 1.5 && f0 - f < 1.5,
          $sformatf("TEST lowered in the SAR: C %0d F %0d, %0d decisions", c, f, decisions));
    convert_and_check(87.6, 1);
    check(decisions == 5, $sformatf("next conversion: %0d decisions", decisions));
    group = "test_raised_fine";
    fork
      convert_and_check(-123.4, 1);
      begin @(posedge clk); @(posedge dut.start); #2.0; test = 1'b1; end
    join
    check(decisions == 5, $sformatf("TEST raised in the fine phase: %0d decisions", decisions));
    convert(0.0, c, f);
    check(c == 0 && decisions == 0 && f - f0 < 1.5 && f0 - f < 1.5,
          $sformatf("next conversion: C %0d F %0d, %0d decisions, not a TEST one", c, f, decisions));
    group = "test_lowered_fine";
    fork
      convert(0.0, c, f);
      begin @(posedge clk); @(posedge dut.start); #2.0; test = 1'b0; end
    join
    check(c == 0 && decisions == 0 && f - f0 < 1.5 && f0 - f < 1.5,
          $sformatf("TEST lowered in the fine phase: C %0d F %0d, %0d decisions", c, f, decisions));
    convert_and_check(87.6, 1);
    check(decisions == 5, $sformatf("next conversion: %0d decisions", decisions));

    // a period with no CLK rising edge loses that conversion and no more: the last
    // result is held with DRDY, and the conversions after the gap are right
    group = "missing_clk";
    convert_and_check(37.3, 1);
    c_held = dout_c;
    f_held = dout_f;
    rises = drdy_rises;
    t_gap = t_clk;
    clk_run = 1'b0;
    #(t_gap + 1.6 * PERIOD - $realtime);
    clk_run = 1'b1;
    #(t_gap + 2.0 * PERIOD - 0.2 - $realtime);
    check(clk === 1'b0, "CLK rose in the gap");
    check(dut.sample === 1'b1 && dut.latch_clk === 1'b0 && dut.pre === 1'b0,
          "not tracking in the period with no CLK edge");
    check(drdy === 1'b1 && drdy_rises == rises && dout_c == c_held && dout_f == f_held,
          $sformatf("result not held through the gap: DRDY %b C %0d F %0d", drdy, dout_c, dout_f));
    convert_and_check(-45.8, 1);
    check(decisions == 5, $sformatf("after the gap: %0d decisions", decisions));
    check(t_clk - t_gap > 1.9 * PERIOD && t_clk - t_gap < 2.1 * PERIOD,
          $sformatf("first edge after the gap %0.1f ns after the last", t_clk - t_gap));
    convert_and_check(140.1, 1);
    check(decisions == 5, $sformatf("second after the gap: %0d decisions", decisions));

    $fdisplay(STDERR, "%0d conversions, %0d checks", conversions, checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
