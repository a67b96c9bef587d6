Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and got only the
requirements and the plan. Each finding below was worked as a concrete failing case; the plan was
then fixed. A second reading of the plan and the specification, with nothing simulated, added the
cases S1 to S5. The last column names the run that covers each case, or says plainly that none
does yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - A fine gain g of 1.08 gives fewer than 512 codes; codes merge or vanish at coarse
       boundaries and a one-code model difference exceeds 1 LSB.
     - blocks DNL and model agreement
     - a 6-bit ramp-current trim in 1% steps (R14, W4), found at 1.2 V and 27 C with each
       corner's process; g held in 0.985 to 1.000; D = 16 C + round(16 (F - F0) / k)
     - the top bench's trim search prints ``trim_code`` and ``gain_g``; ramp bench rows
       ramp_trim_g and ramp_trim_g_max over R x C; the model's DNL at g = 0.985, 1.000 and 1.02
       is not yet covered (model rows not built)
   * - R2
     - Delay cells switching at VDD/2 while the ramp follows VREF make g follow VDD/VREF.
     - risks DNL and function
     - the TDC's stage delay is locked to the clock by a delay-locked loop (R14), so g follows
       the ramp's slope alone
     - tdc bench row tdc_td_drift (locked Td from 1.2 V and 27 C to each corner's supply and
       temperature) and ramp bench row ramp_slope_drift (the ramp's slope likewise): together
       the drift of g from the trim at test; the top bench converts at every corner with TRIM,
       F0 and k frozen (row function_error)
   * - R3
     - A PMOS follower on the falling ramp with 0.3 V swing stacks beyond 1.08 V at slow_cold.
     - blocks ramp INL at slow_cold
     - 8C injection cap (about 0.1 V swing a side); an NMOS follower on each ramp output, because
       the SAR steps pull both outputs down and only an NMOS follower pulls them back up fast
     - ramp bench at every corner: ``headroom_*_mv`` of each cascode and follower at both ramp
       ends, and ``inl_mv``
   * - R4
     - The PMOS preamp's tail enters triode at 0.45 V input common mode and 1.08 V.
     - risks DNL, SNDR and function
     - input common mode 0.35 V; in TEST the 8C of both sides switch before PRE
     - comparator bench: ``tail_vsd`` and ``preamp_gain`` at 0.07, 0.11, 0.35 and 0.45 V common
       mode at every corner; a TEST conversion at slow_cold in the top bench
   * - R5
     - With the residue below the pre-shift, CT_OUT is high before RUN and an edge-triggered STOP
       would fold the code up by about 20 LSB.
     - risks SNDR, DNL and function
     - STOP is armed as a level at START; DONE forces STOP only while CT_OUT is low
     - logic bench groups ``underflow`` and ``overflow``; the top bench's TEST conversions at -8
       and +21 LSB at each corner's own supply and temperature with the trim found at test (rows
       underflow_code and overflow_code)
   * - R6
     - A slow preamp leaves 39% of a 31.25 mV step 1 ns later, so late decisions err beyond the
       over-range.
     - blocks function, model agreement and coarse-step error
     - preamp tau at most 0.3 ns; self-timed SAR step with a settling delay after VALID
     - cdac bench with comparator and logic in the loop: inputs 1 mV past the MSB threshold after
       a 16-LSB step, and 0.5 and 5 mV past the B2 and B3 thresholds, at every corner (row
       coarse_step_error)
   * - R7
     - A top netlist of about 3,400 devices takes 25 to 45 minutes a corner.
     - risks every top row and CI
     - at most 2,000 MOS in the top netlist; ``minutes`` set on the top bench
     - the top bench's run time is written to its notes; README records it
   * - R8
     - VREF of 0.58 V left the switches to VREF and the V-to-I opamp with little overdrive.
     - risks function and start-up at slow_cold
     - VREF about 0.77 V, PMOS switch to VREF, NMOS-input V-to-I opamp
     - start-up and stability benches at every corner; the cdac bench prints
       ``bottom_settle_mv``, the bottom plates' distance from VREF at the end of tracking
   * - R9
     - Weak VREF-side PMOS drivers let the MSB step disturb the other bottom plates (-18.7 LSB at
       slow_cold).
     - blocks function and coarse-step error at slow_cold
     - VREF-side PMOS of 3 um a unit, bulk at VREF, driven through two VDDA inverters
     - cdac bench with the real drivers, comparator and logic at every corner (row
       coarse_step_error)
   * - R10
     - The stage delay also follows the MOS corner, so tracking time shrinks at slow_cold.
     - risks function at slow_cold
     - Td = 0.80 ns at tt; the slow budget carries +21% and +15%
     - TDC bench prints ``td_ns`` at every corner; the top bench prints the shortest tracking time
   * - R11
     - A line cleared by START falling through the chain can still show DONE at the next START.
     - risks function at slow_cold
     - CLR resets every stage node in parallel
     - TDC bench ``clr_ns``; the top bench counts conversions with DONE high at START
   * - R12
     - The first step's charge drawn through 50 ohm droops VREF by 0.7 LSB at the next decision.
     - risks coarse-step error
     - on-chip MIM decoupling (4 x 1.35 pF a side); every bench feeds VREF through 50 ohm and 10 nH
     - the cdac bench prints ``vref_droop_mv``, VREF's largest sag during the decisions
   * - R13
     - The bootstrapped gate reaches VIN + VDD, beyond 1.5 V across an unprotected discharge
       device.
     - device stress
     - a cascode with its gate at VDDA in the gate-discharge path
     - sampler bench prints the largest gate-source, gate-drain and drain-source voltage of the
       switch, the cascode and the pass device
   * - S1
     - Each bench repeats the trim and correction at the corner it judges, so a tester trim at
       1.2 V and 27 C that drifts at 1.08 V and 0 C never shows in SNDR, DNL or code error.
     - risks DNL
     - trim once a process corner at 1.2 V and 27 C and freeze TRIM, F0 and k for the corner's
       supply and temperature
     - the top bench finds TRIM, F0 and k at 1.2 V and 27 C with each corner's process and
       converts the sine at the corner's supply and temperature with them frozen; the model rows,
       not built yet, must do the same (listed in signoff/pending)
   * - S2
     - TEST conversions see the whole CT-path offset, which can push F1 past 24 and spoil k.
     - risks DNL at test
     - the tester first finds the input that gives F near 4, then applies it and 31.25 mV more
     - still open: TEST conversions with mismatch are not run; listed in signoff/pending
   * - S3
     - With a fractional F0 the correction rounds two whole fine codes into one output code
       (DNL +0.97 LSB at g = 0.985).
     - risks DNL
     - subtract the integer part of F0 and keep k fractional
     - the correction takes only the whole part of F0 into the scaling and removes its fraction as a
       whole number of codes; a unit test of the correction sweeps F0's fraction at g = 0.985 and
       1.000 and holds DNL within 0.8 LSB; the fractional F0 itself (stepped TEST levels) is not built
       (listed)
   * - S4
     - At slow_cold the MOS term of Td leaves g at 1.15 before trim, beyond the trim's -12%.
     - risks DNL and function at slow_cold
     - a wider trim in finer steps and the MOS term in the gain budget
     - still open: the top bench's trim search prints the reachable g at each corner; listed
   * - S5
     - The slack row can pass with the self-timed loop's registers untimed and its delay chain
       optimised away.
     - risks function after layout
     - the flow defines clocks on VALID and DONE's delay cells and keeps the delay cells
     - partly covered: the flow's SDC times the loop; the top bench still uses the synthesised,
       not the routed, netlist (listed)

