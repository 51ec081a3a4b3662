Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification, the plan and the locked limits. Each worked concrete cases
through the loop equations and budgets, without SPICE. A second review of the
plan, from the same documents, added the two cases C1 and C2. The table
keeps each failing case, its severity, the fix and the test or run that covers
it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - No reset before the first conversion after power-up: the first frame ran
       from whatever state the supply ramp left, and the first code at +0.4 V
       came out 31 to 97 LSB high.
     - serious
     - rst_req is high while rst_n is low and for 32 cycles after it rises;
       every frame starts with an integrator reset.
     - adc bench from a supply ramp (first two conversions); logic known-answer
       bench checks the hold
   * - R2
     - Phase margin benched only in the integrating phase. In phi1 the feedback
       factor rises and the load falls, so a 60 deg OTA2 keeps about 34 deg
       there, where the comparator kicks it.
     - serious
     - Both phase configurations are benched and the worse margin is the
       figure; OTA2 is compensated for its hold phase.
     - rows ota1_phase_margin and ota2_phase_margin
   * - R3
     - Settling budget without slewing: the phi2 kick slews a weak-inversion
       pair for 18 us and 0.05% came at 29 to 41 us, giving -1.25% gain error.
     - serious
     - Slewing at most 5 us and loaded tau at most 1 us at ss_hot, folding
       branches of at least 40 nA.
     - row int1_settling at every corner
   * - R4
     - Settling measured against the end-of-phi2 value hides a slow tail.
     - moderate
     - The reference is the value at the end of a phi2 stretched ten times,
       and time runs from the phi2 switch edge.
     - int1_step bench; known-answer tests of its measurement
   * - R5
     - OTA1 noise counted only the input pair; weak-inversion sources and sinks
       raise it to 33 uV at tt.
     - moderate
     - Sources and sinks in strong inversion (F at most 2).
     - row input_noise at every corner
   * - R6
     - Gain known only at rest: 40 dB at full swing gives 0.084% INL while a
       constant-gain model still agrees at five inputs.
     - moderate
     - Gain of at least 60 dB over +-0.18 V per side; the model takes gain as a
       function of output from a DC sweep.
     - row inl (model_inl: the gain tables of both OTAs from a DC sweep at
       ss_hot feed the model over the 1024-step ramp); row model_agreement
       from make model_check, outside CI (listed as pending for its CPU)
   * - R7
     - INL definition open: 1.36 LSB from the best-fit line but 2.00 LSB from
       the endpoint line.
     - moderate
     - INL is always from the best-fit line.
     - row inl; scripts/inl.py fits the best-fit line, and its known-answer
       test fails for an endpoint fit
   * - R8
     - The + - - + chop sequence cancels the OTA1 offset only if it starts in
       cycle 0; a counter clocked after release gives - - + +.
     - minor
     - Chop counter cleared by int_rst, + through the phi2 of cycle 0, steps
       at later phi1 starts.
     - clockgen bench, row chop_start (chop state of cycles 0 to 3)
   * - R9
     - A 130-cycle frame gives 153.8 codes a second instead of 156.25.
     - minor
     - 128-cycle frame, reset in the phi1 of cycle 0, first decision forced
       to +1 by a comparator preset.
     - adc bench frame timing; logic known-answer bench counts one valid a
       frame
   * - R10
     - CPU total mis-summed (200 to 235 CPU-minutes, not 130).
     - moderate
     - Total restated; the budget is restated from the first measured points
       per cycle.
     - CI run time and the conversion time in the design note
   * - R11
     - Clockgen budget ignored shoot-through on slow edges (50 nA against
       40 nA).
     - moderate
     - Restoring stages current-limited; clockgen at 60 nA.
     - row clockgen_current; row supply_current
   * - C1
     - rst_req falls on the clk edge that ends count 0, while phi1 of the
       reset cycle is still high. A comparator gated by rst_req itself fires
       on the integrator being reset, and an offset that resolves it to 0
       puts -1 into phi2: the code is then wrong by 65 LSB.
     - serious
     - The clockgen passes rst_req through a latch that is transparent only
       in phi2, and gates int_rst, preset and cmp_clk with the latched value.
     - row first_decision: the clockgen bench loads two comparators held at
       -5 mV and +5 mV and checks bit through the phi2 of cycle 0; make
       offsets runs the whole converter at tt with the comparator's input
       offset at +5 mV and at -5 mV (revision c88b35f, extracted first OTA
       before its last layout change): codes 3410 and 684, and 3411 and 684,
       at +0.4 V and -0.4 V, 128 decisions in each frame
   * - C2
     - valid can be read as a per-result strobe or a level that stays high; a
       host that captures on its rising edge reads only the first code.
     - moderate
     - valid is high for exactly one clk cycle per completed frame, from the
       edge that updates code.
     - row logic_bench_failures: the self-checking logic bench around the
       model checks one valid pulse a frame from the edge that updates code;
       the planted fault valid_two_cycles holds valid for two cycles

