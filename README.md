# Thrumel

Thrumel is a 9-bit, 20 MS/s element-level ADC IP on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, 0 to
85 C), one converter per transducer element of a transesophageal 3D echo probe. Full scale is
1.0 Vppd, and the inputs' common mode is 0.35 V, the value at which every row was measured: at
0.45 V and 1.08 V the preamplifier's PMOS tail leaves saturation (design review, R4), so the
usual mid-supply 0.6 V is outside the design. A 5-bit monotonic SAR finds the coarse code on a bootstrapped, top-plate-sampled C-DAC,
and the residue is resolved into 4 fine bits by a ramp injected into the C-DAC and a 24-stage
delay-line TDC, with 4 LSB of over-range on each side. One preamplifier feeds both the SAR's
dynamic latch and the ramp phase's continuous-time stages, so only the two second stages' offsets
differ between the coarse and the fine decision.

```
 VINP -[sampler]-+-TOPP-[cdac P]--RAMPP--+          +--------- ramp ----------+
                 |                        |          | VREF/R bias, cascoded    |
 VINN -[sampler]-+-TOPN-[cdac N]--RAMPN--+<---------| mirrors + TRIM, ramp caps|
                 |                                   | NMOS followers           |
                 |                                   +---IB_CMP---IB_TDC-------+
                 +--> [comparator] --VALID,OUTP--> [thrumel_ctrl] --DOUT_C,DOUT_F,DRDY
                       preamp -> latch                ^   |  SAMPLE LATCH_CLK DP DN
                              -> CT stages --CT_OUT-+ |   |  FLIP PRE RUN START TDC_CLR
                                                    | |   v
                                                    +-STOP-> [tdc] --Q[23:0],DONE-->
```

## Results

