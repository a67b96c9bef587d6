# Design failures

Each failure met while designing, with its cause and fix. Runs are at tt on the schematic unless
a corner is named.

## Control logic

- **SAR step too slow.** With every self-timed delay made of `sg13g2_dlygate4sd3_1` (0.36 ns each at
  tt), a decision took about 3 ns and five of them 15 ns, against the 9 ns budget. Fix: the VALID
  delay uses the shorter cells and the settling delay one long and one middle cell, for about
  1.8 ns a step.
- **Output registers over the device budget.** A first synthesis with registered outputs and a
  majority-smoothed encoder came to 1,696 MOS against the logic's 1,000. Fix: the SAR registers hold
  the coarse code through tracking and the TDC is cleared at the start of a conversion, not during
  tracking, so the result needs no registers.
- **Encoder ORed two edges.** A stray 1 two stages past the edge made a second edge, and the OR of
  both codes read 7 where 4 or 5 was right (15 failures in the logic bench's bubble group). Fix: the
  lowest qualifying edge sets the code.
- **CMP setup at the slow corner.** The flow's slow corner left CMP -0.09 ns of setup against the
  VALID clock delayed by one short cell. Fix: the VALID delay uses the middle delay cell.
- **Flow stopped at clock-tree synthesis (ODB-0370)** on a dont_touch delay cell on the VALID
  clock's net. Fix: the cells are released before clock-tree synthesis and kept again after it.
- **Port buffers on CMP** took 0.09 ns of setup margin. Fix: the flow buffers outputs only.
- **Slack lost with the longer settling chains.** With two more delay cells and a select for
  the settling before decisions 2 and 3, the stock flow left -0.02 ns (hold of CMP into the flip
  register and setup of DP[3], both behind a three-level tree on the VALID clock). Larger repair
  margins (0.1 ns) and a clock-tree cluster size of 12 changed nothing; starting the settling
  chains at VALID through their own cells made it -0.117 ns. Fix: placement density 0.65 in place
  of 0.60 (+0.030 ns); 0.55 gave -0.018 ns.
- **Conversion longer than its period at slow_cold, the SAR's share.** A deck of normal
  conversions on the schematic and the synthesised logic (`scripts/deck_timing.tcl`,
  build/sim/timing_base_slow_cold) took 52.1 ns at slow_cold: 29.3 ns from SAMPLE's fall to PRE
  (1.7 ns to the first latch; decisions 1 and 2 6.7 to 7.3 ns, 3 and 4 4.7 ns, each with 0.8 to
  1.4 ns of latching and 0.4 ns of reset; 3.3 ns from the last VALID to PRE), PRE to RUN 2.0, RUN
  to START 2.5, START to DONE 17.0, DONE to the end 1.4. Causes: the settling chain was
  symmetric, so the recovery after VALID fell waited as long as the C-DAC's settling (2.0 and
  3.0 ns); LATCH_CLK came out of a nor4_1, whose four series PMOS took about 0.9 ns to raise the
  comparator's clock inverter; PRE waited four cells. Fix: the settling chain rises behind the
  decision's clock and falls with it, so after VALID falls the preamp recovers for one long cell
  and the gates (0.82 to 0.86 ns at tt, more than the 1.8 ns latch clock of the comparator bench
  leaves it); one extra cell, not two, after the MSB and 4C steps (C-DAC move to the next latch
  1.85 to 1.90 ns at tt, 2.70 ns at slow_cold, against V1's 1.3 ns); LATCH_CLK through a kept
  sg13g2_buf_2, as the comparator bench drives it; PRE two cells after the last decision. The
  same deck then took 45.0 ns at slow_cold (SAR 22.2 ns), 35.95 ns at tt and 31.9 ns at
  fast_hot (build/sim/timing_a_*), so no conversion is lost, with 1,268 MOS in place of 1,278.
  Open: the plan's 41 ns at slow_cold. What is left there: five latchings of 0.64 to 1.1 ns,
  1.2 ns from VALID to the C-DAC's move (the delay cell that clocks twelve registers in the
  unbuffered netlist, then the flop and its gate), 1.24 ns of recovery, the ramp's pre-step
  (tau about 0.55 ns, 7.2 of about 7.4 mV after four cells), RUN to START and the locked line.
- **Sampled input moved by the conversion before it.** In the first 45 ns deck at slow_cold the
  -0.13 V conversion, which tracked 5.4 ns after a full conversion, saw -105.2 mV on the top
  plates at its first latch where the same input after 48 ns of tracking saw -122.1 mV, and read
  C = 12 for 11 (build/sim/timing_a_slow_cold against timing_base_slow_cold). Cause: the
  sampler's memory of the previous conversion; the longer conversion had hidden it, since every
  other conversion was lost. Open (sampler).
- **TEST conversion's F with PRE two cells after the 8C step.** With PRE two cells after the
  start in TEST (four before), the range bench's +21 LSB TEST conversion at slow_cold read F = 22
  where it read 23 (build/sim/range_sc_after against range_sc_before, TRIM 48 both). Cause: in
  TEST both 8C step down as the conversion starts, a common-mode step that a normal conversion
  makes some 15 ns before PRE, and its settling reached the fine conversion. Fix: a TEST
  conversion starts its ramp after the TDC's clear, six cells after the start. With it the range
  bench reads f_under 0 and f_over 24 at tt and fast_hot (build/sim/range_tt_after,
  range_fh_after, schematic); slow_cold is not rerun with it yet (open).
