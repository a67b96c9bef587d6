// Shared-preamp comparator: clocked latch path for the SAR, continuous-time path for the ramp
`timescale 1ns / 1ps

module thrumel_comparator #(
  parameter integer SEED = 23
) (
  input  real  INP,
  input  real  INN,
  input  logic LATCH_CLK,
  output logic OUTP,
  output logic OUTN,
  output logic VALID,
  output logic CT_OUT
);

  // input-referred offsets and latch noise (V), delays (ns)
  real    offset_latch = 0.0;
  real    offset_ct    = 0.0;
  real    noise_latch  = 0.0;
  real    t_latch      = 0.20;
  real    tau_regen    = 0.03;
  real    v_regen      = 0.01;
  real    t_reset      = 0.10;
  real    t_ct         = 0.60;
  integer seed         = SEED;

  real vd;
  real t_decide;

  // regeneration: a small overdrive takes tau ln(v_regen / |vd|) longer
  function automatic real decision_time(input real v);
    real a;
    a = v < 0.0 ? -v : v;
    if (a < 1.0e-9) a = 1.0e-9;
    return a < v_regen ? t_latch + tau_regen * $ln(v_regen / a) : t_latch;
  endfunction

  initial begin
    OUTP   = 1'b0;
    OUTN   = 1'b0;
    CT_OUT = 1'b0;
  end

  // latch path
  always @(posedge LATCH_CLK) begin
    vd       = INP - INN + offset_latch + noise_latch * $dist_normal(seed, 0, 1000000) * 1.0e-6;
    t_decide = decision_time(vd);
    OUTP <= #(t_decide) vd > 0.0;
    OUTN <= #(t_decide) vd <= 0.0;
  end

  always @(negedge LATCH_CLK) begin
    OUTP <= #(t_reset) 1'b0;
    OUTN <= #(t_reset) 1'b0;
  end

  assign VALID = OUTP | OUTN;

  // continuous-time path: high while INP is below INN, transport delay
  always @(INP or INN or offset_ct)
    CT_OUT <= #(t_ct) INP - INN + offset_ct < 0.0;

endmodule