The first circuit was then read as a designer would, netlists, benches and
runs together. Its findings F1 to F9 stand in the table below, each with the
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The whole-converter run stops on a NaN at a switching event, because
       the MOS model through OSDI has no voltage limiting and ngspice retries
       from the failed iterate.
     - serious
     - Breakpoints and a smooth waveform from bench-only sources hold the step
       near 4 ns across every switching window and the supply ramp, gear at
       second order, 1 us cap between the windows; the clock generator's NOR
       stacks no longer swing a node to -6 V. Each attempt is in the design
       notes.
     - rows conversion_typical, supply_current, conversion, gain_error,
       frame_decisions and chop_sequence at every corner
   * - F2
     - The first OTA's gain with the outputs 0.18 V off vcm is 46 dB at
       ss_hot, because the PMOS cascodes share the sources' gate line.
     - serious
     - The PMOS cascodes have their own gate line from a diode, and the NMOS
       replica runs at the cascode's density (design notes).
     - row ota1_gain_swing at every corner (63.9 to 71.3 dB from signoff sim
       of ota1_ac on the schematic)
   * - F3
     - int1_step, int1_offset and clockgen reach their operating points only
       through the transient fallback, which leaves latches undefined.
     - moderate
     - Every source of these benches rises from zero, so the operating point
       is the unpowered circuit and the circuit's own reset sets the latches.
     - the sign-off run reports no fallback for these benches
   * - F4
     - ota1_ac loads the first OTA with a stand-in copy of the second
       integrator's sampling branch rather than the network itself.
     - moderate
     - The bench instantiates the second integrator's switch and capacitor
       network, with its summing nodes and outputs at vcm.
     - row ota1_phase_margin (86.7 to 91.4 deg from signoff sim of ota1_ac on
       the schematic)
   * - F5
     - The planted fault's ss_cold run fails in the operating point, so it is
       not counted as caught.
     - moderate
     - As F3.
     - faults check of the sign-off run
   * - F6
     - int1_step starts from x1 = 0 at trim 4, not from the worst start.
     - minor
     - None needed: from x1 = +0.36 V at trim 0 the step settles in
       10.6 us at ss_hot and 9.5 us at ss_cold, within the 20 us of int1_settling.
     - crossing run int1_step_worst at ss_hot and ss_cold (Corner crossings,
       Worst start of the first integrator)
   * - F7
     - preset rises in the phi2 of cycle 127 and forces bit = 1 while that
       phase integrates.
     - minor
     - None needed: the reset phi1 after the frame clears x1, so the next
       frame starts clean. After the second conversion (last bit low) x1
       reaches 325 mV in that phi2 and is 0.16 uV at the end of the reset
       phi1, with its common mode 14.5 mV off vcm (runs of make offsets at
       tt, revision c88b35f).
     - adc bench, figures x1_last_peak_mv, x1_reset_uv and cm1_reset_mv after
       the second conversion
   * - F8
     - The NMOS-only switches at vcm in integrator 2 are weak at ss_cold and
       1.14 V.
     - minor
     - None needed: the weak top plate settles to within 1 uV of vcm some
       4 us into its 25 us phase (tail time constant 0.24 us at ss_cold).
     - crossing run int2_vcm_switches at ss_cold (Corner crossings, Switches
       at vcm in the second integrator)
   * - F9
     - The input common mode moves the first OTA's input pair and its tail.
     - minor
     - None needed: at ss_cold the tail keeps at least 275 mV of Vds over an input
       common mode of 0.5 to 0.7 V, and settling moves by 0.18 us. This is
       the input common-mode range that the datasheet will give.
     - crossing run int1_step_cm at vin_cm = 0.5, 0.6 and 0.7 V (Corner
       crossings, Input common-mode range)