Every figure below is from the schematic (leaf cells as transistors with estimated wire loads,
the logic as its synthesised netlist on the kit's cells); nothing is drawn or extracted yet.
Except the ramp and front-end rows, they come from one CI run (`.ci/run`, `signoff run
signoff/thrumel.toml`) on a fresh clone of the commit "Fine phase: a 5-LSB pre-step and five
locked start stages...", with an empty HOME on 8 cores, in 71.7 minutes. In that run the ramp
bench ran past signoff's 30-minute limit at every corner and two front-end decks stopped with
'Timestep too small' (at tt and fast_hot); the ramp's and the front end's figures come from
`signoff sim` at each corner (runs `build/sim/ramp_p6_CORNER` and `build/sim/fe_p6_CORNER`) on
the commit "Ramp and front-end benches...", whose ramp bench holds PRE until the slowest trim
code has crossed and whose front-end decks run at reltol 4e-4. The top
bench trims at 1.2 V and 27 C with each corner's process and converts with TRIM, F0 and k frozen.

| row | limit | tt | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| sampler SFDR, 19/64 fs, 0.8 Vppd, on the sampler bench: ramp inputs held at 0.6 V through 200 ohm, C-DAC bits still, 15 ns of tracking, not the converter's own sampled values | >= 62 dB | 85.39 | 84.58 | 88.05 | sampler |
| ramp INL over 24 LSB from the TDC's code 0\|1 boundary | <= 0.3 mV | 0.012 | 0.030 | 0.023 | ramp |
| window start after RUN, pre-step at RUN | | 2.48 ns, 7.85 mV | 2.36 ns, 7.86 mV | 2.56 ns, 8.08 mV | ramp |
| ramp slope drift to the corner's supply and temperature, on the ramp bench's C-DAC stand-in with the comparator on its top plates, without the samplers | -1.5 .. 1.5 % | 0 | 0.66 | 0.69 | ramp |
| ramp trim search over R x C -18..+24%, g of the chosen codes | 0.985 .. 1.000 | 0.9877 .. 0.9965 | 0.9878 .. 0.9974 | 0.9876 .. 0.9968 | ramp |
| stability, smallest phase margin | >= 45 deg | 48.7 | 50.1 | 54.8 | stability |
| start-up, bias within 2% and the loop locked | <= 1000 ns | 365 | 509 | **1900** (not locked from 0) | startup |
| TDC stage delay drift from 1.2 V 27 C (locked) | -1 .. 1 % | -0.006 | -0.18 | +0.17 | tdc |
| TDC split of conversions | <= 0.2 % | 0.062 | 0.049 | 0.103 | tdc |
| comparator offset difference sigma, 30 samples | <= 1.0 mV | 0.949 | | fails | comparator |
| comparator CT delay | <= 1.5 ns (tt), <= 2.0 ns | **1.99** | **2.04** | **2.10** | comparator |
| preamp gain (plan >= 14) | | 15.2 | 19.3 | 9.8 | comparator |
| residue nonlinearity | <= 0.3 LSB | 0.035 | 0.028 | 0.039 | residue |
| fine position off its line, coarse codes 1 to 30, 7.5 ns of tracking, TRIM 22 at every corner | <= 1.0 LSB | 0.224 | 0.449, a lower bound: 2 of 30 past the fine range | 0.225 | frontend |
| coarse-step error | <= 7.8 mV | 0.658 | 0.735 | 1.728 | cdac |
| TRIM and g at 1.2 V 27 C | 0.985 .. 1.000 | 27, 0.9890 | 51, 0.9908 | 7, 0.9911 | top |
| F0, k (TEST at 1.2 V 27 C, to a fraction) | | 3.78, 16.06 | 3.85, 16.11 | 3.69, 16.02 | top |
| function, worst code error after correction | <= 1.5 LSB | 0.612 | 0.861 | 0.589 | top |
| codes against the held top-plate value, worst | | 1.49 | 1.34 | 1.52 | top |
| sine fit of the codes: rms residual, SINAD | | 0.29 LSB, 54.0 dB | 0.27 LSB, 54.6 dB | 0.28 LSB, 54.3 dB | top |
| sine fit of the held top-plate values: gain, rms residual, H2 | | -0.08%, 0.007, 0.003 LSB | -0.20%, 0.057, 0.044 LSB | -0.01%, 0.004, 0.001 LSB | top |
| conversions missed or out of 1..23 | 0 | 0 | 0 | 0 | top |
| underflow (TEST at -8 LSB), overflow (TEST at +21 LSB) | F = 0, F = 24 | 0, 24 | 0, 24 | 0, 24 | top |
| over-range below 0 and above 16 LSB, TEST at the corner | >= 4 LSB each | 4.0, 4.0 | 4.0, 4.0 | 4.0, 4.0 | top |
| line of the code in the residue, capture lag | | 4.044 + 0.9982 r, 0.236 | 4.024 + 0.9991 r, 0.381 | 4.108 + 0.9929 r, 0.206 | top |
| longest conversion, shortest tracking | | 35.4, 14.2 ns | 42.9, 6.4 ns | 32.0, 17.8 ns | top |
| power, logic included | <= 0.8 mW (tt) | 0.772 | 0.617 | 0.997 | top |
| logic bench failures, outputs unknown after reset | 0, 0 | 0, 0 | | | logic (Icarus) |
| routing violations, worst slack (slow and fast, 5% derate) | 0, >= 0 ns | 0, 0.073 | | | flow (stock ORFS flow) |

Bold figures miss their row and stand in `signoff/pending`. Over-range: TEST conversions at the
corner from -8 to +21 LSB read every code within 0.14 code of the line of the code at each
corner, except where the line leaves 0 to 24: -3.5 LSB reads F = 0 on a line of 0.53 to 0.63,
and -8 and +21 LSB read the clamps. The line is the straight line through the fine positions
(where CT_OUT rose between the taps) at 0, 8 and 16 LSB, moved by the capture's lag, the middle
of the bounds that every conversion at the corner puts on F minus its position. At slow_cold the
converter now leaves 6.4 ns to track, under the 7.5 ns that the front-end bench gives; the held
top-plate values there fit a sine to 0.057 LSB rms. The model's rows are not built.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at four corners of
`benches/crossings.toml` where process, supply, temperature and the passives pull apart:
ss_low_cold (ss, 1.08 V, 0 C, passives typical), ff_low_hot (ff, 1.08 V, 85 C, passives typical),
ss_passives_bcs (ss, 1.08 V, 0 C, resistors and capacitors bcs) and ff_passives_wcs (ff, 1.32 V,
85 C, resistors and capacitors wcs). The figures below are from the schematic, `signoff sim
benches/crossings.toml BENCH --corner CORNER`, run by hand on the commits "Crossings: a
configuration..." (sampler, ramp) and "Merge branch 'cmp'" (comparator), with the rows of
signoff/thrumel.toml beside them.

| figure | row | ss_low_cold | ff_low_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| sampler SFDR (sampler bench: ramp inputs at rest, bits still, 15 ns of tracking) | >= 62 dB | 84.3 | 86.3 | 83.8 | 89.4 |
| ramp INL | <= 0.3 mV | 0.015 | 0.030 | 0.009 | 0.020 |
| ramp slope drift | -1.5 .. 1.5 % | 0.76 | 0.03 | 0.72 | -0.17 |
| ramp trim search, g of the chosen codes | 0.985 .. 1.000 | 0.9874 .. 0.9977 | 0.9864 .. 0.9981 | 0.9877 .. 0.9969 | 0.9869 .. 0.9972 |
| comparator offset difference (nominal part) | | 0.035 mV | -0.094 mV | 0.040 mV | -0.259 mV |
| comparator CT delay | <= 2.0 ns | 2.04 | 2.16 | 2.05 | 2.21 |
| preamp gain (plan: >= 14) | | 17.0 | 10.2 | 14.7 | 9.3 |

The stability, startup and tdc benches, which hold the TDC's delay-locked loop and the ramp's
faster VRN follower, ran at the crossings on the commit "Merge branch 'hist'":

| figure | row | ss_low_cold | ff_low_hot | ss_passives_bcs | ff_passives_wcs |
|---|---|---|---|---|---|
| stability, smallest phase margin (the ramp's VRN loop) | >= 45 deg | 47.8 | 61.1 | **44.5** | 60.1 |
| DLL phase margin | | 87.6 | 92.6 | 86.8 | 89.4 |
| start-up, bias within 2% | <= 1000 ns | 1417 | 1555 | 1553 | 1369 |
| TDC stage delay at test / drift to the crossing | -1 .. 1 % | 0.6956 ns / -0.18 | 0.6977 ns / -0.10 | 0.6955 ns / -0.16 | 0.6978 ns / +0.04 |
| TDC split of conversions | <= 0.2 % | **0.213** | 0.014 | 0.066 | 0.023 |

Every block worked at every crossing. Three figures missed there: the CT delay at both fast
crossings, as at the corners (ct_delay); the ramp's VRN loop at ss with fast passives, 44.5
degrees against 45, which reads 45.03 degrees with the ramp's helper sinks (stability bench at
that crossing, `signoff sim`); and the TDC's split at ss_low_cold, 0.213% against 0.2%
(crossing_tdc_split). The crossings were not run again with the ramp's helper sinks, the loop's
acquisition mode or the front-end bench, except that one stability run. The start-up time misses its row at every crossing, as at
the corners, because the loop's cold-start lock takes 1,350 to 1,420 ns (thrumel:spec:startup,
tdc_dll). The preamp's gain falls below the plan's 14 with fast transistors and heat, as at
fast_hot. CPU time: sampler and ramp together 119 to 125 s a crossing, the comparator 59 to 64 s,
and stability, startup and tdc together 1,660 to 1,870 s a crossing.