- **Flow slack with the asymmetric settling.** The stock flow left -0.017 ns (setup of CMP into
  cap_p[2] through a nor2b and an a21o, behind the valid clock's three-buffer tree) at placement
  density 0.65; 0.70 gave -0.040 ns and a clock-tree cluster size of 4 -0.017 ns; with the TEST
  ramp start after the clear, -0.022 ns. Capture written as Q | step & CMP, so that CMP would pass
  one gate, gave -0.005 ns of setup and -0.018 ns of hold on cap_n[3] and was not kept. Cause:
  synthesis folded each capture into a two-level mux (nor2b, a21o) behind a buffer on CMP,
  which fanned out to nine gates, one over the kit's fan-out limit of eight, so the flow's
  repair put a buf_8 on it (0.137 ns at the slow corner). Fix: each decision register's input
  is one kept a21o, Q | step & CMP (set once a conversion, cleared at its start), and the N
  side's captures and the flip take CMP through one kept inverter, so CMP drives five gates and
  no buffer. The flow then reads 0.041 ns (hold of TEST into DN[3] at the fast corner; the
  slow corner's worst setup 0.064 ns, cap_p[3] into DP[3]), build/flow of `signoff sim
  signoff/thrumel.toml flow --out build/sim/flow`; 1,262 MOS.
- **Bad inputs in the logic bench.** Cases added around the model: +-0.6 V (C = 31 with F = 24,
  C = 0 with F = 0, corrected 511 and 0, the next conversion right), RST_N low for 5 ns in the
  SAR, for 5 ns and for 1 ns while the TDC runs, TEST raised and lowered in the SAR and in the
  fine phase, and a period with no CLK edge. On the logic as it was they gave 8 failures. TEST
  acted at once: raised in the SAR it stopped the decisions after two and forced both 8C down
  (C 0 F 0 for -123.4 LSB), lowered in a TEST conversion it started five decisions; raised
  while the TDC ran it moved both 8C under the ramp (C 8, code 128 for 132). Fix: TEST is read
  into a register at the CLK edge that starts a conversion (held while one runs), which
  drives the SAR enable, the 8C switching and the ramp start. A conversion ended by RST_N
  while the TDC ran raised DRDY when the line's edge reached DONE after the release (C = 0
  from the cleared registers). Fix: DONE counts only with START and PRE, and PRE falls with
  the conversion flag. Beyond full scale the codes were right; the correction now clamps to
  0..511 in model/thrumel_codes.sv (used by the bench) and in codes::corrected alike. The
  logic bench then reads failures = 0 (438 conversions). A ninth failure, "conversion took
  81.73 ns", was the bench's: its DRDY monitor timed from the CLK edge of the last conversion
  it had waited on, not the last CLK edge. With the new register and gate, CMP's and conv's
  fan-out (nine loads on conv stopped the flow at global placement, RSZ-3006, where one load
  is a kept delay cell), the logic is 1,326 MOS and the flow reads 0.035 ns (setup of
  cap_n[3] into DN[3], slow corner).
- **Conversion 3.5 ns over its 40.5 ns at slow_cold, the logic's part.** Decks of
  `scripts/deck_timing.tcl` (inputs +0.2, -0.13, +0.39, -0.39 V and a TEST conversion at 0;
  environment, TRIM 49 and lock point 0.6994 V from build/sim/range_sc, TRIM 26 and 0.5758 V at
  tt from build/sim/range_tt; run folders build/timing/NAME) read 43.88 to 44.05 ns at
  slow_cold and 35.32 to 35.35 ns at tt on the logic with the capture and bad-input fixes
  (before_sc, before_tt). Per step at slow_cold / tt (ns):

  | step | before | final |
  |---|---|---|
  | SAMPLE fall to the first LATCH_CLK | 1.43-1.44 / 1.01 | 1.01-1.11 / 0.70-0.72 |
  | latch to VALID | 0.62-0.84 / 0.38-0.49 | 0.65-0.92 / 0.41-0.51 |
  | VALID rise to the C-DAC's move | 1.18-1.25 / 0.79-0.84 | 1.19-1.28 / 0.80-0.87 |
  | VALID rise to LATCH_CLK fall, decisions 1-2 / 3-4 / 5 | 2.25 / 1.63 / 1.42; 1.59 / 1.15 / 0.95 | 2.01 / 1.64 / 1.36; 1.39 / 1.15 / 0.91 |
  | LATCH_CLK fall to VALID fall | 0.38-0.40 / 0.22-0.27 | 0.39-0.44 / 0.22-0.27 |
  | VALID fall to the next LATCH_CLK (the preamp's recovery) | 1.09-1.13 / 0.73-0.78 | 0.91-0.93 / 0.62-0.65 |
  | C-DAC move to the next latch, decisions 2-3 (V1: 1.3) | 2.52-2.59 / 1.74-1.79 | 2.10-2.17 / 1.43-1.49 |
  | C-DAC move to the next latch, decisions 4-5 | 1.89-1.98 / 1.31-1.36 | 1.71-1.76 / 1.18-1.22 |
  | SAR, SAMPLE fall to PRE | 20.89-21.02 / 14.14-14.16 | 19.16-19.38 / 12.84-12.86 |
  | last VALID rise to PRE | 2.37-2.39 / 1.64-1.66 | 1.91-1.93 / 1.30-1.31 |
  | PRE to RUN, RUN to START, START to DONE | 1.95, 2.54, 16.95 / 1.45, 1.86, 16.85 | the same |
  | DONE to SAMPLE rise | 1.55-1.57 / 1.02-1.03 | 0.96-1.00 / 0.60-0.62 |
  | longest conversion | 44.05 / 35.35 | 41.84 / 33.65 |

  Codes (C, F) before / final: at tt 22 11, 11 17, 28 11, 3 12, TEST 4 both; at slow_cold
  22 10, 12 8, 28 7, 4 17, TEST 9 before and 22 10, 11 18, 28 11, 3 17, TEST 5 after, where
  the conversions after short tracking (X1, X2) move toward their ideal codes (189.4 and
  455.7 for -0.13 and +0.39 V) with 2.2 ns more of it. Attempts: (1) LATCH_CLK from one kept
  a21oi_2 (Y = ~(valid clock & settled | ~enable), so VALID's delayed fall starts the next
  latch through one gate, where an and2, an a21oi and a buf_2 were), PRE one cell after the
  last decision (a TEST conversion keeps its PRE eight cells after the start), the end on DONE itself
  (the TDC's stop latch holds its capture whatever START does, and START stays up the RUN
  chain's four cells after the conversion flag falls): 42.70 / 34.30 ns (after1_sc,
  after1_tt); (2) the MSB and 4C steps' extra settling on a middle cell: 42.44 / 33.96 ns
  (after2_*); (3) the first decision one long cell after the start, SAMPLE from a kept inv_2
  as the sampler bench drives it (inv_1 before): 41.87 ns at slow_cold (after3_sc); with the
  MSB registers on kept dfrbpq_2 (flow slack) 41.84 / 33.65 ns (final_sc, final_tt). The
  a21oi_2 raises the comparator's clock with half the buf_2's pull-up: the latch takes 0.03
  ns longer. The cdac bench on attempt 3's netlist reads coarse_step_error 0.624 mV at
  slow_cold (build/sim/cdac_sc; 0 in the last CI run), from the -32.25 mV conversion's
  residue of 16.32 LSB when PRE rises, which now comes a long cell earlier; at tt, on the
  final netlist, 0.019 mV (build/sim/cdac_tt; the -32.25 mV conversion at 16.01 LSB). The
  range bench at slow_cold on the final logic reads f_under 0 and f_over 24 (TRIM 49,
  build/sim/range_sc_final), as before (build/sim/range_sc). Not met: 1.3 ns
  over at slow_cold. What is left is the cells' corner: a long cell takes 0.62 ns at
  slow_cold against 0.36 at tt, so the settling before decisions 2 and 3 is 2.1 ns there
  against the 1.3 ns asked, and the recovery 0.92 ns against 0.6; the SAR's delay cells
  and gates make 19.2 ns at slow_cold against 12.9 at tt. RUN to START (five cells,
  matched to the CT delay) and PRE to RUN (the ramp's pre-step) were not cut. Open: delays
  that keep their tt value at every corner (cells starved from the TDC's locked bias, or
  taps of a locked line), or a shorter START chain with the CT delay.
- **DP[3]'s margin to the valid clock lost to a placement buffer.** With the first decision
  one cell after the start and SAMPLE's inv_2, the flow read -0.036 ns (setup of cap_p[3]
  into DP[3] at the slow corner, through a buf_2 that placement put on the register's
  output); a clock-tree cluster size of 16 gave the same -0.036 ns. Fix: cap_p[3] and
  cap_n[3] on kept dfrbpq_2, which drive their gates, the step select and DOUT_C without it:
  0.055 ns (setup of cap_n[3] into DN[3]); with the TEST conversion's PRE back at eight
  cells from the start, 0.086 ns (build/flow, `signoff sim signoff/thrumel.toml flow`). Earlier the same change of netlist, nine loads on
  the conversion flag, had stopped the flow at global placement (RSZ-3006, a kept delay cell
  among the loads); TEST and the RST_N flag are read while tracking from the flag's delayed
  copy, so the flag drives eight.

## Ramp

- **Ramp-start lag.** The follower's time constant into the C-DAC load bent the start of the ramp
  (INL 0.86 mV). Fix: during RUN a half-size copy of the ramp current feeds each follower output, so
  the follower current stays constant (INL 0.18 mV).
- **Follower gate capacitance on the ramp cap.** An 80/0.5 um PMOS follower's Cgs was about half the
  ramp cap, and the N output settled with a 1.6 ns time constant. Fix: the same W/L at L = 0.25 um
  (INL 0.07 mV).
- **Ramp sink headroom** was 67 mV at tt with the NMOS cascode bias too low. Fix: cascode-bias diode
  width from 0.5 to 0.3 um (148 mV).
- **Kicks at rest.** Wired to the real C-DACs, the MSB step pulled RAMPN down by 275 mV, and it was
  still 44 mV low 1.9 ns later because the PMOS follower cannot pull up; RAMPP was 10 mV low. An NMOS
  clamp from a replica follower and, later, rest-only follower copies were too weak or moved the rest
  level. Fix: both outputs are NMOS followers at 40 uA, which answer a downward kick with a large
  pull-up current; the N ramp cap is reset to an internal level VRN and charged upward. RAMPN is
  back within 1 to 2 mV 1.2 ns after the MSB kick. RAMPP still shows 5 to 7 mV, because the
  bench's VREF is itself pulled down by the C-DAC and the P cap is reset to VREF (open).
- **Bias second state.** With extra devices on PG and NB, the operating point landed with the
  master fully on (PG at 0.18 V, 1.4 mA), because the V-to-I opamp's tail mirrored from NB follows
  PG. Fix: the tail's gate is on VREF.
- **VRN loop at 39 degrees** with a 150 fF cap. Fix: about 1.2 pF on VRN (49 to 73 degrees).
- **Ramp slope 8% low** after the wider followers loaded the ramp caps. Fix: trim base device from
  9.05 to 9.9 um.
- **N cascode out of saturation.** The shared cascode bias left 0.25 V on the wide source device.
  Fix: narrower cascode devices and a lower VRN; at slow_cold the cascode still leaves saturation
  30 ns into the ramp, past the 23 ns window (closed by the 6-bit trim revision below).
- **Trim units off the master over process.** A first 6-bit trim built the whole ramp reference
  from 0.3/6.44 um units (78 for the base, 63 for the steps). Their narrow width moved the current
  per code by -11% (ss) and +17% (ff) against the 20/2 um master, so at fast_hot the trim search
  ran out of low codes (g 1.085 at R x C -18%), and the slope drifted -4.0% from 1.2 V 27 C to
  fast_hot. Fix: the base is one device on the master's L and finger width (MT0, 9.9/2 um, as
  before), and only the 63 step units are small, 0.5/10 um (ss -1.9%, ff +2.8% at code 22 in DC);
  drift -0.05% to +0.8%, g 0.987 to 0.998 at every corner.
- **N ramp stack at slow_cold with 16% more current.** Raising the ramp current for the 0.694 ns
  stage put the N cascode MQ6 at -46 mV (Vds - Vdsat) at the end of the 24-LSB span and -70 mV at
  30 ns at slow_cold; the stack had 4 mV in all. Fix: every VCP cascode four to eight times wider
  at low overdrive (MQ4, MQ6 4/0.5; MQ16 2/0.5; MT9 and MB6 32/0.5), VCP raised by about 0.12 V
  (MB4 2.2/4 um), the N source and its mirror twice as wide (MQ3, MQ5 16/1; MQ15 8/1) and VRN
  about 40 mV lower (MV1 4/2 um). Least headroom over codes 0, 22 and 63 is now positive at every
  corner. MB6 is the widest so that PB5, and with it IB_CMP and IB_TDC, stays within 0.4% of
  before.
- **VRN loop margin fell to 42 degrees** at tt with MV1 widened (UGF 85 MHz). Fix: CVR from 28 to
  36 um a side (1.3 pF): 49.6 degrees at tt, 51.3 at slow_cold, 73 at fast_hot.
- **Stability bench trap, not a circuit fault.** With the trim revision the VRN loop's AC read
  garbage above 0.4 MHz at fast_hot (loop gain jumping by 30 dB between points, UGF 10 GHz):
  the 1 F injection cap against device conductances near 1e-12 S left the sparse solver a bad
  pivot. Fix: the injection cap is 1 uF; tt reads the same 49.6495 degrees either way.
- **Bench trap: the trim search counted the corner's R x C twice.** At slow_cold the ramp's own
  rppd and MIM cap already sit +20% in R x C, and at fast_hot -18%; sweeping -18% to +24% on top
  asked for R x C up to +45%. Fix: the bench measures a copy of R0 and one ramp-cap unit at the
  corner and refers each corner's curve to tt's R x C before the sweep (g(code) (1 + xc) / (1 + x)).

- **Outputs dragged up while tracking (design review X1, X2).** At slow_cold, with 6.3 ns of
  tracking, RAMPN stood 78 to 93 mV above its rest of 229.5 mV when SAMPLE fell after a -0.39 V
  input, and RAMPP 13.5 mV above its rest after +0.39 V; the differential top-plate move from
  SAMPLE's fall to PRE differed by 4.0 mV between -0.39 V after -0.39 V and after +0.39 V
  (build/sim/hist_base_sc). Causes, read in a front-end deck of one emulated conversion (samplers,
  C-DACs, comparator and ramp on transistors, build/scratch/b_sc_mm): when tracking starts the
  C-DAC bits return while the top plates are not yet held, which kicks RAMPN up by about 450 mV,
  and an NMOS follower answers a rise only with its 40 uA sink; the N ramp cap's reset at PRE's
  fall dumps its ramp charge on VRN (CN and VRN 4 to 5 mV high at SAMPLE's fall); and RAMPN's swing
  through MQ14's Cgd kicked NB by 8 mV, which moved VRN through MV3. Attempts:
  1. Follower copies switched in while tracking, at the follower's current density so the rest
     does not move (two more follower units and sinks a side, 80 uA): RAMPN still 7 mV high at
     SAMPLE's fall (build/scratch/k2fd_sc_mm), and +45 uA on average at tt; four units, which the
     slew needs, cost +90 uA against the 40 uA left in the power row. Not kept.
  2. A helper sink driven from a one-finger copy of the follower whose drain sat just above the
     output: at that VDS the copy carried half its share (DIBL at L = 0.25 um), so the helper ran
     at rest, 10 uA at slow_cold and 34 uA at fast_hot, and moved the rest level by 3 to 11 mV
     (build/scratch/op_*.sp, n1_sc_mm). Not kept.
  3. A flipped follower as each output's only sink, always on, its sense finger's drain raised by
     a level shift to the follower's VDS: the front end settled to within 2 to 15 mV, but the ramp
     bench's SAR-kick residue rose from 6.6 to 50 mV and the slope drift to 1.76% at slow_cold
     (ramp bench at slow_cold on commit fa2f411), because the sense drain, pulled down by a
     downward kick, recharges through 2.9 uA only. Not kept.
  Fix: the 40 uA sinks stay, now on NB through a 50k, 1 pF filter (NBF); each output gets a helper
  sink (16/0.25 um) that SAMPLE enables only while tracking, driven through a level shift by a
  one-finger copy of the follower fed 3.3 uA, with 8x8 um from the output to the copy's drain; and
  a copy of the N ramp cap (CD), discharged in RUN by a copy of the ramp current and reset to VRN
  with CN, takes back the charge that CN's reset dumps on VRN. The ramp bench meets its four rows
  at tt, slow_cold and fast_hot with the SAR phase and the ramp unchanged (build/sim/ramp_tt,
  ramp_sc, ramp_fast_hot; kick residue 7.3 / 0.8 mV at slow_cold against 6.6 / 0.65 before), and
  each helper loop shows at least 102 degrees (build/sim/stab_slow_cold, stab_tt, stab_fast_hot).
  Whole circuit, -0.39 V after -0.39 V, +0.39 V after -0.39 V, +0.39 V after +0.39 V and -0.39 V
  after +0.39 V, outputs at SAMPLE's fall against the first conversion after the 60 ns reset:
  - slow_cold (build/sim/hist_new_sc, TRIM 49, DLL 0.6994 V, 6.3 ns of tracking): RAMPN -0.5,
    -0.6, -1.5, -4.5 mV, RAMPP -0.9, -6.2, -3.1, -0.4 mV; the top-plate move from SAMPLE's fall
    to PRE differs by 1.36 mV (-0.39 V) and 1.38 mV (+0.39 V) with the input before (4.0 mV before
    the fix, build/sim/hist_base_sc).
  - tt (build/sim/hist_new_tt, TRIM 25, DLL 0.5775 V, 14.9 ns): RAMPN and RAMPP within 0.8 mV in
    every case; the moves differ by 0.16 and 0.24 mV.
  - fast_hot (build/sim/hist_new_fast_hot, TRIM 14, DLL 0.51 V, 18.6 ns): within 0.7 mV except
    +0.39 V after -0.39 V, where both sides are kicked: RAMPP -9.0 mV, RAMPN -8.2 mV and the
    sampled top plates 1.9 mV off; the -0.39 V moves differ by 0.06 mV, the +0.39 V moves by 1.93.
  TRIM and the DLL points at tt and fast_hot are earlier benches' (top, tdc), not searched again.
  Open: the copy's feed is a sharp trade (3.0 uA left RAMPN 15 mV high, 3.3 uA leaves it 2.5 mV
  low in the front-end deck, build/scratch/g0_*, g1_*), and at tt and fast_hot the copy, at a lower
  VDS than the follower, falls below its feed at rest, so the helper runs while tracking (P 14 and
  N 10 uA at tt, 49 and 27 uA at fast_hot, operating points in build/scratch/opf.sp): the rest
  while tracking then sits below the rest while converting and both outputs step up when SAMPLE
  falls (RAMPP +12.4 and RAMPN +10.1 mV at tt, +35 and +22 mV at fast_hot, the same in every
  conversion), and the helper overshoots below rest after a large kick. The threshold wants a
  current comparison against the follower's own current rather than a copy's. Ramp supply current
  at tt, operating point: 166.6 uA before, 194.8 uA converting and 216.4 uA tracking now, about
  +34 uA on average with 28% tracking.
  Start-up at slow_cold misses its row as before, set by the bench's currents with the TDC's loop:
  1503 ns after the supply ramp (build/sim/startup_sc), against 1453 ns on the commit before
  (startup bench from the loop node at 0, run from an export of that commit in
  /tmp/ramp_base/build/sim/startup_sc_base). At the crossing ss_passives_bcs the VRN loop reads
  45.03 degrees (44.5 before) and the helper loops 103 (build/sim/stab_ss_passives_bcs).
- **Helper sinks on at rest, unequal per side.** The held top-plate difference after a TEST-like
  8C step at zero input read 0.40 / 0.02 / 1.91 LSB at tt / slow_cold / fast_hot (helper decks of
  the samplers, C-DACs, comparator and ramp, build/design/b0), and at fast_hot it put the TEST
  line 1.4 codes high, so +20 LSB fell past code 24. Cause: the sense copy's drain sat just above
  the output, where its current (DIBL at L = 0.25 um) fell below its feed, and its level-shifted
  gate rested at the output's level less a VGS, which moved with corner and side (RAMPP 0.51 V,
  RAMPN 0.29 V at fast_hot); the helpers ran while tracking and both outputs stepped up after the
  sample. Halving the feed or adding level shift either left the P helper on at fast_hot or took
  the helper away at slow_cold. Fix: a PMOS pair compares each output with a replica of its rest
  (one follower finger over one sink finger, at the follower's own VDS), through a 3:1 mirror
  that leaves a dead zone of about 40 mV; a clamp holds the idle gate at a half-size helper copy's
  gate fed 0.25 uA; the phase-lead cap is switched in only while tracking (left on during the
  ramp it raised the ramp bench's INL from 0.011 to 0.13 mV). Zero-input offset 0.03 / 0.03 /
  0.04 LSB; about 4 uA more a side. Open: at slow_cold the output that a 0.5 V step 7 ns before
  the sample drags down still lags 12 to 14 mV (the follower at 40 uA against the sampler's slow
  top plate), about 2.2 LSB of held error, which no sink reaches; two conversions with a full ramp
  between them hold within 0.29 LSB at every corner (helper decks, not kept in the project).

## Comparator

- **Cascode at ff 85 C.** A plain resistor load left the preamp's cascode in triode and the gain fell
  to 1.9. Fix: NMOS sinks take 20 uA of the load current, so the outputs sit at 0.26 V.
- **CT systematic offset.** An inverter slicing the second CT stage tripped about 150 mV above the
  mirror level, 0.85 mV at the input. Fix: an NMOS slicer at half the mirror device's size, fed half
  its current, trips at the mirror level.
- **CT path delay of 3.6 ns**, 4.5 fine LSB of ramp time, against the 1.5 ns that the TDC's start
  replica budgets. Most of it is the second CT stage, a high-impedance node that slews out of
  saturation (2.1 ns), and the 5 uA slicer (1.3 ns). Resizing the first stage (40 uA, 12.5 kOhm)
  reached 3.1 ns but raised the second stage's offset. Workaround: the logic's START lags RUN by
  ten kit delay cells (about 3.6 ns at tt). Open: the CT path needs low-gain wide-band stages.
- **Offset difference sigma 1.23 mV** (5 samples), against 1.0 mV. The rppd loads were suspected
  and are not the cause (0.4% a resistor). The latch path carries most of it (1.1 to 1.35 mV
  sigma): its input pair runs at about 0.5 V overdrive, where the kit's length mismatch adds as much
  as the threshold mismatch. Larger latch pairs loaded the preamp (recovery residue 5.4% to 14%) and
  a narrower tail left the latch unresolved at slow_cold. Open: feeding the latch from the first CT
  stage would divide the latch offset by about 20; that changes the architecture and waits for
  review.
- **Latch at slow_cold.** With small cross-coupled devices the latch never resolved 1 mV within
  0.8 ns. Fix: cross-coupled devices and tail doubled.
- **Two-stage preamplifier short of gain at the plan's second-stage current.** With a 40 uA second
  stage (8u/0.13 pair, 8 kOhm loads) loaded by the CT pair (4u/0.3) and the latch pair, the preamp
  gain was 9.0 and the second stage's tau 0.21 ns at tt (comparator bench, 30 samples at tt): each
  stage's gain is its gm/I times its loads' DC drop, and the PMOS pairs reach only 12 to 15 /V at
  these currents. Fix: second stage at 60 uA with a 12u/0.13 pair and 10 kOhm loads (0.3 V), CT pair
  2.4u/0.3: gain 15.2, taus 0.197 and 0.218 ns at tt (build/sim/cmp_tt).
- **Offset difference sigma 1.56 mV at a preamp gain of 9** (30 samples at tt, schematic). The
  difference scales with 1/gain: at gain 15.2 it is 0.947 mV (build/sim/cmp_mc), so the paths'
  own offsets are about 14 mV at the second stage's output, several times the input pairs'
  3.3 to 3.7 mV; the CT mirror (4.5u/0.3) and the latch's minimum-length cross-coupled devices
  are the likely rest. Per-device checks with the kit's mm_ok switch do not separate them,
  because switching a device's mismatch off moves every other device's draw. Open: 0.5 mV target.
- **First-stage loads at 0.4 V.** Raising the first stage's load drop from 0.30 to 0.40 V for gain
  put its input pair out of saturation at fast_hot, and the stage's gain fell from 3.0 to 2.1 (AC
  runs of the preamp). Fix: 4.27 kOhm, 0.32 V.
- **Latch unresolved at slow_cold** with its cross-coupled devices at L = 0.2 um (tried for
  matching): the fine search found no decision. Fix: L = 0.13 um again. Widening them to 4 um at
  0.13 um lengthened the latch delay at slow_cold from 1.0 to 4.8 ns; not kept.
- **CT delay 2.0 ns against 1.5 ns** (2.00 / 2.05 / 2.11 ns at tt / slow_cold / fast_hot,
  build/sim/cmp_tt, cmp_sc, cmp_fh), down from 3.6 ns. The CT stage's mirror-load output rests at
  ground while the ramp approaches and must swing 0.4 V to the slicer's level only after the
  crossing, integrating a current that grows with the ramp (about 0.8 ns), and the 10 uA replica
  slicer adds about 0.5 ns. Tried on single-ramp runs of the schematic's netlist: a resistor
  across the mirror output stopped the rail but the replica slicer then tripped 2.3 mV off; a
  resistively loaded CT stage into a mirror-load slicer and an inverter chain gave 1.47 ns at tt
  and 1.76 ns at slow_cold, but at fast_hot the slicer's top level (its tail node, 0.68 V) sits at
  the inverter's threshold and the trip moved 3.5 to 9 mV; the same with a replica slicer gave
  1.98 to 2.29 ns; a 0.6 um mirror for matching added 0.37 ns. Open.
- **Preamp gain 9.8 at fast_hot** against 14 (15.2 at tt, 19.3 at slow_cold): the PMOS pairs'
  gm/I falls with temperature, and the first stage's load drop cannot rise (above). Taus exceed
  0.2 ns by up to 0.04 ns at slow_cold. Open.
- **Input pair's gate charge sampled with the input.** The two-stage preamp's 40/0.13 um PMOS
  pair sat on the top plates while they tracked. Its gate charge depends nonlinearly on both inputs
  (at a large difference one device is off and the shared tail follows the lower gate), and it was
  sampled with the input, while at the end of a conversion both gates sit at the same level. The
  residue after the coarse steps then left a straight line by up to 1.23 / 1.23 / 1.06 LSB at tt /
  slow_cold / fast_hot, against 0.04 LSB with the comparator removed (residue bench: samplers,
  C-DACs and comparator, 15 DC inputs on ideal SAR codes, residue read in charge by an ideal ramp;
  build/sim/res_base_50fe3cf, schematic). The same gate capacitance made the sampled capacitance,
  and with it full scale, move with the corner: coarse step 0.993 / 0.998 / 0.989 of nominal at
  VREF 0.789 V. Fix: 20/0.13 um NMOS switches part the pair's gates from the top plates while
  SAMPLE is high, each gate is held at its own drain meanwhile (the pair rests balanced near the
  sampling common mode), and the switches close one gate after the hold switches open, once the
  samplers have opened; the pair's and the switches' charge is then set by the end state of each
  conversion alone. An about 42 fF MIM cap on each input keeps the sampled capacitance that full
  scale at 0.789 V was set with. Residue nonlinearity 0.035 / 0.028 / 0.039 LSB, coarse step
  1.000 / 1.000 / 1.000 (build/sim/res_fix3). The switches add their RC to the input: with the
  CT_OUT driver's PMOS at 1.5 um the CT delay is 1.994 / 2.037 / 2.102 ns (was 2.002 / 2.046 /
  2.107, build/sim/cmp_base_50fe3cf), preamp gain 15.2 / 19.3 / 9.8 as before, stage 1's tau
  0.203 ns at tt (was 0.197) (build/sim/cmp_B); offset difference 0.949 mV sigma and 3.26 mV
  3-sigma over 30 samples at tt (build/sim/cmp_mc_fix).

## TDC

- **Charge sharing at switch-on.** A PMOS-starved stage with its current source at the rail dumped
  the source's triode channel charge onto the MIM node when it switched on, a 0.2 to 0.35 V jump
  that grew faster than VDDA. Fix: NMOS starving with a small-area unit, and the node held high
  between conversions.
- **Hidden supply trend.** A diode-connected reference fed by an ideal current source kept its Vds
  fixed and hid the delay's supply dependence. Fix: the bias loop sets the reference device's Vds to
  VDDA/2, near the stages' mid-ramp value.
- **Bias loop railed.** A long NMOS of W/L = 1 needed only 0.37 V of gate drive, below the
  amplifier's output floor, and the loop sat 85 mV off. Fix: a 0.3/2 um unit (gate about 0.55 V)
  and the divider at VDDA/2.
- **Supply drift of the stage delay.** Over 1.08 to 1.32 V the delay moves +8.4% / -4.3% against
  the 1.5% that the gain budget allows (design review R2): the inverter's effective trip point rises
  as a share of VDDA, and the starving current grows 1 to 2% faster than VDDA. Open.
- **Clear pulse too short.** The TDC needs 1.2 ns (tt) to 1.8 ns (slow_cold) to clear, and the
  first control logic cleared it for two delay cells (0.7 ns). Fix: the logic's TDC_CLR lasts six
  delay cells, while the SAR registers keep their own two-cell clear.
- **Operating point at slow_cold** did not converge (every node NaN). Workaround: `rshunt=1e12` in
  the whole-circuit decks; the cause is not found.
- **Local symbols.** With the kit's xschemrc, xschem does not find symbols beside the schematic.
  Fix: one flat schematic with 24-wide device arrays.

A first cut of the delay-locked loop (a 72-stage replica line launched every fourth CLK, a
detector reset at each launch with a missing edge as UP, a 6 uA charge pump, the main and replica
lines fed from the loop node through their own rppd and MIM nodes, a power-up preset) was built
and benched at tt and fast_hot in the commit "tdc bench: fast_hot lock points from its first
run; stability: DLL margin search"
and merged as "Merge branch 'tdc' into next"; the converter's top level returned to the line
without its loop in "Top level back on the TDC without its loop". What it met:

- **DLL pump gain about 2 per update.** With a 30 uA pump on a 0.3 pF loop node and a 5 kohm
  replica feed, each update corrected about twice the error, and from the preset the replica's
  phase error alternated and grew: -1.0, +4.0, -4.0, +6.0, -5.0, +6.9 ns (tt). Fix: 6 uA pump,
  1 pF loop node, 21 kohm replica feed, 3 pF on the main line's node.
- **DLL bench cost.** 2 us of the cell with the DLL at a 50 ps maximum step cost 1,600 CPU s at tt.
  Fix: a 1 ns maximum step and the loop's nodes held at the lock point for the first nanosecond;
  the tdc bench then took 465 CPU s at tt and 564 CPU s at fast_hot, still over its 300 s aim.
- **Even and odd conversions.** The period in which the replica runs read 0.32% (tt) and 0.37%
  (fast_hot) slower than the others, against 0.2%. Open.
- **Operating point at slow_cold with the DLL** ended in NaN on every node with rshunt, with or
  without the held bias nodes, the preset resistor or the preset diode. A bare operating point of
  the cell at ss, 0 C and 1.08 V converged with KLU (or with rshunt at 1e9) and not with the
  default sparse solver; with KLU the tdc bench then ran but found no replica edge to time (its
  measure 'trf' found nothing). Open.
- **Lock runs in the converter's benches.** A replica-only lock run of 1 us (five updates, from
  the preset's end with the bias nodes at 0.6 V) with the ramp and comparator that bias the TDC
  took 437 CPU s at tt and ended at VC = 0.578 V; with two such runs a corner in each of the top
  and range benches and one in the cdac bench, the lock runs alone would take about 37 CPU minutes
  a corner, against the 200 CPU minutes of the whole CI. Open: the loop stays out of the
  converter until its lock costs less and it locks at slow_cold.

The loop was then taken further (figures from the schematic, signoff sim runs of the benches named):

- **Even and odd conversions (cause).** The first cut's 0.32% / 0.37% was the simulator, not the
  circuit. With the main line's bias node held by an ideal source, a 1 ns maximum step still gave
  the period with the replica running a 0.5% longer Td than the others: the replica's edges set
  the time step there, and the main line's edges alone were taken coarsely elsewhere. At a 50 ps
  maximum step the five periods agreed within 0.004% with the node held, at the same CPU time
  (165 / 169 s for 260 ns), since the replica's edges set the step anyway. Fix: 50 ps in every
  DLL run. The tdc bench now runs the closed loop from its lock point for four conversions and
  takes the split after their straight-line trend (the bias nodes settling from the held start,
  up to 0.15% a period at fast_hot, with no pattern of the launch cycle): 0.068 / 0.054 / 0.012%
  at tt / slow_cold / fast_hot, the stage delay's drift from 1.2 V 27 C +0.003 / -0.17 / +0.13%
  (signoff sim of the tdc bench at each corner). The bench costs 349 / 388 / 451 CPU s a corner
  against its 300 s aim; a lock search costs 110 to 160 s of it, the closed loop with one replica
  launch and four conversions about 100 s.
- **Operating point at slow_cold (cause).** From the all-zero start plain Newton fails on this
  cell; the default sparse solver's gmin stepping then drives the rppd feeds (R_d and both line
  feeds) past the r3_cmc model's vmax, and the op ends in NaN on every node. KLU's dynamic gmin
  stepping converges. Fix: KLU in the tdc bench, as in the converter's decks.
- **No replica edge at slow_cold (cause).** The first cut held its loop at a lock point written
  into the bench, 0.655 V for slow_cold, a guess 44 mV under the real 0.699 V: the replica took
  57 ns against 50 and the bench's window for its edge closed first. Fix: the bench finds the lock
  point itself, as below.
- **Lock cost.** A replica-only lock run of 1 us cost 437 CPU s. Fix: the lock point is found with
  the loop's nodes held at a trial VC in runs of 22 to 30 ns: the phase error at the update is
  extrapolated from the replica's first 16 taps (RIN to RT[3], then 68 stages at the mean delay of
  RT[3] to RT[15]), a trial at 0.6 V, one 40 mV towards lock, then two secant steps on T / (T + pe).
  The extrapolation read 4986 / 25665 ps where the whole line read 5036 / 25589 ps (tt / slow_cold,
  VC = 0.6 V). With the last trial run to the detector (next item) a lock point costs 90 to 93 CPU s
  (range bench at tt), over the 60 s aimed at.
- **Range rows with the loop.** The range bench, its decks starting the loop at the lock points,
  reads F = 0 / 24 at tt (TRIM 28, g = 0.9936; 685 CPU s in all: lock runs 90 and 93 s, trim
  decks 48 to 62 s, the range deck 274 s) and F = 0 / 23 at slow_cold (TRIM 52, g = 0.9925; 610 CPU
  s, its lock runs 58 and 60 s before the last trial ran the whole line); see the overflow item.
- **Stability bench at slow_cold with the loop.** With the TDC in the deck for the DLL's margin, the
  operating point failed at slow_cold on the default solver, as in the tdc bench. Fix: KLU in the
  stability bench (tt and fast_hot read the same as on the default solver). The DLL's margin,
  from its sampled-gain model (pump current x phase error once per 200 ns update, a half-update
  delay, Kv = 50 ns x gm/Id of a starve device at the lock bias), reads 87.5 / 88.4 / 87.8 deg at
  tt / slow_cold / fast_hot; the bench's smallest margin stays the ramp's, 49.6 / 51.3 / 64.6 deg.
- **Trim deck's operating point with .ic.** With the loop's nodes started by .ic lines, one trim
  deck of four at ss (TRIM 52) ended in 'Transient op failed' while its neighbours converged. Fix:
  the nodes are held at the lock point through switches for the operating point and the first
  nanosecond, as in the tdc bench; that deck then converged.
- **Lock search against the closed loop.** With the replica's bias node held by the search as
  well, the closed loop's first update read -126 / +74 / -446 ps (tt / slow_cold / fast_hot) where
  the search had left under 240 ps, and the four conversions after it drifted by up to 0.6% as the
  loop pulled VC away: the replica's switching kicks its own bias node through the gates of its 72
  starve devices and runs about 1% fast at fast_hot. Fix: the search holds only VC (and the main
  line's node), the replica's node stays on its feed; the last trial runs the whole replica to the
  detector's flops and VC moves by that phase error along the last secant slope.
- **Preset far from lock at the corners.** The power-up preset, (VDDA - VC)/R_d into a starve
  device as a diode, sets VC to 0.569 / 0.566 / 0.591 V at tt / slow_cold / fast_hot (operating
  point with the preset timer held low) against lock points of 0.577 / 0.699 / 0.510 V: the
  headroom VDDA - VC shrinks where the threshold rises and R_d is at its high corner, so at
  slow_cold the replica starts near twice T and at fast_hot about 30% fast, against the 15% that
  the plan allows. From 0 at slow_cold (start-up bench) the loop node had only reached 0.649 V
  1.6 us after the supply ramp. Open: a preset current that does not follow the stage's threshold
  (VDDA/R through an amplifier, as the line's former bias loop), or a faster acquisition while the
  error is large.
- **Conversion time at slow_cold with the loop.** A run of the range bench's deck in normal mode
  (inputs 0, 15.9 and 47.9 LSB) at slow_cold, loop started at its lock point: the first
  conversion took 52.5 ns from SAMPLE falling to SAMPLE rising, of which 29.7 ns to PRE (SAR),
  2.0 ns PRE to RUN, 2.5 ns RUN to START, 17.0 ns START to DONE (the line, Td 0.697 ns) and 1.4 ns
  to the end; the next CLK edge came before the end, so the next conversion was lost. The line
  now takes its planned 16.7 ns; the SAR phase is 12 ns over its plan. Open (SAR timing).
- **Overflow code at slow_cold with the loop.** The range bench at slow_cold, with the loop in the
  converter, reads F = 23 for +21 LSB (was 22 with Td 15% long). The crossing lies at tap 22.0
  there and already at tap 22.8 at 1.2 V and 27 C on the ss process where the trim is found (Td
  0.689 to 0.697 ns in those decks): F0 there is about 1.7 codes against the planned 4, so the
  shortfall is the fine range's offset (START against the CT path, RUN to START 2.12 ns at test and
  2.53 ns at slow_cold), not the line. Open.

The loop's cold start (figures from the schematic, signoff sim runs named):

- **Cold-start lock too slow.** With a launch every 4th period, a 6 uA pump and the main line's
  node behind RM (52 kohm, 3 pF, about 170 ns), the preset's VC (0.566 V against a lock point of
  0.700 V at slow_cold) took about 1,450 ns to lock after the supply ramp. The loop node, the
  lines' bias nodes and the starve devices' gates together hold about 9 pF (the replica's 72
  gates 1.4 pF): the per-update gain measured 0.35 to 0.4 with a 12 uA pump and the loop
  moved about 300 ns/V. Fix: an acquisition mode (ACQ) from the preset until a second timer
  (1 uA into 1.4 pF, held at 0 by the preset) has charged: A toggles (a launch every 2nd
  period), the detector is reset while A and CLK are low (the half period before each launch),
  a second 18 uA pump pair adds to the 6 uA one (about 0.8 of the error corrected at once), and a
  transmission gate across RM puts VBM on VC; the preset's timer cap is 0.8 pF (was 0.6), so
  the preset ends near or past the end of a 1 us supply ramp. A first build of this kept RM
  (52 kohm, 170 ns) for tracking: at fast_hot the lock point in tracking lay about 8 mV below the
  one in ACQ (not traced; the added pump's source node sits at VDDA while its switch is open and
  shares its charge onto VC when it closes), and VBM was still 6 mV off VC 540 ns after ACQ ended
  (build/sim/startup_fast_hot, read against VBM's own final value, which hid it). Fix: RM
  17 kohm (55 ns), and the bench judges VBM against VC's final value. Lock from 0 / from the
  rail: 202 / 511 ns at tt (build/sim/startup_tt), 464 / 703 ns at slow_cold
  (build/sim/startup_slow_cold), 421 / 406 ns at fast_hot (build/sim/startup_fast_hot2); ACQ
  ends 560 / 845 / 361 ns after the ramp. The figures from the rail are set by VBM following
  VC's steps at the last updates in ACQ, where the transmission gate is on (from the rail: VC,
  VBM and VBR tied to VDDA for the first 0.7 us of the supply ramp). The stability bench's
  sampled-gain model reads the DLL's margin in ACQ (four times the pump, once per 100 ns) at
  50.6 / 55.3 / 54.1 deg and in tracking at 83.7 / 84.5 / 84.9 deg at tt / slow_cold /
  fast_hot (build/sim/stability_tt, stability_slow_cold, stability_fast_hot). The tdc bench,
  in tracking, reads Td drift -0.003 / -0.19 / +0.10% and split 0.078 / 0.058 / 0.057%
  (build/sim/tdc_tt, tdc_slow_cold, tdc_fast_hot). At
  slow_cold the first update finds no replica edge, then 10.9, 2.5 and 0.10 ns. A first try
  with a 12 uA ACQ pump and a 1 pF timer converged at 0.6 to 0.67 of the error per update at
  slow_cold and left ACQ (540 ns) with 6 ns still off, which the 6 uA tracking pump then cut by
  about 1 ns an update (4 ns still off 950 ns after the ramp, scratch run of the bench).
- **A node between two open switches.** The first acquisition pump put its ACQ switch in series
  with its UP and DN switches; the node between them floated whenever both were open, and the
  stability bench's operating point failed at slow_cold (build/sim/stability_slow_cold, first
  run). Fix: one switch a branch, gated by a nand3 and a nor3 with ACQ; the operating point there
  still needed rshunt (1e12, as in the tdc bench) besides KLU.
- **Preset still outside 15% at two corners.** The preset circuit is unchanged ((VDDA - VC)/R_d
  into a starve device as a diode: 0.569 / 0.566 / 0.591 V against lock points of 0.577 / 0.700
  / 0.509 V). A DC run of a starve device at each corner's lock point reads 12.1 / 16.9 / 11.2 uA
  in the stage device and 47.8 / 75.4 / 38.8 uA in the preset diode: the current the line needs
  rises 58% at slow_cold and falls 19% at fast_hot, because the sense inverter's own delay
  follows the MOS corner, while (VDDA - VC)/R_d gives 44 / 24 / 63 uA there and VDDA/R_d 84 / 69
  / 102 uA, both the wrong way. No bias of one resistor follows it; the acquisition mode locks
  from either error (from 0 and from the rail). Open: a preset within 15% needs a bias that
  follows the inverter's speed.
- **Start-up bench past its time-out.** A 0.6 us run of the bench cost 80 CPU s (1,439 points,
  55 ms a point, 85% of it the devices' evaluation), and each replica launch about 70 CPU s of
  the TDC alone at reltol 1e-4 (1,700 points a launch with its reset wave); two 2.6 us runs with
  a launch every 100 to 200 ns did not end in 30 minutes. Fix: reltol 1e-3 and KLU in the bench
  (a held VC's replica reads 1.28 / 0.58 / -0.40 ns from T at reltol 1e-4 / 5e-4 / 1e-3, and
  204 / 101 / 59 CPU s for three launches; the loop locks to the phase error of its own run, and
  its consecutive updates in lock scatter by up to 0.94 ns at tt, close to the 1 ns judged, so a
  scatter can only lengthen the figure), the
  phase errors read on the simulator's points, not the 1 ns grid (which had rounded them to whole
  nanoseconds), runs of 1.9 us, and only the nodes judged saved. CPU time of the whole bench
  (both starts): 557 s at tt, 441 s at slow_cold, 502 s at fast_hot (wall about the same).
- **Bias currents read through the loop's switching.** The pump's edges kick IB_TDC through the
  mirror gates, and each update put a spike of more than 2% on the TDC's bias current, so the
  last instant off by 2% was the last update of the run (803 ns at tt in a 2.2 us run). Fix: the
  bench judges each bias current's mean over one CLK period and prints the instantaneous figure
  beside it (58 / 314 / 46 ns after the ramp at tt / slow_cold / fast_hot, period means 84 /
  121 / 69 ns).
- **'Timestep too small' at the start node (not found).** A fast_hot sine deck of the top bench
  (conversions 26 to 33) stopped there in two CI runs. STARTB is the output of the START
  inverter (0.6 / 0.3 um on VDDA, START from the logic on VDDD) into the gates of MPG1 and MNG1;
  it is the only driven control net of the cell without a wire load, and the start gate's
  PMOS stack leaves G1 on junctions alone while START is low and CLR high. A deck of the TDC
  alone at fast_hot on the converter decks' settings (KLU, reltol 5e-4, rshunt, 0.1 ns step),
  START from a kit delay cell and and2 as in the logic, CLR through a nor2, STOP through two
  buffers with 10 fF, the loop held at 0.509 V for 1 ns, ran through two sets of conversions:
  STOP before START, at START, 30 ps, 100 ps, 300 ps and 1 ns after it; and no STOP (DONE forces
  the capture 16.7 ns after START), STOP at DONE, a 1 ns STOP edge at START, STOP 50 ps before
  and 150 and 250 ps after it (4,563 and 4,565 points, 118 and 140 CPU s; short decks, not kept
  in the project); STARTB overshot to 1.357 V and -33 mV
  through the overlap capacitance of its driver and loads. The failure was not reproduced,
  so nothing in the start gate was changed, and the whole top deck at fast_hot was not run.
  Open.

- **Cold start at fast_hot after the ramp's change.** In the fresh-clone CI run the start-up
  bench at fast_hot from a loop node at 0 read ready_ns 1900, the end of its run: the acquisition
  mode ended 518 ns after the preset with the phase error at 3.7 ns, where on the TDC's own
  branch, with the ramp before its helper sinks, it had locked within the mode (421 ns); the
  tracking pump then brought it to -1.35 ns by 1.7 us, still outside the 1 ns lock window. From
  the rail it locked at 302 ns, and tt and slow_cold read 582 and 492 ns. Most likely the ramp's
  IB_TDC, now taken through the NB filter and beside the helper sinks, settles later, and the
  acquisition timer, fed from IB_TDC, and the lock both follow it. Open: an acquisition mode that
  ends on the phase error rather than on a timer, or a longer timer checked at every corner.

## Whole converter

- **Tap vectors in .control.** The top bench's first run with the delay line's taps saved ended
  with 'bad v() syntax': in .control, v(xdut.xtdc.tap[0]) reads as an index. Fix: each bracketed
  vector is copied under a plain name (let probeN = "node") before linearize and wrdata.
- **Even-odd figure stopped the bench.** At slow_cold every other conversion is lost, so no even
  conversion gave a code, and the top bench stopped on its even-odd difference, losing its other
  figures (CI run). Fix: that figure, which no row judges, is left out with a note.

- **Coarse-step bow with the two-stage comparator.** The top bench at tt on the two-stage
  comparator and the 6-bit ramp gave 4.09 LSB worst error (2.53 before) with no conversion missed
  and every residue inside the fine range. The errors follow the coarse code, not F0 or k (a fit
  over k from 15.0 to 16.5 and F0 from 3.0 to 4.0 left 4.0 LSB or more): about +2 to +4 LSB at
  C = 3 to 4, -2 LSB at C = 10 to 16 and within 1 LSB above C = 20. Cause: the preamp's input
  pair sampled its gate charge with the input (Comparator: "Input pair's gate charge sampled with
  the input"), 1.23 LSB off a straight line in the residue bench. With the pair parted from the
  top plates while they track, the top bench at tt gives 3.49 LSB, none missed (build/sim/top_fix,
  schematic). What is left is a gain of about -0.9% (a straight line through the errors falls by
  0.14 LSB a coarse code, while the residue bench reads the coarse step at 1.000, and so does a copy
  of it with VREF through the bench's 50 ohm and 10 nH, build/sim/res_vnet_tt) and a bow of up to
  1.7 LSB about that line, about +1 LSB at C = 3 to 6 and C = 25 to 28 and -1 LSB at C = 7 to 18:
  the shape that the earlier errors had about the same kind of line, at half their 3.35 LSB. The
  front end alone is linear to 0.04 LSB, so the rest comes from outside the samplers, C-DACs and
  comparator; nor is it the ramp outputs' rest level after the steps: a copy of the residue deck
  with the ramp block at rest (TRIM 11) under the ideal pre-step and ramp reads the coarse step at
  1.000 and the residue within 0.09 LSB of its line after the first conversion
  (build/sim/res_ramp_tt). Open: the ramp's run, the CT delay against the residue, the TDC.
- **k below 16.** The TEST conversions read k = 15.23 where the trim search's g of 0.997 gives
  16.05. The trim search read the ramp's slope on the top plates with the comparator's pair on
  them, while the fine conversion balances charge on the capacitance that sampled the input; the
  trim deck now holds the comparator's SAMPLE high. That moved TRIM from 14 to 11 (g 0.992) and k
  to 15.33, so k times g stays 15.2 and the 5% gap does not come from the comparator's load
  (build/sim/top_fix). Open.

- **Memory from one conversion into the next, through the N ramp's reset level.** A TEST
  conversion at +16 LSB read 22.93 on the short deck of `scripts/deck_cost.tcl` and 18.72 in
  the top bench's TEST deck. `scripts/deck_history.tcl` runs the same TEST conversion after
  different conversions (schematic, TRIM 14, run folders `build/hist/CORNER`). At tt it read
  18.72 after a TEST at 0 (24.0 ns of tracking) and 22.55, 22.69 and 22.52 after -0.13, +0.4
  and -0.4 V (6.7 to 6.8 ns of tracking) (runs h1, h2). RAMPP, CP and VREF were back within
  0.4 mV at SAMPLE's fall every time; the N side was not. At the end of a conversion the
  C-DAC's reset lifts the top plates and RAMPN with them by about 300 mV, which the 40 uA
  follower sink takes about 6 ns to bring down, and CN, about 95 mV above VRN when RUN ends,
  dumps its charge into VRN: VRN rose 26 mV and fell 20 mV below its level over the next
  10 ns, sourced back only by MV4's 10 uA. After 6.8 ns of tracking, RAMPN was 17 mV and CN
  13 mV above where they were after 24 ns, and both fell back before PRE. The differential top
  plate then moved 11.5 mV from SAMPLE's fall to RUN, against 4.8 mV after the long tracking
  (3.5 LSB, 3.8 codes). The ramp bench's rest_error_mv (-10.8 at tt, build/sim/ramp_tt_before) shows the same slow
  rest.
  The top bench's F0 follows the reset and F1 a TEST conversion, so k read 15.23.
  Fix, in part: the caps' rest starts at PRE's fall, 1.4 ns earlier, not at RUN's. The VRN
  follower runs at four times the current (MV4 40 uA, MV1 and MV3 20 uA, MV2 16 um) on
  4.1 pF (CVR 64 um; phase margin 49.7 / 51.0 / 58.4 degrees at tt / slow_cold / fast_hot).
  The CN reset switch is twice as wide. At tt the same TEST conversion then read 19.77 after
  a TEST at 0, 21.14 after +0.4 V and 20.81 after -0.4 V (run h3_final), and 20.91 after
  -0.13 V (h1_D, the same circuit): up to 1.4 codes are left, where there were 4.0, but the
  part that depends on the previous input grew from 0.17 to 0.32 code. At
  fast_hot the difference went from 0.47 code (20.79 against 20.33, run h1) to 0.34 (21.01
  against 20.67, h1_final). The ramp bench at tt (build/sim/ramp_tt_fix) reads rest_error_mv -3.86, INL 0.013 mV,
  and slope 2.782 mV/ns (2.807 before, from the wider CN switch); the trim search still gives
  TRIM 14, g 0.9883, and the range bench F = 0 and 24 (build/sim/range_tt_fix). The ramp
  draws 187 uA, 30 uA more (stability bench's operating point). What is left: after short tracking, VRN still
  falls about 6 mV between SAMPLE's fall and PRE at tt, because the loop recovers slowly from
  the dump, and RAMPN's follower is 2 to 3 mV short of its rest. Tried and not kept: an 80 uA
  follower sink switched on during rest, mirrored from NB, pumped NB 15 mV up over four
  conversions (IB_TDC and IB_CMP moved with it). RUN ending with PRE in the logic gave the
  same 1.1 code as the ramp's own change. Open: holding CN from SAMPLE's fall to PRE, so that
  VRN's settling no longer counts (the ramp would need SAMPLE), or a VRN source that
  settles the dump within 5 ns; IB_CMP also differs by 5 mV at SAMPLE's fall after short
  tracking (comparator).

- **Full-scale gain 2.4% high.** The first top-bench run at tt, with VREF at 0.77 V, gave codes that
  grew 2.4% faster than the input: the comparator's input pair and the samplers add capacitance to
  the top plates beyond the plan's 0.5C, so each coarse step is smaller than 128 LSB. Fix: the
  whole-circuit benches set VREF to 0.789 V.
- **k in whole codes.** F0 and F1 from one TEST conversion each gave k = 15 where about 16.1 was
  expected, which leaves up to about 1 LSB at the ends of each coarse segment. Open: stepped TEST
  levels for fractional codes.
- **Overflow row at slow_cold.** The range bench converts at TRIM 8 with no trim search; at
  slow_cold g is about 1.2 there, so +21 LSB crosses before the last stage (F = 22). Open: the range
  bench should use the top bench's trim search.
- **Conversion longer than the period at slow_cold.** SAR (about 16 ns), the logic's delay chains
  (about 10 ns) and the TDC (28.6 ns to DONE) add up to about 55 ns. Open.

- **A cdac deck stops at tt.** The cdac bench's b23 deck at tt stopped with 'Timestep too
  small' at 294.619 ns, trouble with node xdut.sample, as in the two CI runs before (run
  `build/sim/cdac_tt`, schematic, before the logic's re-timing and the loop's acquisition mode).
  A copy of the deck that saved the sampler's, the comparator's input switches', the logic's
  end-of-conversion and the TDC's control nodes (`build/debug/x3`) stopped at the same instant:
  SAMPLE sat at 0 V with its flop steady, the samplers' gates and bootstrap nodes were quiet,
  and the only nodes moving were the delay line's last stage (X[23] at 0.42 V, TAP[23] at
  0.55 V rising, DB falling, DONE starting to rise), in conversion 4, in which the replica line
  runs (its edge near stage 50). The capture had fired long before (STOP high, SETB low); node
  O1 of the STOP/DONE gate sat at 0.33 V, held through a PMOS. On the merged design (the
  logic's re-timing, the ramp's helper sinks, the loop's acquisition mode) the same bench ran
  through (`build/sim/cdac2_tt`, coarse-step error 1.754 mV), but in the fresh-clone CI run of
  the commit "Pending: start-up met..." the top bench's sine deck of conversions 18 to 25 at tt
  stopped the same way at 488.558 ns, trouble with node clk, 3.6 ns after a CLK fall, in a
  conversion's fine phase; and the front-end bench's third deck at tt, on the TDC before the
  acquisition mode (`build/sim/fe2_tt`), stopped at 599.351 ns, trouble with node clr. A copy of
  that deck with the TDC's nodes saved (`build/debug/fe`) stopped at the same instant: CT_OUT had
  risen and the capture strobe STB had closed the latches about 1 ns before, and the only node
  moving was TAP[22], just starting to rise. In each stop the node named is a quiet input held at
  a rail by a kit cell, and the event is a delay-line stage switching after the capture. In the
  fresh-clone CI run of the commit "Fine phase: a 5-LSB pre-step..." two front-end decks stopped
  at 245.46 ns (fast_hot) and 246.25 ns (tt), trouble with node vrefl, the reference pin's node
  between its 50 ohm and 10 nH, which is the first node that ngspice checks. A copy of the
  fast_hot deck run alone with every node saved stopped at the same instant: TAP[13] was rising
  from 0.04 to 0.38 V after the capture, X[13] falling, and the capture latch's input-stack node
  LB[13], cut off from LN[13] by the strobe, was pulled from 0.71 to 0.52 V by MLN1[13]; nothing
  else moved by more than 0.08 V in the last 0.3 ns, and the last steps were 68 to 100 ps before
  the step collapsed. The same deck with reltol 4e-4, or with 1 pF on vrefl, ran past the instant
  (build/x3, not kept in the project). Cause not proven. A rerun at reltol 4e-4 of a deck that
  stops, tried in the benches' deck runner, finished both decks (fine error 0.218 / 0.223 LSB),
  but signoff voids a command bench that prints such a stop, as it should, so it was not kept.
  Fix: the front-end decks run at reltol 4e-4, tighter than the other whole-circuit decks' 5e-4;
  a stop in any whole-circuit deck still fails its bench. Open.

- **Over-range lost in the fine phase.** TEST conversions at the corner read codes on the line
  through the mid-range codes only for residues from -2.5 to +19.5 LSB at tt, -2 to beyond +20 at
  slow_cold and -3.5 to +18 at fast_hot, against -4 to +20. Causes: START lagged RUN by five kit
  delay cells (1.57 to 2.46 ns over the corners) against a CT delay of 1.75 to 2.16 ns, so the
  window moved with supply and temperature (a zero residue at F = 5, 4 and 7); the window opened
  0.3 to 1.0 ns after RUN, inside the ramp's first nanosecond, which the follower's lag and the
  pre-step's tail bend (0.41 mV over 24 LSB from the code 0|1 boundary at tt); and a residue just
  below zero, whose CT_OUT is high before PRE, had not turned it low by START, so the strobe,
  armed as a level, captured at once. The ramp bench had put PRE 4 ns before RUN and its window
  1.5 ns after RUN, and the top bench's TEST conversions at -8 and +21 LSB checked the clamps
  only. Fix: the TDC delays START by four stages of its own line on VBM, 4 Td held by the loop;
  START follows RUN by one short cell and RUN follows PRE by three cells; the pre-step caps grow
  from 2.75 to 3.12 um, so that -4 LSB crosses 1.1 to 1.4 ns into the ramp. In a fine-phase
  deck (samplers, C-DACs, comparator, ramp and TDC, PRE, RUN and START from kit cells as the logic
  makes them, TEST-like conversions at TRIM 26 / 50 / 6, build/design/run_*_v4_*, not kept in the
  project) every residue from -4 to +20 LSB lies within 0.75 code of its line at tt and slow_cold
  (zero residue at 4.04 and 3.53), and the ramp over 24 LSB from the 0|1 boundary, which now
  falls about 1.8 ns after RUN at every corner, is straight within 0.04 / 0.05 / 0.03 mV. The top
  bench at tt (build/sim/top_tt_v4) then reads 4.0 LSB of over-range on each side, the line
  3.924 + 0.9928 r, function 0.585 LSB and 0.777 mW. At fast_hot the TEST line sat 1.4 codes
  higher, because the ramp's helper sinks ran while tracking and stepped the ramp outputs after
  the sample (Ramp, outputs dragged up while tracking).
- **Over-range at slow_cold in the CI run.** The fresh-clone CI run of the commit "Pending: the run
  that the start-up figures come from" read 4.0 LSB below and 0.0 LSB above at slow_cold. Two
  causes. The bench's line ran through the fine positions where CT_OUT rose between the taps, but
  the latches take the code a little later, so at slow_cold every code sat 0.62 to 0.78 code
  above its position and +18 LSB read F = 22 against a line of 21.24. A line through the
  positions at the strobe's rise does not serve either: in a fine-phase deck the strobe reaches
  mid-supply 0.6 to 1.4 codes after the instant whose taps the latches hold. And -3 LSB read
  F = 0: lifted only 1 LSB above zero by the pre-step, CT_OUT turned low after the crossing or
  not at all (at slow_cold it was still at 0.41 V when the strobe armed); with RUN four cells
  after PRE (fine-phase deck at tt) it turned low 0.28 ns after the crossing and rose again 1.61
  ns after it, 0.29 ns sooner than after a settled low, so the code still read 0. Fix: the line of the fine position is moved
  by the capture's lag, the middle of the bounds that every conversion at the corner puts on it
  (F - position over the sine and TEST conversions, codes::capture_lag; 0.327 code with a spread
  of 0.978 on that CI run's slow_cold tables, which then read 4.0 LSB on each side); and the
  pre-step grows to 5 LSB (caps 3.49 um) while the TDC's start delay grows to five locked stages,
  so the window keeps its place and a residue 3 LSB below zero has CT_OUT low from 0.3 to 0.9 ns
  before its crossing (slow_cold, fast_hot). In the fine-phase deck (build/design/run_*_p5_*, not kept in the project)
  -3 LSB then reads F = 1 at every corner and -3.5 LSB turns CT_OUT low before the strobe arms.
  The conversion takes one Td (0.69 ns) longer.
- **Model's TDC armed after a cut START.** With the 3.2 ns start delay the model's strobe armed
  t_start after START even when RST_N had ended the conversion, and captured the next conversion
  at once (4 failures in the logic bench's reset cases). Fix: it arms only if START is still high.

## Benches

- An ngspice `.measure` cannot take another measure's result in `at=` or in a braced `param=`; the
  trim search measures at fixed times and computes the slope in the script.
- **Error lines passed the log check.** The whole-circuit benches' check for ngspice errors used
  `\b`, which is a backspace in Tcl's regular expressions, so `Error: no such vector` went through and
  the bench failed later on a missing table. Fix: `\y`, and unit tests of the check.
- **Tables written into the project's root.** ngspice runs in the project's root, so `wrdata` with a
  bare file name wrote there, and two benches could overwrite each other's table. Fix: full paths.
- `v(a,b)` cannot be used in a `find` measure or in a control-block `meas`; differences are made with
  `let` first or measured one node at a time.
- **The front-end bench stopped on an overflow.** Its first run at slow_cold, on the ramp with
  40 uA follower sinks (run `build/sim/fe_sc`, schematic), read the residue before PRE 57.9 mV
  (29.7 LSB) for C = 1 after the same input with 5.3 ns of tracking, against 5.7 mV (ideal 3.75
  LSB, 7.3 mV) for that input after the 60 ns of the reset; C = 2 after C = 30 read 66.5 mV, and
  C = 30 after C = 1 -4.3 mV against 17.1 mV. The ramp never crossed for the low codes, and the
  bench stopped on the first conversion without a CT_OUT rise, so it printed no figure. Fix: an
  underflow or overflow is counted (`out_of_range`) and its position taken at the range's end,
  the least that it can be off; the line is fitted through the conversions inside the range.
- **Front-end conversions past the fine range at slow_cold.** In the fresh-clone CI run of the
  commit "README: the sampler SFDR rows..." (schematic) the bench at slow_cold read 20.5 fine
  positions a coarse step and put the residues 13.75 and 14.25 LSB past the last tap
  (out_of_range = 2); one of them, taken at the range's end, set the figure, 0.449 LSB, which is
  therefore a lower bound. Cause: the bench converts at TRIM 22 at every corner, whose g at
  slow_cold is 0.78, not at the corner's trim found at 1.2 V and 27 C (51 in the top bench).
  Fix, not made yet: the trim search of the top bench before the front-end decks (pending
  frontend_trim).

## Whole-circuit decks simulated twice
Cause: the command benches' decks held a `.tran` line and a `.control` block with `run`,
`linearize` and `wrdata`; under `ngspice -b` the deck's analysis line runs again after the
block, so every top, cdac and range deck simulated twice (two 'Initial Transient Solution'
lines in each log); the sampler deck had the same pair.
Fix: the one transient is a `tran` command inside `.control`, with no `.tran` line, and the
command benches fail a run whose log holds a number of transient analyses other than the
one they asked for (spice helper tests).
Second failure, in the first fresh-clone CI run of that fix: every top deck stopped on
"measure i_vdda: no such vector as 'i(vdda)'". After a `tran` command, `linearize`
evaluates the deck's `.measure` lines again on its new plot, which held only the saved
node voltages. Fix: linearize keeps the supply currents as well; a two-conversion deck
at tt then printed i_vdda and i_vref from one analysis.

## Whole-circuit simulation cost
- **Cheaper solver settings moved codes.** On the short deck of `scripts/deck_cost.tcl` at tt
  (reset and four conversions), trap at reltol 1e-3 (-42% CPU), chgtol 1e-13 (-32%), trap at
  5e-4 (-28%) and gear at 1e-3 (-23%) each raised F of the -0.13 V conversion by one or two codes,
  and a 1 ns largest step (-2%) moved its fine position by 0.3 code; looser abstol and vntol saved
  nothing; a 0.2 ns largest step, the sparse solver, gmin 1e-10, maxord 3 and itl4 15 or 30 saved
  nothing either (the last two left every step as it was: all 1,438 rejected points are
  truncation-error rejections). Cause: the steps follow the truncation error of the small charges
  (with chgtol 1e-13 nearly every step is the 0.1 ns largest one), and the -0.13 V conversion's
  residue before the pre-step moves with them: 0.8 mV (0.4 LSB) between reltol 5e-4 and 1e-4 and
  4.5 mV with trap at 1e-3, against at most 0.7 mV for the other three conversions. Its input lies
  near a coarse boundary (C = 12, F = 3 for an ideal 189.4), most likely a close last decision
  whose timing sets the charge left on the top plates; the logic's delay cells also move RUN by
  0.2 to 0.6 ns. Gear at reltol 1e-4 moves that fine position by 0.44 code from today's 5e-4, with
  the same codes, so today's codes are not converged to 0.05 code either. Fix: none; the decks
  keep gear, reltol 5e-4 and KLU, and the run-time budget stays open (pending, top_run_time).
- **Ramp bench past signoff's time limit.** With PRE, RUN and START from kit cells, the comparator
  and the TDC at an in-deck lock search, the ramp bench takes 590 to 780 CPU s a corner alone; in
  the fresh-clone CI run of the commit "Fine phase: a 5-LSB pre-step..." it ran beside 15 to 20
  other processes and signoff stopped it at 30 minutes at every corner, so its rows had no value.
  Fix: its bench sets 60 minutes; the CI's time stays open (pending, top_run_time).
- **Ramp bench's slowest trim code ran out of time.** With the 5-LSB pre-step the top plates at
  TRIM 0 at slow_cold crossed zero 36.1 ns after RUN, and CT_OUT had not risen by the end of the
  62 ns transient (`signoff sim`, build/sim/ramp_p5_ss). Fix: PRE is held to 64 ns and the trim
  runs go to 66 ns (the nominal run to 72 ns); at every corner the bench then reads INL 0.012 /
  0.030 / 0.023 mV (build/sim/ramp_p6_*).
