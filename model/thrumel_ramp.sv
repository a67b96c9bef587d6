// Ramp generator: pre-step on PRE, P falling and N rising on RUN, slope set by VREF and TRIM
`timescale 1ns / 1ps

module thrumel_ramp (
  input  real        VREF,
  input  logic       PRE,
  input  logic       RUN,
  input  logic [3:0] TRIM,
  output real        RAMPP,
  output real        RAMPN
);

  // bottom-plate levels (V), slope per side at TRIM 8 and VREF 0.765625 (V/ns), trim step,
  // bow (1/V), update step (ns)
  real rest      = 0.50;
  real pre_step  = 20.03e-3;
  real slope     = 3.70e-3;
  real vref_nom  = 0.765625;
  real trim_step = 0.015;
  real bow       = 0.0;
  real tick      = 0.005;

  real t_run;
  real swing;

  function automatic real slope_now();
    return slope * (VREF / vref_nom) * (1.0 + trim_step * ($itor(TRIM) - 8.0));
  endfunction

  task automatic drive();
    RAMPP = rest + (PRE ? pre_step : 0.0) - swing;
    RAMPN = rest - (PRE ? pre_step : 0.0) + swing;
  endtask

  initial begin
    swing = 0.0;
    drive();
  end

  always @(PRE) drive();

  // ramp while RUN, linear in time plus a square-law bow
  always @(posedge RUN) begin
    t_run = $realtime;
    while (RUN) begin
      swing = slope_now() * ($realtime - t_run);
      swing = swing + bow * swing * swing;
      drive();
      #(tick);
    end
    swing = 0.0;
    drive();
  end

endmodule