Second round
------------

The first whole-circuit run measured R14 to R19; a reviewer then worked V1 to V5 with hand
calculations and short cell runs, and a second reviewer W1 to W4 on the delay-locked loop's first
cut. The last column says what covers each case now, and what does not.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R14
     - With TRIM frozen at 1.2 V and 27 C, g reads about 1.16 at slow_cold: the stage delay
       grows 15% while the ramp moves 1%.
     - blocks DNL, SNDR, function at the corners
     - a DLL on a 72-stage replica holds Td to the clock; a 6-bit ramp trim in 1% steps
     - ramp bench: slope drift to each corner (row ramp_slope_drift) and the trim search over
       R x C (rows ramp_trim_g, ramp_trim_g_max); tdc bench rows tdc_td_drift (locked Td at the
       corner against 1.2 V and 27 C: +0.003 / -0.17 / +0.13% at tt / slow_cold / fast_hot) and
       tdc_td_split, with the DLL in the TDC and in the converter's decks
   * - R15
     - Converting took about 55 ns at slow_cold, so every other conversion was lost.
     - blocks function at slow_cold
     - Td locked at 0.694 ns; START and PRE chains cut
     - the top bench prints ``conversion_ns`` and ``track_ns`` at each corner; with the DLL and
       the re-timed logic a deck of ``scripts/deck_timing.tcl`` read 45.0 ns at slow_cold, within
       the period but over the plan's 41 ns (listed)
   * - R16
     - Offset difference sigma about 1.6 mV over 30 samples; one sample's latch trip not found.
     - blocks the offset rows
     - one preamplifier of two stages before the latch and the CT stage
     - comparator bench, 30 samples at tt with trip points to 0.05 mV under the SAR clocking:
       0.949 mV sigma, every sample resolved, on the schematic, with the input pair parted from
       the top plates while they track (residue bench, row residue_linearity); the drawn comparator
       is not built
   * - R17
     - CT delay 3.6 ns against 1.5 ns; START lags RUN by ten cells that drift otherwise.
     - risks function at the corners
     - one CT stage after the shared preamp; the START chain matched to it
     - comparator bench rows ct_delay_tt and ct_delay (1.99 ns at tt, not met, listed); the
       START chain is five long delay cells; the top bench prints ``ct_minus_start_ns`` and its
       drift from the TEST conversions at 1.2 V and 27 C
   * - R18
     - F0 and k from single TEST conversions are whole codes.
     - blocks function_tt
     - F0 and F1 to a fraction of a code
     - unit tests of the fine position between taps (known bins, an uneven bin, taps out of
       order, underflow, overflow, a garbled instant); the top bench prints ``f0`` and ``k`` with
       their fractions
   * - R19
     - About 4.8 CPU minutes a conversion; CI 48 minutes on 8 cores.
     - risks CI
     - measure where the time goes and cut it
     - each deck runs once; README records the CI run's CPU time; the 1.2 CPU minutes a
       conversion are not reached (listed)
   * - V1
     - After the MSB step an input 3 mV past the B2 threshold is decided wrongly.
     - blocks coarse-step error, function
     - both preamp stages equalised while VALID is high; decisions 2 and 3 get one more settling
       cell, and the settling delays only the edge that ends the latch phase
     - cdac bench: inputs 0.5 and 5 mV past the B2 and B3 thresholds at every corner
   * - V2
     - A static trip-point replica still leaves +15.7% of Td drift.
     - blocks DNL, function
     - the DLL of R14
     - as R14
   * - V3
     - With the measured SAR and Td drift, converting takes 47.7 ns at slow_cold.
     - blocks function at slow_cold
     - as R15
     - as R15
   * - V4
     - A tester's trim and 8-step TEST on transistors costs 64 conversions a corner.
     - risks CI
     - one TEST conversion a point with its fraction from CT_OUT between taps; TRIM from ramp runs
       in the bench
     - the top bench runs the trim search (codes 0 and 63, then the two codes nearest
       g = 0.9925) and two TEST conversions with fractions, and locks and trims once a corner
       for all its decks
   * - V5
     - The over-range budget with CT noise comes to 3.44 of 3.82 LSB before V1 and V2.
     - risks function, offset rows
     - pairs of at most 4 mV sigma, gain at least 14
     - the top bench prints each residue's smallest margin to both ends of the fine range
       (``margin_low_lsb``, ``margin_high_lsb``); the model's histogram is not built (listed)
   * - W1
     - From a discharged loop node a three-state detector never locks.
     - blocks startup and every function row
     - detector reset at each launch, a missing edge as UP, preset at power-up
     - the startup bench starts the loop from 0 and from the rail; the preset lands 8 to 134 mV
       from lock and the cold-start lock takes 1,350 to 1,420 ns at the crossings, against 800 ns
       (row startup, listed)
   * - W2
     - With one bias node, even and odd conversions differ by 0.84% in Td.
     - risks the g budget, model agreement
     - each line's own MIM-decoupled bias node fed through a kit resistor
     - tdc bench row tdc_td_split (0.068 / 0.054 / 0.012% at tt / slow_cold / fast_hot, after the
       four conversions' straight-line trend; 0.213% at the crossing ss_low_cold, listed); the top
       bench prints the mean code difference of even and odd conversions (``parity_lsb``)
   * - W3
     - The replica adds 26 CPU s a launch.
     - risks CI
     - taps loaded by one kit device; launch ratio chosen with measured CPU
     - about 40 CPU s a launch in the TDC alone; the benches find the lock point by short
       replica-only runs (about 90 CPU s each) and hold the loop there for the operating point;
       the CI budget is not met (listed)
   * - W4
     - 5 bits of 1.5% cannot hold g within the window at the R x C ends.
     - risks DNL, model agreement
     - a raised base and 6 bits of 1% of the nominal current
     - ramp bench trim search from R x C -18% to +24% in 1% steps; the worst point is kept in
       tests/cases/ramp_trim_worst.txt

Third round
-----------

A fresh-clone CI run of the converter with the loop, the two-stage preamplifier and the 6-bit
trim converted at tt with 0.641 LSB of worst error, but its tables and logs at the other corners
gave X1 to X7. Short whole-circuit decks of DC levels at slow_cold traced X1 and X2 to one cause:
while the top plates track, the input's swing couples through the 8 ramp units into RAMPP and
RAMPN, and their NMOS followers answer a rise only with their 40 uA sinks, so an output still
settles after SAMPLE falls when tracking is short.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - X1
     - At slow_cold codes with C up to 10 read 4 to 14.5 LSB above the value held on the top
       plates, while the function row, which counts conversions, passed.
     - blocks SNDR and model agreement at the worst corner
     - a helper sink on each ramp output, enabled by SAMPLE while the top plates track and driven by
       a copy of the follower through a level shift, pulls a dragged output down as hard as its
       follower pulls it up; the 40 uA sinks take NB through a filter; a copy of the N ramp cap
       takes back at reset the charge that CN dumps on VRN
     - top bench row function_error (the error bound at every corner) and its table of each code
       against the held top-plate value; front-end bench row frontend_fine_error (coarse codes 1
       to 30 with the real ramp and TDC, 7.5 ns of tracking) at every corner;
       ``scripts/deck_history.tcl`` decks of +-0.39 V pairs at slow_cold, tt and fast_hot
   * - X2
     - At slow_cold the held top-plate values fit a sine 1.8% low with H2 near -61 dBc, with
       5.35 ns of tracking.
     - risks SNDR and model agreement
     - the ramp's fix of X1, and the logic re-timed (LATCH_CLK from one kept gate, PRE one cell
       after the last decision, the conversion ending on DONE, a middle cell for the extra
       settling of decisions 2 and 3, the first decision one cell after the start): 41.84 ns at
       slow_cold against 44.05 before, still over the 40.5 ns budget (listed)
     - the top bench prints a three-parameter sine fit of the held top-plate values at every
       corner (``held_gain_pct``, ``held_rms_lsb``, ``held_h2_lsb``, ``held_h3_lsb``) and
       ``conversion_ns`` and ``track_ns``
   * - X3
     - Two whole-circuit decks stop with 'Timestep too small' at the same nodes in two CI runs
       (xdut.xtdc.startb at fast_hot, xdut.sample at tt), so their rows have no value.
     - blocks function and coarse-step error
     - not found. Each stop saved so far comes as a delay-line stage switches after the capture
       (the cdac deck at tt at 294.619 ns, a front-end deck at tt at 599.351 ns, the top bench's
       sine deck of conversions 18 to 25 at tt at 488.558 ns), and the node named (SAMPLE, CLR,
       CLK) is a quiet input held at a rail; short TDC-alone decks at fast_hot around START did
       not stop
     - every whole-circuit deck at every corner in the CI run: one stopped (top, tt), so
       function, power and the range codes at tt stay listed
   * - X4
     - The startup bench runs past its 30-minute time-out at every corner, and the loop locks in
       about 1,450 ns at slow_cold.
     - blocks startup; CI time
     - an acquisition mode after the power-up preset, until a second timer has charged: a launch
       every 2nd period, a second pump pair of 18 uA, and VBM on the loop node through a
       transmission gate; RM of 17 kohm after it. The preset is still 134 mV from lock at
       slow_cold, and at fast_hot from 0 the mode now ends before lock (listed)
     - startup bench at every corner from the loop node at 0 and at the rail (row startup),
       with its CPU time in its log; stability bench prints the loop's margin in tracking and in
       acquisition
   * - X5
     - Each whole-circuit bench finds its own lock points and trim: 15 lock and 24 trim decks a
       CI run.
     - risks CI
     - the range bench's TEST conversions run inside the top bench, which locks and trims once
       a corner and takes the test lock point where the corner is at 1.2 V and 27 C; the
       coarse-step row names the cdac bench, so that bench keeps one lock run a corner and no
       trim
     - README: the CPU time of each bench and of one whole CI run
   * - X6
     - flow_slack reads -0.022 ns after the logic's re-timing.
     - blocks flow_slack
     - each decision register captures through one kept a21o, the N side behind one inverter, so
       CMP drives five gates with no fan-out buffer; the two MSB registers on kept dfrbpq_2;
       derate and constraints unchanged
     - flow bench (row flow_slack)
   * - X7
     - Inputs beyond full scale, RST_N or TEST changed mid-conversion and a missing CLK edge
       are untested.
     - risks the datasheet's promises
     - TEST is read at the edge that starts a conversion; DONE counts only while START is high and
       in a conversion started after RST_N's release; the clamped correction is one function
       that the logic bench and the model share, equal to the benches' Tcl one
     - logic bench cases at +0.6 V and -0.6 V, RST_N low in the SAR and while the TDC runs,
       TEST raised and lowered in the SAR and in the fine phase, one period with no CLK edge
       (row logic_bench)
   * - X8
     - The offset difference between the two paths misses 1 mV at fast_hot on the schematic,
       where the preamp's gain falls to 9.8.
     - blocks offset rows
     - none yet
     - comparator bench with 30 samples at every corner, when the comparator is drawn
   * - X9
     - TEST codes within 4 LSB of the range ends leave their line: START drifts against the CT
       delay, and the window starts inside the ramp's bend.
     - blocks over-range
     - five locked start stages; 5-LSB pre-step (3.49 um caps); line moved by the capture's lag
     - overrange rows; ramp inl_mv
