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
  clamp biased from a replica follower brought RAMPN back only to within 23 mV after 4 ns. A rest-only
  3x follower copy on PG and NB pushed the bias into a second operating point (PG at 0.18 V, 1.4 mA).
  Open: see signoff/pending.

## Comparator

- **Cascode at ff 85 C.** A plain resistor load left the preamp's cascode in triode and the gain fell
  to 1.9. Fix: NMOS sinks take 20 uA of the load current, so the outputs sit at 0.26 V.
- **CT systematic offset.** An inverter slicing the second CT stage tripped about 150 mV above the
  mirror level, 0.85 mV at the input. Fix: an NMOS slicer at half the mirror device's size, fed half
  its current, trips at the mirror level.
- **Latch at slow_cold.** With small cross-coupled devices the latch never resolved 1 mV within
  0.8 ns. Fix: cross-coupled devices and tail doubled.

## Benches

- An ngspice `.measure` cannot take another measure's result in `at=` or in a braced `param=`; the
  trim search measures at fixed times and computes the slope in the script.
- `v(a,b)` cannot be used in a `find` measure or in a control-block `meas`; differences are made with
  `let` first or measured one node at a time.
