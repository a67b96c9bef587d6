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
     - 4-bit ramp-current trim found by a trim search at each corner; g held in 0.985 to 1.000;
       D = 16 C + round(16 (F - F0) / k)
     - the top bench's trim search prints ``trim_code`` and ``gain_g``; the model's DNL at
       g = 0.985, 1.000 and 1.02 is not yet covered (model rows not built)
   * - R2
     - Delay cells switching at VDD/2 while the ramp follows VREF make g follow VDD/VREF.
     - risks DNL and function
     - the TDC's starving current is VDDA/R, so the stage delay goes as R x C
     - not yet covered: the drift of g from a tt trim to each corner is not printed yet
   * - R3
     - A PMOS follower on the falling ramp with 0.3 V swing stacks beyond 1.08 V at slow_cold.
     - blocks ramp INL at slow_cold
     - 8C injection cap (about 0.1 V swing a side); NMOS follower on the falling P ramp, PMOS
       follower on the rising N ramp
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
     - logic bench groups ``underflow`` and ``overflow``; transistor-level TEST conversions at -8 and
       +21 LSB are not yet covered
   * - R6
     - A slow preamp leaves 39% of a 31.25 mV step 1 ns later, so late decisions err beyond the
       over-range.
     - blocks function, model agreement and coarse-step error
     - preamp tau at most 0.3 ns; self-timed SAR step with a settling delay after VALID
     - cdac bench with comparator and logic in the loop: not yet built
   * - R7
     - A top netlist of about 3,400 devices takes 25 to 45 minutes a corner.
     - risks every top row and CI
     - at most 2,000 MOS in the top netlist; ``minutes`` set on the top bench
     - the top bench's run time is written to its notes; README records it
   * - R8
     - VREF of 0.58 V left the switches to VREF and the V-to-I opamp with little overdrive.
     - risks function and start-up at slow_cold
     - VREF about 0.77 V, PMOS switch to VREF, NMOS-input V-to-I opamp
     - start-up and stability benches at every corner; the cdac bench's settling print is not yet
       built
   * - R9
     - Weak VREF-side PMOS drivers let the MSB step disturb the other bottom plates (-18.7 LSB at
       slow_cold).
     - blocks function and coarse-step error at slow_cold
     - VREF-side PMOS of 3 um a unit, bulk at VREF, driven through two VDDA inverters
     - cdac bench with real drivers: not yet built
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
     - cdac bench print of VREF droop: not yet built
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
