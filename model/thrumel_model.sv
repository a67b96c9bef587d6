// Thrumel real-number model: the analog blocks around the control logic's RTL
`timescale 1ns / 1ps

module thrumel_model (
  input  real        VINP,
  input  real        VINN,
  input  real        VREF,
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       TEST,
  input  logic [3:0] TRIM,
  output logic [4:0] DOUT_C,
  output logic [4:0] DOUT_F,
  output logic       DRDY
);

  real hold_p, hold_n;
  real top_p, top_n;
  real ramp_p, ramp_n;

  logic        sample;
  logic        latch_clk;
  logic [3:0]  dp, dn;
  logic        flip;
  logic        pre, run, start;
  logic        tdc_clr;
  logic        cmp, cmp_n, valid, ct_out;
  logic [23:0] q;
  logic        done;

  thrumel_sampler #(.SEED(11)) sampler_p (.VIN(VINP), .SAMPLE(sample), .VHOLD(hold_p));
  thrumel_sampler #(.SEED(13)) sampler_n (.VIN(VINN), .SAMPLE(sample), .VHOLD(hold_n));

  // the flip cap acts on the N side only
  thrumel_cdac cdac_p (.VHOLD(hold_p), .SAMPLE(sample), .D(dp), .FLIP(1'b0), .RAMP(ramp_p),
                       .VREF(VREF), .TOP(top_p));
  thrumel_cdac cdac_n (.VHOLD(hold_n), .SAMPLE(sample), .D(dn), .FLIP(flip), .RAMP(ramp_n),
                       .VREF(VREF), .TOP(top_n));

  thrumel_comparator comparator (.INP(top_p), .INN(top_n), .LATCH_CLK(latch_clk), .OUTP(cmp),
                                 .OUTN(cmp_n), .VALID(valid), .CT_OUT(ct_out));

  thrumel_ramp ramp (.VREF(VREF), .PRE(pre), .RUN(run), .TRIM(TRIM), .RAMPP(ramp_p),
                     .RAMPN(ramp_n));

  thrumel_tdc tdc (.START(start), .STOP(ct_out), .CLR(tdc_clr), .Q(q), .DONE(done));

  thrumel_ctrl ctrl (
    .CLK(CLK), .RST_N(RST_N), .TEST(TEST), .VALID(valid), .CMP(cmp), .DONE(done), .Q(q),
    .SAMPLE(sample), .LATCH_CLK(latch_clk), .DP(dp), .DN(dn), .FLIP(flip), .PRE(pre),
    .RUN(run), .START(start), .TDC_CLR(tdc_clr), .DOUT_C(DOUT_C), .DOUT_F(DOUT_F), .DRDY(DRDY)
  );

  // Block figures from a plain file of 'name value' lines ('#' starts a comment),
  // in V, ns and units of C. Returns the number of values set; an unknown name stops.
  function automatic int load_params(input string path);
    int    fd, count, index;
    string line, name;
    real   value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open %s", path);
    count = 0;
    while ($fgets(line, fd)) begin
      if ($sscanf(line, "%s %f", name, value) != 2 || name.substr(0, 0) == "#") continue;
      if ($sscanf(name, "tdc.td%d", index) == 1 && index >= 0 && index < 24) tdc.td[index] = value;
      else if (name == "sampler.gain") begin sampler_p.gain = value; sampler_n.gain = value; end
      else if (name == "sampler.a2") begin sampler_p.a2 = value; sampler_n.a2 = value; end
      else if (name == "sampler.a3") begin sampler_p.a3 = value; sampler_n.a3 = value; end
      else if (name == "sampler.ktc_rms") begin sampler_p.ktc_rms = value; sampler_n.ktc_rms = value; end
      else if (name == "cdac_p.c8") cdac_p.c8 = value;
      else if (name == "cdac_p.c4") cdac_p.c4 = value;
      else if (name == "cdac_p.c2") cdac_p.c2 = value;
      else if (name == "cdac_p.c1") cdac_p.c1 = value;
      else if (name == "cdac_p.cf") cdac_p.cf = value;
      else if (name == "cdac_p.cr") cdac_p.cr = value;
      else if (name == "cdac_p.cp") cdac_p.cp = value;
      else if (name == "cdac_n.c8") cdac_n.c8 = value;
      else if (name == "cdac_n.c4") cdac_n.c4 = value;
      else if (name == "cdac_n.c2") cdac_n.c2 = value;
      else if (name == "cdac_n.c1") cdac_n.c1 = value;
      else if (name == "cdac_n.cf") cdac_n.cf = value;
      else if (name == "cdac_n.cr") cdac_n.cr = value;
      else if (name == "cdac_n.cp") cdac_n.cp = value;
      else if (name == "comparator.offset_latch") comparator.offset_latch = value;
      else if (name == "comparator.offset_ct") comparator.offset_ct = value;
      else if (name == "comparator.noise_latch") comparator.noise_latch = value;
      else if (name == "comparator.t_latch") comparator.t_latch = value;
      else if (name == "comparator.t_ct") comparator.t_ct = value;
      else if (name == "ramp.pre_step") ramp.pre_step = value;
      else if (name == "ramp.slope") ramp.slope = value;
      else if (name == "ramp.trim_step") ramp.trim_step = value;
      else if (name == "ramp.bow") ramp.bow = value;
      else if (name == "tdc.t_start") tdc.t_start = value;
      else if (name == "tdc.aperture") tdc.aperture = value;
      else $fatal(1, "%s: unknown parameter %s", path, name);
      count++;
    end
    $fclose(fd);
    return count;
  endfunction

  initial begin
    string path;
    if ($value$plusargs("params=%s", path))
      $fdisplay(32'h8000_0002, "model: %0d block figures from %s", load_params(path), path);
  end

endmodule
