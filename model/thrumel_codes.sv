// Output code of the converter: the one-point correction of the coarse and fine codes
// with F0 and k from the TEST conversions, as the datasheet gives it and as
// scripts/codes.tcl computes it (codes::corrected)
`timescale 1ns / 1ps

package thrumel_codes;

  // nearest integer, halves away from zero (Tcl's round())
  function automatic integer round_half_away(input real x);
    return x < 0.0 ? -$rtoi($floor(-x + 0.5)) : $rtoi($floor(x + 0.5));
  endfunction

  // D = 16 C + round(16 (F - floor(F0)) / k) - round(16 (F0 - floor(F0)) / k), clamped to
  // 0..511. Only the whole part of F0 scales with F, so no two whole fine codes merge;
  // its fraction comes off as a whole number of codes. Beyond full scale the sum runs
  // past 0 or 511 and is held there, never folded.
  function automatic integer corrected(input integer c, input integer f, input real f0,
                                       input real k);
    real    whole;
    integer d;
    if (k <= 0.0) $fatal(1, "corrected: fine codes per coarse step must be positive, not %f", k);
    whole = $floor(f0);
    d = 16 * c + round_half_away(16.0 * (f - whole) / k) - round_half_away(16.0 * (f0 - whole) / k);
    return d < 0 ? 0 : d > 511 ? 511 : d;
  endfunction

endpackage