The landed design, with the whole specification built, was read again as a
designer would: netlists, benches, model, layout script and documents, with
the converter at two inputs that no bench uses. Its findings G1 to G8 stand
below, each with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 26 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The chop state stepped as phi1 started, on the edge that connects Cs2
       to x1, so the input chopper swapped the pair's gates while the kick
       held them apart, and moved that charge onto Ci1.
     - serious
     - The counter's masters open on phi2e and its slaves while phi2 is
       low, so the state steps in the gap after phi2, 66 to 71 ns before
       phi1 rises at ff_hot (design notes, section "Chop timing").
     - make chop_probe at ff_hot before and after (design notes); rows
       chop_start and chop_sequence at every corner; gain_error at every
       corner in CI
   * - G2
     - The model has no chop leak, and the binding INL row is model-only.
     - serious
     - Covered once G1 removed the leak: the model's and the transistors'
       +-0.45 V spans at tt are now equal, 3070 codes each.
     - make model_check at tt after G1 at -0.45, 0 and +0.45 V (design notes,
       section "Model comparison runs"); its runs at -0.2 and +0.2 V stopped
       on the solver
   * - G3
     - The residual-offset bench ran on ideal phases with the reference idle,
       so it never saw the product's chop edge or a moving x1.
     - moderate
     - The bench runs on the clock generator's phases and chop, with the
       reference live and bit alternating. It first missed 300 uV at ff_hot
       (-353.3 uV), from a 2.8 ns skew between chop and chop_b. The chopper
       clocks now cross within 0.1 ns.
     - rows int1_residual_offset (10 samples at every corner) and
       int1_residual_offset_fast_cold, clean-clone CI of aace819
   * - G4
     - ota1_ac and the model's OTA1 sweep held the output common mode 2 to
       5 mV above vcm, below the converter's 6.5 to 27 mV.
     - moderate
     - Both benches hold it at or above the converter's at each corner.
     - rows ota1_dc_gain and ota1_gain_swing at every corner; model_inl
   * - G5
     - bit and bit_b overlap for a gate delay at every change, so the DAC
       select passes charge from refp to refn.
     - minor
     - The charge is kept and stated: the converter bench prints the mean
       refp and refn currents over a frame, and the datasheet gives what the
       reference must supply.
     - adc bench figures refp_current_na and refn_current_na
   * - G6
     - The first OTA's own 70 dB row passed by 0.01 dB at ff_hot.
     - minor
     - Cascodes of both types at l = 3 um: 71.96 dB at ff_hot on the
       extracted OTA.
     - row ota1_dc_gain of the first OTA's own configuration
   * - G7
     - The datasheet said the first OTA's offset does not reach the code, and
       gave no basis for the input common-mode range.
     - minor
     - The datasheet states the residual offset over the mismatch run and the
       crossing runs that the range rests on.
     - datasheet text
   * - G8
     - The kit's KLayout LVS deck was unmatched on the drawn OTA.
     - moderate
     - A reference netlist written as the deck reads it, and net labels on a
       copy of the GDS for the symmetric choppers.
     - rows ota1_klayout_lvs, ota2_klayout_lvs and comparator_klayout_lvs at
       zero
