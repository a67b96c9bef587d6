// Bootstrapped top-plate sampler, one side
`timescale 1ns / 1ps

module thrumel_sampler #(
  parameter real    VCM      = 0.35,
  parameter real    GAIN     = 1.0,
  parameter real    A2       = 0.0,
  parameter real    A3       = 0.0,
  parameter real    KTC_RMS  = 0.0,
  parameter real    APERTURE = 0.0,
  parameter integer SEED     = 11
) (
  input  real  VIN,
  input  logic SAMPLE,
  output real  VHOLD
);

  // transfer curve about the common mode (V, 1/V, 1/V^2), held noise (V rms), delay (ns)
  real    vcm      = VCM;
  real    gain     = GAIN;
  real    a2       = A2;
  real    a3       = A3;
  real    ktc_rms  = KTC_RMS;
  real    aperture = APERTURE;
  integer seed     = SEED;

  function automatic real transfer(input real v);
    real u;
    u = v - vcm;
    return vcm + gain * u + a2 * u * u + a3 * u * u * u;
  endfunction

  function automatic real normal();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // track
  always @(VIN or SAMPLE)
    if (SAMPLE) VHOLD = transfer(VIN);

  // hold: the input at the falling edge, plus kT/C
  always @(negedge SAMPLE) begin
    if (aperture > 0.0) #(aperture);
    VHOLD = transfer(VIN) + ktc_rms * normal();
  end

endmodule
