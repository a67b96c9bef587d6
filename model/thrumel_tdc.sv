// Delay-line TDC: 24 stages of Td behind a start delay, capture at the delayed START & (STOP | DONE), parallel clear
`timescale 1ns / 1ps

module thrumel_tdc #(
  parameter integer STAGES = 24
) (
  input  logic              START,
  input  logic              STOP,
  input  logic              CLR,
  output logic [STAGES-1:0] Q,
  output logic              DONE
);

  // stage delays, unset ones nominal, and the start delay of five stages ahead of the
  // line (ns); aperture of the capture latches
  real    td_nom   = 0.80;
  real    td [STAGES];
  real    t_start  = 4.00;
  real    aperture = 0.0;
  integer seed     = 37;

  // planted capture errors, for the encoder's checks
  logic [STAGES-1:0] bubble_mask = '0;

  real               t_tap [STAGES];
  logic [STAGES-1:0] taps;
  logic              armed;
  logic              captured;
  real               t_edge;

  initial begin
    taps     = '0;
    armed    = 1'b0;
    captured = 1'b0;
    Q        = '0;
  end

  // line: stage i passes the sum of the first i+1 delays after the start delay
  always @(posedge START) begin
    t_edge = $realtime + t_start;
    for (int i = 0; i < STAGES; i++) begin
      t_edge   = t_edge + (td[i] > 0.0 ? td[i] : td_nom);
      t_tap[i] = t_edge;
      taps[i] <= #(t_edge - $realtime) 1'b1;
    end
  end

  // the strobe arms at the end of the start delay, and only if START is still high:
  // a START cut short never reaches the end of the delay stages
  always @(posedge START) begin
    #(t_start);
    if (START) armed = 1'b1;
  end

  always @(negedge START) armed = 1'b0;

  assign DONE = taps[STAGES-1];

  // STOP is a level: already high when the strobe arms, it captures at once
  wire fire = armed & (STOP | DONE) & ~captured;

  always @(posedge fire) begin
    for (int i = 0; i < STAGES; i++)
      if (aperture > 0.0 && t_tap[i] > $realtime - aperture && t_tap[i] < $realtime + aperture)
        Q[i] = $dist_uniform(seed, 0, 1);
      else
        Q[i] = taps[i];
    Q        = Q ^ bubble_mask;
    captured = 1'b1;
  end

  // clear every stage at once
  always @(posedge CLR) begin
    taps     = '0;
    Q        = '0;
    captured = 1'b0;
  end

endmodule
