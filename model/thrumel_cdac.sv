// Monotonic C-DAC, one side: top plate by charge sharing over 24.5 units
`timescale 1ns / 1ps

module thrumel_cdac (
  input  real        VHOLD,
  input  logic       SAMPLE,
  input  logic [3:0] D,
  input  logic       FLIP,
  input  real        RAMP,
  input  real        VREF,
  output real        TOP
);

  // capacitors in units of C: switched 8C 4C 2C 1C, flip 1C, ramp injection 8C, parasitic
  real c8 = 8.0;
  real c4 = 4.0;
  real c2 = 2.0;
  real c1 = 1.0;
  real cf = 1.0;
  real cr = 8.0;
  real cp = 0.5;

  real ramp_hold;

  function automatic real c_total();
    return c8 + c4 + c2 + c1 + cf + cr + cp;
  endfunction

  // bottom plates that left VREF for VSSA
  function automatic real c_down();
    return (D[3] ? c8 : 0.0) + (D[2] ? c4 : 0.0) + (D[1] ? c2 : 0.0) + (D[0] ? c1 : 0.0)
         + (FLIP ? cf : 0.0);
  endfunction

  // injection level at the hold
  always @(negedge SAMPLE) ramp_hold = RAMP;
  always @(RAMP or SAMPLE)
    if (SAMPLE) ramp_hold = RAMP;

  // dQ = 0 on the floating top plate
  always @(VHOLD or D or FLIP or RAMP or VREF or SAMPLE)
    if (SAMPLE) TOP = VHOLD;
    else        TOP = VHOLD + (cr * (RAMP - ramp_hold) - VREF * c_down()) / c_total();

endmodule