## Building and testing

    make          # netlists, logic synthesis, and a few TEST conversions at tt with their progress
    make test     # measurement unit tests, then `signoff run` on every configuration in signoff/

`.ci/run` installs what these need and calls `make test`.

Test inputs the project writes are in `tests/cases/`: `ramp_trim_worst.txt` holds the R x C
deviation at which the ramp bench's trim search lands farthest from g = 0.9925.

The project's sign-off is `signoff`, a tested command installed on the machine; the project
needs it and does not copy or wrap it. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

Each whole-circuit deck runs its one transient from `.control`, and the benches fail a log with
any other number of transient analyses. Every whole-circuit bench finds the TDC loop's lock
point by short replica-only runs and starts its decks there. The top bench locks once at test
conditions and once at the corner (once at tt, which is at test conditions), runs the trim
search at 1.2 V and 27 C (codes 0 and 63, then the two codes nearest g = 0.9925), then at once a
TEST deck at test conditions, four sine decks of nine conversions (a warm-up and eight of the
sequence) and a deck of TEST conversions beyond both ends of the fine range at the corner. The
coarse-step row names the cdac bench, and benches share no results, so the cdac bench keeps one
lock run a corner of its own (no trim; its residues do not depend on it). The front-end bench
locks once a corner and runs three decks of ten conversions under ideal SAR codes. The range
bench, which CI no longer runs, is the short conversion of `make`, on `benches/conversion.toml`.
In the CI run of the Results the whole `.ci/run` took 71.7 minutes on 8 cores and 555 CPU
minutes (user and system time of it and every process under it, GNU time), with 15 to 20
processes running most of the time, against the plan's 30 minutes and 200 CPU minutes. ngspice
logged 2,417 to 2,931 s of analysis time for each of the top bench's sine decks and up to 1,694 s
for a cdac deck there; with so many runs at once these are nearer elapsed than CPU time. The
fresh-clone CI run of the commit "README: the sampler SFDR rows...", whose ramp bench runs to
66 and 72 ns and whose front-end decks run at reltol 4e-4, took 88.3 minutes and 697 CPU minutes; its
top bench's sine decks logged 2,509 to 3,162 s each, the ramp bench's long transient 1,455 to
1,839 s and each front-end deck 1,011 to 1,187 s. A
whole-circuit deck that stops with 'Timestep too small' fails its bench (design failures, Whole
converter); the front-end decks run at reltol 4e-4 for that reason, the others at 5e-4.
The ramp bench takes 590 to 780 CPU s a corner alone and may take 60 minutes in CI. The top bench
at tt alone (`build/sim/top_tt_before`, 8 to 10
processes on the machine) logged 1,537 to 1,583 s for each sine deck of about 15,000 points,
312 s for the TEST deck, 387 s for the range deck, 74 s for its one lock run and 47 to 68 s for
each trim deck. No run was timed on two cores.

