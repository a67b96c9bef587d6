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
  30 ns into the ramp, past the 23 ns window (open).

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
  as a share of VDDA, and the starving current grows 1 to 2% faster than VDDA. Fix: the delay-locked
  loop on a 72-stage replica holds Td to the clock (tdc bench, td_drift_pct).
- **Clear pulse too short.** The TDC needs 1.2 ns (tt) to 1.8 ns (slow_cold) to clear, and the
  first control logic cleared it for two delay cells (0.7 ns). Fix: the logic's TDC_CLR lasts six
  delay cells, while the SAR registers keep their own two-cell clear.
- **Operating point at slow_cold** did not converge (every node NaN). Workaround: `rshunt=1e12` in
  the whole-circuit decks; the cause is not found.
- **Local symbols.** With the kit's xschemrc, xschem does not find symbols beside the schematic.
  Fix: one flat schematic with 24-wide device arrays.
- **DLL pump gain about 2 per update.** With a 30 uA pump on a 0.3 pF loop node and a 5 kohm
  replica feed, the replica's bias node carried only about 1.2 pF (the starve gates hold far less
  than first estimated), each update corrected about twice the error, and from the preset the
  replica's phase error alternated and grew: -1.0, +4.0, -4.0, +6.0, -5.0, +6.9 ns (tt). Fix: 6 uA
  pump, 1 pF loop node, 21 kohm replica feed, 3 pF on the main line's node.
- **DLL bench cost.** 2 us of the cell with the DLL at a 50 ps maximum step cost 1,600 CPU s at tt
  (about 5 ms a Newton iteration over about 1,000 PSP devices). Fix: a 1 ns maximum step (edges are
  held by the truncation-error control), the loop node and both bias nodes held at the lock point
  for the first nanosecond, and 260 ns a corner and 256 ns at 1.2 V 27 C.
- **Split read from the settling period.** The first period after the held nodes are released read
  0.70% slower than the three after it, which agreed within 0.07% (tt). Fix: Td and the split come
  from periods 1 to 4.
- **Bench device on VBR broke the ramp's loop reading.** In the stability deck, a bench copy of the
  starve device with its gate on the TDC's VBR made the ramp's RF-broken bias loop read a gain above
  1 up to 10 GHz (phase margin -180 deg); each of the three DLL bench parts alone did not. Cause not
  found. Fix: the bench device takes the lock voltage from its own source.
- **Delayed phase in the margin search.** The DLL's half-update delay makes the loop phase reach
  -3,600 deg at 100 MHz, beyond the 1,000 deg offset that masks points below unity gain, and the
  margin read -2,548 deg. Fix: a 1e6 deg offset.
- **Operating point at slow_cold with the DLL** fails again (VDDA NaN, gmin and source stepping and
  the transient start all fail) with `rshunt=1e12`, with or without the held bias nodes, the preset
  resistor or the preset diode. Open: the tdc bench has no slow_cold figure.

## Whole converter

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