Simulation cost of the whole-circuit decks, from the schematic. Every whole-circuit deck logs
ngspice's `rusage all` (timepoints, rejected points, iterations, analysis time in CPU seconds),
and `scripts/deck_cost.tcl` runs a short deck (60 ns of reset, a TEST conversion at 0, conversions
at +0.2 V and -0.13 V, a TEST conversion at +16 LSB, the top bench's saved vectors) under given
settings, in run folders `build/cost/CORNER` (one thread a run, two runs at once, 3 to 8 busy
cores). Today's settings (gear from signoff, reltol 5e-4, KLU, rshunt 1e12, 0.1 ns step with its
default largest step) took 292 CPU s at tt (4,641 points, 1,438 rejected, 26,731 iterations), 232
s at slow_cold and 350 s at fast_hot, about 73 CPU s a conversion at tt; 92% of it is the devices'
evaluation. Of the 2,040 MOS in a deck the logic's synthesised netlist holds 1,278 (63%), the TDC
423, the ramp 156, the C-DACs 60, the comparator 43, the samplers 22 and the bench's pin cells 58.
Quiet spans, the 60 ns of reset among them, run at the 0.1 ns largest step; the SAR decisions take
about 28 points a ns, the ramp and TDC 14 to 21. Each deck runs one transient ('Initial Transient
Solution' once in every log of the CI run); 6% of the points lie within 0.3 ns after a source
edge; the TRIM pins are DC. A point costs 63 CPU ms here and 138 ms in the CI run's sine decks,
where the top bench's three corners ran 15 decks at once on 8 cores. Settings tried on the short
deck (CPU s; codes and fine positions against today's; a setting that moved a code at tt was not
run at the other corners):

| settings (changes to today's) | tt | slow_cold | fast_hot |
|---|---|---|---|
| none: gear, reltol 5e-4, KLU (kept) | 292 | 232; the +0.2 V conversion overruns its period and the next is lost | 350 |
| reltol 1e-4 (signoff's block benches) | 570, same codes; fine position 0.44 code lower at -0.13 V | | 636, same codes; up to +0.13 code |
| trap, reltol 1e-3 | 170, F 3 -> 5 at -0.13 V | | |
| chgtol 1e-13 | 198, F 3 -> 4 at -0.13 V | | |
| trap | 210, F 3 -> 4 at -0.13 V | | |
| reltol 1e-3 | 224, F 3 -> 4 at -0.13 V | | |
| largest step 1 ns | 286, same codes; fine position 0.30 code lower at -0.13 V | | |
| abstol 1e-10, vntol 1e-5 | 291, same codes; within 0.013 code | | |
| largest step 0.2 ns | 311, same codes; within 0.057 code | | |
| sparse in place of KLU | 381, same codes; within 0.010 code | | |
| maxord 3 | 283, the same steps | | |
| itl4 15 / 30 | 288 / 284, the same steps (every rejection is a truncation-error one) | | |
| gmin 1e-10 | 284, same codes; within 0.011 code | | |

No setting that saves time keeps the codes: the -0.13 V conversion's residue, near a coarse
boundary, moves with the step control (design failures, Whole-circuit simulation cost), so today's
settings stay. The same deck repeats its CPU time within about 3%. The range bench at tt gave the
same figures as before (TRIM 14, g 0.9967, F 0 and 24) with the same 3,234 timepoints; its decks
took 205 CPU s (range) and 19 to 25 s (trim) in `build/sim/range_tt_cost`, against 181 s and 20 to
21 s wall, one core each, in the main checkout's run `build/sim/range_tt` before. The cdac bench
at tt gave the same figures (coarse-step error 0 mV, VREF droop 10.765 mV, bottom plates 0.047 mV)
and the same tables; its decks took 412 s (msb) and 419 s (b23) in `build/sim/cdac_tt_cost`,
against 398 s wall each in its `build/sim/cdac_tt` before: about 83 CPU s a conversion, 68 s in
the range deck, against 72 s (1.2 minutes) allowed. The top bench's sine deck of conversions 2 to
9 from the second CI run, rerun at tt with `rusage all` beside one other run
(`build/cost/top_tt`), took 793 CPU s for the same 10,672 points (3,992 rejected) that cost 1,468
s in the CI run: 88 CPU s (1.5 minutes) for each of its nine conversions.

## Blocks

| cell | file | ports |
|---|---|---|
| sampler | design/sampler.sch | VIN TOP SAMPLE VDDA VSSA |
| cdac | design/cdac.sch | TOP D[3:0] FLIP RAMP VREF VDDA VSSA |
| comparator | design/comparator.sch | INP INN LATCH_CLK SAMPLE OUTP OUTN VALID CT_OUT IB VDDA VSSA |
| ramp | design/ramp.sch | VREF PRE RUN SAMPLE TRIM[5:0] RAMPP RAMPN IB_CMP IB_TDC VDDA VSSA |
| tdc | design/tdc.sch | START STOP DONE CLR CLK Q[23:0] IB_TDC VDDA VSSA VDDD |
| thrumel_ctrl | rtl/thrumel_ctrl.sv | CLK RST_N TEST VALID CMP DONE Q[23:0] -> SAMPLE LATCH_CLK DP[3:0] DN[3:0] FLIP PRE RUN START TDC_CLR DOUT_C[4:0] DOUT_F[4:0] DRDY |
| thrumel | spice/thrumel.spice | VDDA VSSA VDDD VSSD VREF VINP VINN CLK RST_N TEST TRIM[5:0] DOUT_C[4:0] DOUT_F[4:0] DRDY |

Six ports differ from the plan. The logic has no CT_OUT input, because the comparator's CT_OUT
goes straight to the TDC's STOP and the logic never needs it. The logic has a START output, RUN
behind one short kit delay cell, which the TDC delays by five locked stages to stand in for the
comparator's continuous-time delay on the line's start. The P side's FLIP pin is tied low in the top level,
because only the N side's flip cap ever switches. The comparator takes SAMPLE: while the top
plates track, two NMOS switches part its input pair from them and each gate rests at its own
drain, so the pair's gate charge, which depends on both inputs, is not sampled with the input
(design failures, Comparator); a 42 fF MIM cap on each input keeps the sampled capacitance that
full scale was set with at VREF 0.789 V. The ramp takes SAMPLE too: while the top plates track,
a helper sink on each output pulls down a rise that the input's swing drags through the 8 ramp
units. A PMOS pair compares the output with a replica of its own rest (one follower finger over
one sink finger) and drives the helper's gate only when the output stands about 40 mV above it,
so at rest both helpers idle below 1.1 uA and the outputs do not step when SAMPLE falls (design
failures, Ramp); outside tracking the outputs are the followers over their 40 uA sinks.

The TDC holds its stage delay to the clock with a delay-locked loop: a 72-stage replica of the
main line's stages, launched by a CLK rising edge every fourth period and compared with the next
rising edge by a detector that is reset at each launch and counts a missing replica edge as UP,
drives a charge pump on the loop node VC; the main line and the replica take their starving bias
from their own MIM-decoupled nodes (VBM, VBR) fed from VC through kit resistors, and each replica
tap is loaded by one kit device. At power-up a preset pulls VC to a VDDA/R_d diode bias until
its timer (1 uA from IB_TDC into 0.8 pF) has charged; then, until a second timer (1 uA into
1.4 pF, held at 0 by the preset) has charged, the loop acquires: the replica is launched every
second period, the detector is reset while the launch flop and CLK are both low (the half period
before each launch), a second pump of 18 uA joins the 6 uA one, and a transmission gate across
the main line's feed puts VBM on VC. After that the loop tracks with the launch every fourth
period. The whole-circuit benches find the lock point at test conditions and at the corner by
short replica-only runs and hold the loop's nodes there for the operating point and the first
nanosecond, with both timers charged (design failures, TDC).

The comparator is one preamplifier of two resistively loaded stages (a PMOS pair of 40/0.13 um at
150 uA into 4.27 kohm, then a PMOS pair of 12/0.13 um at 60 uA into 10 kohm), each stage's outputs
shorted by an NMOS while VALID is high, so the preamp is equalised from each decision until the
latch resets; the second stage feeds a StrongARM latch (input pair 3/0.3 um) and a 30 uA CT stage
with a replica-trip slicer to CT_OUT.

The ramp's trim is 6 bits (TRIM[5:0]) of 1% of the nominal current each: a base device on the
master's length and finger width carries 78% and 63 unit devices of 0.5/10 um, switched in
binary groups of 1 to 32, carry the rest, so code 0 is -22%, code 63 +41% and code 22 is nominal
(2.807 mV/ns at tt, g = 0.997 with Td = 0.694 ns). The ramp bench takes the ramp current of all 64
codes from one DC sweep and scales it by the transient slope at code 22; the transient slopes at
codes 0 and 63 agree with that within 0.08% at every corner (a one-off tt run of this schematic
with transients at codes 0, 1, 31, 32, 62 and 63 agreed within 0.062%, and its transient carry
steps 0-1, 31-32 and 62-63 were 1.003%, 0.989% and 1.004%), and every single-code step lies
between 0.94% and 1.05% of the nominal slope; a run whose model misses by more than 0.5% fails. The trim search refers each corner's curve to tt's R x C,
which it measures on a copy of R0 and one ramp-cap unit, before sweeping -18% to +24%.

The ramp's followers are both NMOS followers, where the plan had a PMOS follower on the rising N
ramp. The SAR steps pull both top plates, and with them both ramp outputs, downward, and a PMOS
follower cannot pull its output back up; an NMOS follower does so with a large current.

## Conversion

A CLK rising edge ends tracking. SAMPLE, from a kept kit inverter, opens the switches; the logic
clears the SAR registers meanwhile, clears the TDC for about 2 ns, and runs five self-timed
decisions, the first one delay cell after the start. In each, the comparator's latch fires,
VALID (delayed by one kit delay cell) clocks OUTP into its register through one kept gate and
switches the higher side's cap down while the preamp is equalised, and a settling delay holds
the latch phase until the C-DAC has settled (one long cell, one long and one middle cell after
the MSB and 4C steps before decisions 2 and 3). The delay acts only on that edge, so after VALID
falls the preamp gets one cell of recovery before the latch fires again, through the one kept
gate that drives LATCH_CLK. After the fifth decision the N side's flip cap goes down when
INP < INN, which leaves a residue of 0 to 16 LSB. PRE follows the last decision by one cell and
applies the ramp's pre-step, RUN starts the ramps three cells later, and START follows RUN by one
short cell. The TDC delays START by five stages of its own line, which the loop holds at 5 Td
(3.47 ns) as it holds Td, before it launches the line and arms its strobe. That delay and the
comparator's continuous-time delay (1.8 to 2.0 ns) hardly move with supply and temperature, so
the window keeps its place against the ramp at every corner. The pre-step is 4 LSB of
over-range plus one Td of ramp and the ramp's first nanosecond (7.85 mV, 4.0 LSB, at RUN at tt,
still rising), so a residue 4 LSB below zero crosses after the ramp's starting bend (the
follower's lag and the pre-step's tail), and one 3 LSB below zero turns CT_OUT low 0.3 to 0.9 ns
before its crossing (fine-phase deck at slow_cold and fast_hot), so that its code lies on the
line at every corner. The comparator's
CT_OUT stops the line when the ramp crosses; DONE, the last tap, forces the capture when it never
does. The
conversion ends on DONE, the coarse code (DOUT_C) and the thermometer code (DOUT_F, 0 to 24)
are held, DRDY rises one cell later, and the converter tracks until the next edge. While it
tracks, the ramp's helper sinks pull down either output that the input's swing drags up through
the 8 ramp units, so both are at rest when SAMPLE falls. TEST and RST_N's release are read at the
edge that starts a conversion: a change in mid-conversion takes effect at the next one, and a
conversion cut by RST_N gives no DRDY.

With TEST high, the decisions and the flip are skipped and both 8C caps switch at once, and the
ramp starts after the TDC's clear, when that common-mode step has settled, so the fine stage converts the input itself at the usual ramp-phase common mode. A TEST conversion at 0
and one at 31.25 mV give F0 and k = F1 - F0 fine codes per coarse step, each to a fraction of a
code: the top bench reads where CT_OUT rose between its two neighbouring taps, the information
that a tester's 8 input steps over one code give. The output is
corrected downstream as D = 16 C + round(16 (F - floor(F0)) / k) - round(16 (F0 - floor(F0)) / k).
The top bench finds TRIM, F0 and k at 1.2 V and 27 C, as a tester would, and keeps them for the
corner's own supply and temperature.

## Files

| folder | contents |
|---|---|
| design/ | xschem leaf cells |
| spice/ | the top level |
| rtl/ | the control logic |
| model/ | the real-number SystemVerilog model around the control logic |
| benches/ | ngspice decks of the block benches, the Tcl command benches (top, cdac, frontend, range, the sampler's SFDR), the crossings' configuration and the short conversion's for `make` |
| scripts/ | Tcl: synthesis, netlist writing, deck and measurement libraries, with tcltest tests in scripts/tests |
| tests/logic/ | the logic's self-checking bench and reset test |
| flow/ | the kit's stock OpenROAD flow on the control logic |
| signoff/ | the configuration, the locked limits' copy and the pending list |
| doc/ | design review, design failures |

## Tools

ngspice 45, xschem, Yosys (with read_slang), Icarus Verilog, OpenROAD-flow-scripts, tclsh 8.6
with tcllib (math::fourier, json, tcltest) and `signoff`, with the IHP SG13G2 kit under
`PDK_ROOT`.
