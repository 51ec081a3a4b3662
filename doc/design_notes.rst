Design notes
============

Each entry is a failure met while building the first cut, with its cause and
the fix. Figures come from schematic runs at the corner named.

Bias and first OTA
------------------

- First OTA DC gain 58.5 dB at ff_hot. The sinks were in triode because the
  two-diode NMOS cascode bias collapses when hot. The ib pin now feeds a cascode
  replica stacked on the reference diode, which leaves the sinks about 50 mV
  above their saturation voltage.
- First OTA gain 67.7 dB at tt. The NMOS cascode (L = 0.5 um) had a gm/gds of
  about 21 and the input pair (L = 1 um) a high gds. The cascodes went to
  4 um / 2 um and the input pair to 6 um / 2 um.
- Tail current 76 to 84 nA instead of 100 nA, from narrow-width mismatch
  between 0.17 um and 0.34 um devices. Every NMOS bias device now uses the same
  0.15 um finger and sets its ratio by finger count.
- Residual offset up to +-335 uV (sigma 220 uV) at ss_hot and ff_hot. The
  cascodes sit outside the choppers, and their threshold mismatch moves the
  folding nodes, which the source and input-pair output conductance turn into
  an offset that chopping does not cancel. Longer PMOS cascodes (8 um / 2 um
  instead of 2 um / 0.5 um) brought sigma down to about 60 uV.
- Gain with the outputs at +0.18 V per side at ss_hot fell to 37 dB, from the
  PMOS cascode's source-drain voltage at 1.14 V. Tying the cascode bulk to vdda
  raised it to 46 dB. The plan's target of 60 dB over +-0.18 V was still
  missed there.
- The cause of the 46 dB was headroom on both sides. At ss_hot with the
  outputs at 0.78 V and 0.42 V, the PMOS cascodes, whose gates shared the
  source gate line, kept 50 mV of Vsd because the sources took 0.31 V, and
  the NMOS cascodes kept 64 mV because the replica at four times the cascode
  density gave the sinks 0.36 V. With ideal gate sources in place of both
  lines (ota1_ac with the outputs held 0.18 V off vcm), 60 to 67 dB came back
  at ss_hot with the PMOS cascode gates 0.58 to 0.66 V and the NMOS cascode
  gates 0.40 to 0.48 V, and ff_hot wanted the NMOS gates at or below 0.45 V.
- The PMOS cascodes now have their own gate line from a diode fed by a
  12.5 nA leg, and the NMOS replica runs at the cascode's density. A long narrow
  diode (0.15 um / 4 to 12 um) tracks the threshold, not the sources'
  overdrive, so no one length suits every corner; a wide one (0.45 to 0.9 um
  by 10 um) gave 0.16 to 0.20 V above the source gates, which starved the
  sources at ss_cold (58.7 to 61.4 dB). 0.15 um / 5 um at 25 nA with the
  replica at 2 um / 1 um gave 64.0 dB at ss_cold, 64.6 dB at ss_hot, 69.5 dB
  at ff_hot and 71.3 dB at tt over the swing. A 25 nA leg would put the OTA at
  about 307 nA with its reference (282 nA before it), over the 300 nA
  budget, so the leg became a
  stack of two fingers at 12.5 nA and the diode 0.15 um / 10 um, at the same
  density: 63.9, 64.6, 69.5 and 71.3 dB (signoff sim of ota1_ac, schematic).
  The DC gain at the centre fell from 71.8 to 70.1 dB at ff_hot, still above
  the plan's 70 dB. The row ota1_gain_swing holds 60 dB at every corner.
- With the cascodes on their own gate line, int1_residual_offset at ss_cold
  grew from -51..+90 uV to -237..+203 uV on the schematic and to
  -425..+413 uV with the extracted OTA (10 samples, 4 outside +-300 uV). The
  sources sat at 0.16 V of Vsd against a Vdsat of 0.21 V, so their output
  conductance (211 nS against 12.7 nS before) turned the cascodes' Vth
  mismatch, which the choppers do not reach, into offset: 144 uV for 1 mV on
  one cascode gate against 42 uV before. The sources are now four times wider
  (lower Vdsat, the diode widened with them to keep 100 nA) and the cascode
  gate diode twice as long, which leaves the sources 0.20 V at ss_cold and
  0.24 V at ss_hot. With the extracted OTA the offset is -229..+187 uV over
  the four corners and -209..+146 uV at ff, 1.32 V, 0 C; gain over the swing
  64.1 dB at ss_hot, DC gain 70.01 dB at ff_hot against the plan's 70 dB. The
  wider sources carry about twice the gm, so the noise estimate rose to 33 to
  37 uV rms against the 40 uV stretch limit. An 8 um wide source alone drew
  176 nA and was dropped, and a 16 um diode left 69.94 dB at ff_hot. The rest
  of the spread comes from the layout: the extracted OTA has -67 uV with no
  mismatch at all, from 14.7 fF between inp and vbp with nothing like it on
  inn, and the chopped groups leak about eight times more offset than on the
  schematic (see First OTA layout for the cause and the fix).
- The ota1_ac operating points converge only by gmin stepping. A 0 V source
  in the hold path, meant for the swing offset, made ss_hot fail, and with
  the new bias line ss_cold failed too, or found a latched state with the
  outputs 1.1 V apart. The bench now sets the outputs and summing nodes to
  vcm with a nodeset and offsets the hold path by a current through its
  1 Gohm resistor. Halving the new bias leg made the phi1 swing case fail
  again at ss_hot, so the bench also puts 100 Tohm from every node to
  ground (rshunt), which gives the capacitor plates between open switches a
  DC level. The figures moved by under 0.05 dB.
- The SC common-mode loop has no DC path, so the AC benches found false
  operating points (output common mode at +543 mV, once at -60 V) through a
  high-gain hold loop. A linear bench-only source behind a very large inductor
  now holds the sink gate at the settled refresh balance.
- The loop gain of a switched-capacitor stage falls again below a few hertz,
  because gate tunnelling of the off switches and the input pair loads the
  summing nodes. The margin measurement takes the peak of the loop gain as its
  reference instead of the lowest frequency, and the first OTA's sweep starts
  at 10 Hz.

Second integrator and comparator
--------------------------------

- The first SR latch had a NAND3 on one side and an OAI gate on the other, whose
  input capacitance depends on the stored bit, and one run ended metastable.
  Matched inverter buffers now load both latch nodes alike.
- With a strong tail the comparator decided within about 1 ns, during the clock
  edge, while the precharge devices still conducted, and decisions flipped
  within +-3 mV. A weak, long tail fixed it.
- Gate tunnelling of sg13_lv NMOS is about 0.5 nA/um^2 at 1.2 V. The comparator
  tail and latch gates were made small for it. The comparator input in its
  decided state still loads the second OTA in its hold phase, which costs gain
  at ff_hot (56.8 dB against the 60 dB target of the plan).
- At reltol = 1e-4 the comparator's decisions below about 3 mV depend on the
  timestep history; at 1e-6 every decision is right. In the loop this acts like
  comparator noise near x2 = 0.

Clock generator
---------------

- Early lead of only 2.6 to 6 ns. The current limiter sat on the supply side
  with its gate at vss, so its channel charge was dumped into the slow node.
  Starving the pull-up itself (0.15 um / 13 um) gives 32 to 54 ns over
  corners.
- Non-overlap gap of 40 ns, from a NOR pull-up that was too strong. L = 12 um
  gives 128 ns at tt and 105 ns at ff_hot.
- The chop counter read + - - - at some corners. The PMOS gates of its latches
  were driven by phi1_b and phi2_b, whose edges come one stage after phi1 and
  phi2 and could cross the other phase's complement, so a master and its slave
  were briefly open together. The latches now take their PMOS gates from local
  inverters on phi1 and phi2, their input gates overdrive weak keepers
  (L = 2 um), and the stages that feed the next latch are sized so that the
  charge of the opened latch cannot flip them.
- The counter is cleared by preset rather than by int_rst. int_rst ends with
  phi1e while the slaves stay open until phi1 falls, so a clear by int_rst lets
  the count move inside the reset phase and gives + + - -. Since the counter
  steps in the gap after phi2 (section "Chop timing"), the masters are cleared
  by rst_lb as well, and the planted fault chop_clear_inverted takes the
  masters' clear from preset instead, which stops the count.
- Timestep too small at the clk edge at ss_cold, and later at ss_hot with the
  bench clock behind 4.7 kohm. A 20 fF input wire estimate on clk and a 1 kohm
  bench source, as in the converter bench, cleared both.
- The clock generator draws 157 nA at ff_hot, about 75 nA of it static
  leakage of the long-channel devices. No limit applies there; at tt it is
  49 nA against the 60 nA budget.

Whole converter bench
---------------------

- With the logic buffered onto the first clock edges, the Icarus shim reported
  a time reversal when ngspice stepped back by less than a nanosecond after an
  output event. The co-simulation shell now has a 10 ns tick.
- The bench current source for ibias pulled its pin to -0.3 V while the supply
  was still at 0 V. It now ramps with the supply.
- Timestep too small at a clk edge, after 2 to 8 ms of the converter run and
  at a different edge for every small change of options or bench. A dump of
  every node before the stop showed both counter slaves and one master of the
  chop counter jumping to their other state within one 8.6 ns step at the
  start of phi2, with their transmission gates shut. The latch nodes had no
  capacitor of their own, so no truncation-error estimate bounded the step
  there, and the implicit step across the phase edge had a second solution
  that the solver took. Each gate output and latch node of the clock
  generator and the comparator now carries a 1 to 2 fF wire estimate (which
  the schematics lacked anyway). The references have 20 pF of decoupling
  behind their 1 kohm, and the supplies are ideal sources at the pins,
  because a 1 ohm supply resistance became the node that the solver could
  not settle.
- With XSPICE elements in the deck ngspice lowers trtol to 1 for every device.
  The deck sets xtrtol back to 7, which cut a 2 ms run from 197 s to 134 s
  of CPU.
- The co-simulated logic put its outputs on the clock edge, and the Icarus
  time of 10 ns ticks could then lie behind ngspice's time. The d_cosim output
  delay is 100 ns, which stands for the logic's clock-to-output time, so an
  output never asks for a breakpoint in the past.
- Even with all of the above, ngspice stopped with timestep too small at a
  phase edge somewhere in the 14.5 ms run: with gear at second order at 4.75 ms
  (tt), 2.28 ms (ss_hot) and 5.65 ms (ss_cold), and with trap at 12.05 ms (tt),
  while ff_hot ran through. Larger step caps failed sooner (1 us: 0.18 to
  2.4 ms; 2.5 us: 3.4 us). The first cut then ran gear at first order with a
  100 ns cap, which timed out at 60 minutes at three corners.
- The stops are a Newton solve that diverges at a switching event. The kit's
  MOS model runs through OSDI without voltage limiting, so the iterate runs
  off to NaN, and ngspice retries the rejected step from that iterate, so
  every retry fails too. A dump of every node before a stop at 75.18 us at
  ss_cold showed the last accepted step at 12 ns while late2_b crossed the
  threshold of its restoring inverter; the next step had phi2, the chop
  counter masters and the integrator switches all move at once. We now step
  the solver across each switching window with breakpoints from bench-only
  sources (see the attempts below) and run gear at second order with a 1 us
  cap between the windows.
- Attempt 1 of the converter run: breakpoints at 2, 6, 14, 30, 62, 126, 254
  and 510 ns after every clock edge, gear at second order, 1 us cap. tt and
  ff_hot converted (3412 and 684 at both, 545 time points and 2850 Newton
  iterations a cycle, 39 CPU-minutes with seven other runs on the machine).
  ss_cold stopped at 75.18 us and ss_hot at 2650.21 us, both about 200 ns
  after a clock edge, where the step between the breakpoints at 126 and
  254 ns had grown to 12 to 24 ns while the late phase rose.
- Attempt 2: breakpoints every 40 ns from 0 to 480 ns after every edge, and
  every 100 ns through the supply ramp. ss_cold stopped at 4625.000 us and
  ff_hot at 11025.000 us, both on a clock edge itself, where the bench source's
  breakpoint fell on the clock source's own.
- Attempt 3: breakpoints at 2, 6, 14, 30, 62 and 90 ns, every 10 ns from
  100 ns to 260 ns and at 300 and 510 ns after every edge, and every 100 ns
  through the supply ramp. All four corners converted: 3412 and 684 at tt,
  ss_hot and ff_hot, 3413 and 683 at ss_cold. It took 775 to 803 time points
  and 51 to 54 CPU-minutes a corner, about 210 CPU-minutes for the four, so CI
  would overrun its 200 CPU-minutes. trap in place of gear with this pattern stopped at
  8276.49 us at ff_hot, 1.5 us after a clock edge.
- Attempt 4: attempt 1 with the clock generator's NOR stacks turned round
  (see below). tt, ss_hot and ff_hot ran through with 525 to 538 time points,
  about 2680 Newton iterations and 5.2 CPU-s a cycle (25 CPU-minutes a run,
  seven runs on eight cores). ss_cold stopped at 4575.18 us, 180 ns after a
  clock edge. The run at ss_hot gave 3413 and 686, but its chop sequence had
  71 and 62 wrong cycles in the two frames: a step across a phase edge had
  failed, and the retry from the failed iterate left chop counter latches in
  their other state. The codes alone did not show it, so the converter bench
  now checks the chop state of every cycle (row chop_sequence) and the count
  of decisions in each frame (row frame_decisions).
- Attempt 5: breakpoints at 126 to 510 ns replaced by a smooth bench-only
  waveform on a 10 fF capacitor, a 100 ns sine under a window from 90 ns to
  310 ns after every edge, whose truncation error bounds the step to about
  7 ns without resetting the integration order. All three runs (tt, ss_hot,
  ss_cold) stopped in the supply ramp, at 3.3, 4.2 and 7.4 us, where no
  source bounded the step any more.
- Attempt 6: the same waveform also through the supply ramp, with the window
  widened to 30 to 330 ns after every edge, on top of the breakpoints of
  attempt 1. tt, ss_hot and ss_cold converted with a clean chop sequence:
  3412 and 684, 3412 and 683, 3413 and 683. It took 605 to 629 saved time
  points a cycle, about 3.5 Newton iterations a point and 27 to 29
  CPU-minutes a run.
- Attempt 7: the clean-clone CI run of e020da2, with the bench of attempt 6
  and the first OTA resized and redrawn. tt, ss_hot and ff_hot converted
  (3410 and 684, 3412 and 684, 3410 and 686, clean chop sequences, 25 to
  26 CPU-minutes each). ss_cold stopped at 13925.2 us, 200 ns after a rising
  clock edge. That run needed 7.0 Newton iterations a time point against 3.5
  at the other corners and at ss_cold with the first OTA before its last
  resizing. Over the first 2.5 ms both first OTAs needed 3.3, so the extra
  iterations came during the frames.
- Attempt 8: the waveform of attempt 6 at half the period, which bounds the
  step to about 4 ns in the same windows. The bench copy at ss_cold, with
  the circuit of attempt 7, converted (3413 and 683, 128 decisions in each
  frame, no wrong chop state) with 3.3 Newton iterations a time point and
  about 980 time points a cycle, so the 7.0 iterations a point of attempt 7
  came with the longer steps, not with the resized OTA alone. This is the
  sign-off bench, and the clean-clone CI run of e00ef19 converted with it at
  all four corners (3410 and 684, 3412 and 684, 3413 and 683, 3410 and 686 at
  tt, ss_hot, ss_cold and ff_hot), 30 CPU-minutes a run.
- ff_hot now gives 3408 and 685 (gain error -0.28%) where attempt 1 gave
  3412 and 684 (-0.10%); tt stays within a code. A 30 um gap device (gap
  132 ns at tt and 92 ns at ff_hot, against 106 and 77 ns) gave 3409 and 686
  at ff_hot, so the shorter gap is not the cause. The first OTA changed
  between those runs as well (its own cascode gate line, then the extracted
  layout and the wider sources), and its gain at ff_hot is the lowest of the
  four corners. The plan's design target of +-0.2% is listed as missed; the
  specification's +-0.5% holds.
- Tried and dropped: reltol = 1e-3 and trtol = 20 stopped in the supply ramp
  (3.3 us and 4.0 us); itl4 = 30 changed nothing, because no time point
  needed ten iterations (the rejected steps come from the truncation-error
  test); trtol = 1, the XSPICE default, passed the 75.18 us stop but costs
  about 45% more iterations; kit antenna diodes on every clock generator and
  comparator node, whose built-in model limits the junction voltage, made the
  run about three times slower.
- The middle node of each starved NOR pull-up (sel1_m, sel2_m) swung to
  -5 to -6 V for about 10 ns when phi2 or phi1 fell. The 12 um device next to
  vdda switched within a few ns, and the quasi-static model took the drain
  share of its new channel charge from a node of under 1 fF at once. The stack
  is now turned round: a 0.5 um device gated by the other phase sits next to
  vdda, and one 24 um device gated by the clock sits next to sel, where its
  floating source limits the charge it can draw. In the clock generator bench
  sel1_m now stays between 0.33 and 1.42 V at tt and ff_hot. The gap fell from
  128 to 106 ns at tt and from 105 to 77 ns at ff_hot. A 30 um device gave
  132 ns at tt but counted the chop sequence + - + +, because the chop
  counter's latches flipped within one 2.5 ns step in the gap with every
  transmission gate shut. A copy of the bench with a 2 ns step cap counted
  right, so the flip was the solver's, and the bench now bounds its step
  after every clock edge (see attempt 6). We kept 24 um.
- With the logic in the run, 78% of the CPU time is the evaluation of the
  kit's MOS model (2.2 ms a Newton iteration for about 300 devices), so only
  fewer time points and iterations cut it.

First OTA layout
----------------

- The first DRC run failed on Metal1 area (M1.d), because 0.29 um via pads on
  0.16 um strips were too small, on Metal2 and Metal3 spacing (M2.b, M3.b),
  because 0.4 um pads at a 0.5 um pitch came too close, and on an NWell notch
  (NW.b), because the row's NWell was sized from a piece of Activ instead of
  the device's whole extent. The pads are now 0.32 um on Metal1 and 0.29 um
  above, with 0.4 um kept only where a pad passes a capacitor's via stack
  through, and the NWell covers every device of the row.
- With the spines in alphabetical order the extraction showed outp to outn
  32 fF, gn to gp 24 fF, inp to rpb 15.5 fF against inn to rnb 11.8 fF, and
  cmfb to outn 7.4 fF against cmfb to outp 0.7 fF. The refresh plate's
  coupling into a summing node injects charge in proportion to outp - vcm
  every cycle, and unequal on the two sides it is not common mode. The spines
  now mirror the two halves about the quiet bias nets, so inp and inn couple
  only to quiet nets (inp to vbp 14.7 fF, inn about 7 fF in all). Left over:
  outp to rpb 27.5 fF against outn to rnb 26.1 fF, outp to xp 11 fF against
  outn to xn 7.4 fF, and cmfb to rnt 20 fF with no match on rpt.
- The extracted OTA keeps its DC gain (72.28 dB at tt against 72.22 dB on the
  schematic) and loses about 6 deg of phase margin at tt (80.9 against
  87.1 deg), most likely from the wiring on the folding and output nodes.
- The extracted OTA leaked its chopped offsets into the residual offset:
  5 nA injected into f1 with no mismatch gave 193 uV of residual on the
  extracted netlist against under 1 uV on the schematic. Removing the four
  wiring capacitors between the summing nodes and the chopped gates (inp to
  gp 16.5 fF, inn to gn 16.7 fF) cut it to 20 uV; balancing the couplings of
  the output side hardly helped (150 to 180 uV). Such a capacitor sits across
  the input chopper, so the charge that it moves into the summing node flips
  sign with the chop state, like the chopped offset on the gate. A supply
  spine now separates each summing node from its gate, a track of the row's
  bulk runs on both sides of gp, gn and the summing pair in every channel,
  and inp and inn sit next to each other in the middle. The injection now
  leaves -3 uV, the offset without mismatch fell from -34 to -18 uV, inp to
  vbp from 14.8 to 0.15 fF, and int1_residual_offset went from -229..+187 uV
  to -158..+42 uV over the four corners (10 samples each; the extraction
  numbers the devices differently, so the samples are new draws).
- The kit's KLayout LVS deck, run once by hand, ran out of memory (15 GB) and
  then stopped in its netlist reader on the schematic's inline comments. On a
  copy without them it reported a mismatch that comes from convention: it
  extracts the taps as devices, so the bulk nets stay apart from vdda and
  vss, and it keeps the shorted dummies. Further differences were not looked
  for. The sign-off's own LVS (Magic and netgen) matches 51 devices and 14
  ports.

Block benches
-------------

- The clock generator bench reached its operating point at ss_cold only
  through ngspice's transient fallback. The bench started in phi1, where the
  reset latch and both chop counter masters hold and have two stable states,
  and the middle nodes of the off stacks carry only leakage (sel2_m came out
  at 1.28 V on a 1.14 V supply). The supplies, vcm and rst_req now rise from
  0 V over 2 us, so the operating point is the unpowered circuit. The first
  phi2 then loads the reset request, and preset clears the counter and sets
  both comparators' bits.
- int1_step and int1_offset reached their operating points only through the
  transient fallback at tt, ss_hot and ss_cold. The summing nodes, the
  sampling plates and both CMFB capacitors have no DC path with the switches
  open, and a nodeset is released after the first iterations. Every source
  now rises from zero (over 2 us, and over 0.2 us in the offset bench, ahead
  of its first phi1), so these nodes start uncharged and the reset cycles
  set them. In the offset bench the phases that idle high are referred to
  vdda, because with those gates at full level over an unpowered supply
  ss_cold still fell back. Settling moved by at most 0.012 us and the
  nominal offset by 0.44 uV.
- The planted fault chop_clear_on_int_rst was not counted as caught, because
  its ss_cold copy failed in the operating point. With the start from the
  unpowered circuit it gives chop_errors = 4 (- + + -) at every corner.
- In the first CI run with gear at second order, the planted fault's copy
  stopped with timestep too small at 0.32 us at tt, in the supply ramp of the
  clock generator bench, where steps of up to 250 ns met the latches taking
  their states. A bench-only source now puts a breakpoint every 10 ns through
  the ramp. The clock generator rows are unchanged, and the fault gives
  chop_errors = 4 at every corner.
- Gear at second order with vntol = 1e-6 replaced gear at first order with
  vntol = 1e-7 for every bench: int1_step at tt took 57 CPU-s instead of
  134 CPU-s, and its settling read 5.74 us instead of 6.12 us. The clock
  generator rows moved by under 0.2 ns and 0.5 nA.

Converter run time
------------------

The model agreement row needs fifteen transistor conversions (three corners,
five inputs), each 162 cycles from the supply ramp to the end of the first
frame. At the 6.2 CPU-s a cycle of the CI run of e00ef19 that is about
250 CPU-minutes, on top of the 120 CPU-minutes of the four two-conversion
runs, against 200 CPU-minutes for the whole CI run. A 3 ms copy of the
converter bench at tt (60 cycles, run by hand on the netlist of that CI run)
spent 88% of its 430 CPU-s loading the matrix, that is evaluating the kit's
MOS model, 6% factoring and 2% solving. It took 3594 Newton iterations and
851 accepted and 304 rejected time points a cycle. About 100 time points a
half cycle are set by the bench's step bound, the rest by the switching
events of the clock generator, the comparator and the integrator switches,
where the truncation error asks for steps of 0.02 to 0.5 ns.

- Attempt 1 (conversion_cpu): trtol raised from 7 on the same 3 ms copy.
  trtol = 20 cut the iterations by 23% and moved x1 at the phase ends by at
  most 9 uV. trtol = 50 cut them by 39%, but x1 drifted from the reference
  run by 390 uV over the first 25 cycles of the frame. trtol = 100 and 200
  cut them by 52% and 62%, and x1 drifted by about 50 uV a cycle until
  decisions differed from the reference run.
- Attempt 2: reltol raised from 1e-4. 3e-4 cut the iterations by 27% with
  45 uV of drift in x1 over 25 cycles. 1e-3 stopped with timestep too small
  at 2300 us, and 2e-4 with trtol = 50 at 2700 us, so the looser Newton test
  brings back the divergence at switching events.
- Attempt 3: the bench's step bound widened from about 2.2 ns (a 50 ns sine)
  to about 3 ns (70 ns) with trtol = 100: 55% fewer iterations, and the same
  drift as trtol = 100 alone (1.2 mV in x1 over 25 cycles).
- So none of the settings that keep x1 within 10 uV of the reference saves
  more than a quarter of the CPU, and the fifteen conversions do not fit in
  CI. They run outside it, side by side, in make model_check, and the row
  stays on the pending list with the figures of that run. Fewer switching
  events a cycle or a cheaper model evaluation would be needed to bring them
  back.

Model and its parameters
------------------------

- Icarus 13 crashed on a string queue and on a string cast inside a task,
  ran a case on strings wrongly, read "\r" as a plain r and rejected queues
  as function arguments. The model keeps its strings at module level, uses
  an if-chain and character codes, and holds the gain tables in flat arrays.
  Some of its run-time errors print VVP ERROR and carry on, so the logic
  bench and the model benches treat such a line as a failed run.
- The first 1024-step ramp took 17.5 CPU-s in Icarus. Static functions, a
  table search that starts from the last row and a single solve step in
  phi1 brought it to 5.5 CPU-s.
- The block bench for settling stopped with timestep too small at 0.51 us
  at ss_cold, in the supply ramp, where the latches and the bias take their
  state under long steps. A bench-only sine on its own capacitor bounds the
  step through the ramp and the measured phi2, as in the converter bench.
- The OTA gain decks needed gmin stepping at every operating point (9.7 CPU-s
  at ss_hot). A DC sweep of the hold current with AC runs at its points and
  noopiter brought them to 3.3 CPU-s.
- At the phi2e edge x1 first jumps 0.30 to 0.33 V away from its final value
  and x2 about 0.09 V, and only then slews. The settling fit starts at the
  peak of that kick, and reproduces the transistors' 0.05% settling time
  within 0.2 us.
- The parasitic capacitance at the first OTA's summing node is 152 fF a
  side, 61% of Cs1: 15 fF of wire and 137 fF of the weak-inversion input
  pair. The model's feedback factor carries it.
- At ss_hot the first OTA's gain falls to 65.3 dB at +-0.35 V, 59.0 dB at
  +-0.40 V and 46.5 dB at +-0.50 V differential output. The converter's x1
  stays within 0.34 V there, and the gain table carries the fall into the
  model's INL.
- Finite gain leaks Cs1 / (Ci1 A) of the state a cycle, not 1 / A, so a flat
  60 dB gives -0.055% of gain error where the plan's budget took -0.1%. The
  design review's case of 60 dB at rest falling to 40 dB at +-0.36 V gives
  0.042% FS of INL in the model, not 0.084%.
- The model's INL at ss_hot is 0.037% FS with the product's two-stage CoI
  decimator, which meets the specification's 0.05% but not the 0.02%
  stretch. The same decisions through a third CoI stage give 0.029% FS, so a
  third stage alone does not reach the stretch either. Its error is the sum
  of x2 over the frame, which does not average out. Without noise the third
  stage gives 0.025% FS.

Logic flow
----------

- The first SDC bounded rst_n to 1 us while rst_req had a 1 us output delay
  ahead of the falling edge. A max-delay bound to an output port has that
  port's output delay taken off it, so the path had no required time left
  and missed by 0.48 ns at the slow corner. The bound is now 2.5 us and
  covers the latch setup.
- A clean detailed route leaves an empty report, and the stock flow exits 0
  even when routing ends with violations (a trial at 75% utilisation stopped
  after one pass with 54). The flow script counts the report's entries and
  requires them to match the router's last count in its log.
- OpenSTA does not sort the path reports within a path group by slack, so
  the timing script reports one path to every endpoint and takes the worst.

Model comparison runs
---------------------

- The first make model_check run (rst_req loaded with 5 fF) stopped with
  timestep too small at ss_hot with -0.45 V in, at 1725.12 us, as rst_req
  fell through its buffer at the start of the first frame. The same deck
  stopped at the same time again, and a copy with 20 fF on rst_req ran
  through that edge. 20 fF stands for the route from the logic to the clock
  generator. The runs of that first attempt that finished (tt at all five
  inputs, ss_hot at -0.2 and 0 V) gave codes within 2 of the model's.
- The same 20 fF in the two-conversion bench stopped its run at tt with
  timestep too small at 4575.16 us, in the clean-clone CI run of 1e46827,
  which was then stopped. That bench keeps 5 fF, with which it is the deck
  that converted at every corner in CI, and only the one-conversion bench
  carries 20 fF. A change that should only help moves the stop to another
  event, so the risk of finding F1 is not removed by either deck, and every
  run of both benches shows whether it finished.
- make model_check of dfe9d8d, on 2026-12-24 with four jobs beside a CI
  run, finished all fifteen conversions: the transistor codes were within 0
  to 2 of the model's (worst 2 at tt with -0.45 and +0.45 V in, where the
  transistors give 515 and 3581 and the model 513 and 3583). Between those
  two inputs the model's gain error is -0.07% and the transistors' -0.20%,
  so the model did not carry all of the converter's gain error at tt. The
  conversions took 13.4 to 14.8 CPU-minutes of transient each, 211 in all.
- make model_check at tt after the chop timing change, on the deck of
  revision 657b694 in the work tree on 2026-12-24: the transistors gave 513,
  2047 and 3583 at -0.45, 0 and +0.45 V, and the model 513, 2048 and 3583.
  The +-0.45 V spans are now equal (3070 codes, -0.065% against the ideal
  3072), so the leak that the chop change removed was the difference. The
  runs at -0.2 and +0.2 V both stopped with timestep too small at
  5725.18 us, 180 ns after a clock edge in cycle 80 of the frame. Each
  conversion took 61 to 62 CPU-minutes, with nine runs sharing eight cores.

Chop timing
-----------

- The chop state stepped as phi1 started, on the edge that connects Cs2 to x1.
  A short copy of the converter bench at ff_hot (make chop_probe, the first
  20 cycles of frame 1 at +0.4 V, first OTA extracted before its cascode
  change) showed the chop edge 1 to 5 ns after phi1's 50% point, with OTA1's
  gate difference at the edge up to 38.6 mV (four of ten edges at 34 to
  39 mV, the others -0.05 and -1.8 to -2.0 mV) and peaking at 42 to 87 mV
  within 2 us. 137 fF of gate times 38 mV is about 5 fC moved onto Ci1 at
  such an edge.
- The counter's slaves now open only while phi2 is low, so the state steps in
  the gap after phi2, where OTA1's input has settled. The same probe on the
  new clock generator puts the edges 66 to 71 ns before phi1 rises, with the
  gate difference at the edge -0.05 mV on one direction and 5.3 mV on the
  other, the same at x1 from 0.16 to 0.29 V, so it is the chopper's own
  transition and not a share of x1. The kick peaks (43 to 89 mV) now come
  after the swap.
- First cut: slaves on NOR(sel2, phi2). sel2 ramps for about 300 ns, and the
  NOR had not fallen when phi2 rose, so master and slave were open together
  and the ring stepped twice a cycle (+ - + - at tt, 162 nA at ff_hot). The
  slaves now shut on late2_b, which falls early on the sel2 ramp.
- Second cut: masters on phi2. At ff_hot clock2_b rose with phi2 still at
  0.65 V, so the masters' NMOS were still on when the slaves opened, and the
  ring stepped twice once in four cycles (chop_start 1 at ff_hot). The
  masters now open on phi2e, which falls at least 20 ns ahead of phi2, and
  the slaves open on clock2_b after phi2 falls. chop_start is 0 at all four
  corners, the clock generator draws 49.4 nA at tt (48.4 nA before), and the
  phase gap is unchanged.

- The converter bench at the four corners on the new clock generator, with
  the first OTA, second OTA and comparator extracted (signoff sim of
  revision b64608d in the work tree): gain error +0.012% at tt, -0.025% at
  ss_cold and -0.025% at ff_hot (codes 3413 and 682, 3413 and 683, 3412 and
  682), against -0.171%, -0.025% and -0.245% in CI of dfe9d8d. The leak was
  the transistors' gain error beyond the model's. The ss_hot run stopped on a
  NaN Newton solve at 13575.3 us, in cycle 110 of the second frame, 260 ns
  after a rising clock edge, as phi2e rose. Its steps there were already 0.2
  to 1 ns.
- The bench's step window ended at 330 ns after each edge, while at ss_hot the
  late phases rise up to 280 ns after it and the integrators slew for about
  150 ns more. With the window widened to 450 ns (signoff sim in the work
  tree on revision 3fa2930, 2026-12-24), ss_hot, ss_cold and ff_hot
  converted with 128 decisions in each frame and a clean chop sequence:
  3413 and 683, 3413 and 683, 3412 and 682, at 90.6 to 92.4 CPU-minutes a run
  (about 12% more time points than before). tt stopped at 14525.1 us, 100 ns
  after the clock edge that follows the bench's last measurement at
  14524 us, so all its figures had been taken. The bench now ends on that
  edge. The clean-clone CI run of 657b694 converted with it at all four
  corners, with 128 decisions in each frame and a clean chop sequence: 3413
  and 682 at tt (gain error +0.012%), 3413 and 683 at ss_hot and ss_cold
  (-0.025%), 3412 and 682 at ff_hot (-0.025%), at 83.7 to 85.9 CPU-minutes
  a run.
- The same runs took 81 to 84 CPU-minutes a corner with eight runs sharing
  the machine. The first 44 cycles of the bench took 650 CPU-s on the
  revision before the drawn leaves and 850 to 940 CPU-s on this one, on the
  same machine; with the second OTA and the comparator from their
  schematics it was 851 CPU-s, and with the old clock generator 910 CPU-s.
  Both revisions are about twice the CPU a cycle that CI of dfe9d8d measured
  on an earlier machine.
- After the chopper clock drivers were changed and the clock generator's wire
  estimates raised to 5 fF, the clean-clone CI run of aace819 (2026-12-25)
  converted at tt, ss_cold and ff_hot, and stopped at ss_hot with "Timestep
  too small" at 11025.3 us, 300 ns after a rising clock edge in cycle 58 of
  the second frame, inside the step window. The four converter rows that
  hold ss_hot are on the pending list with it. The bench's saved waves show
  the event: cmp_clk fell 20 ns after the edge, and at 255 ns phi2 closed
  the integrating switches, x1 slewed 45 mV in 20 ns, and the solve failed
  at 277 ns with steps of 1.3 ns. The clean-clone CI run of 40203eb, with
  the same netlist, stopped at the same time.

First OTA gain and common mode
------------------------------

- ota1_ac and the model's OTA1 sweep held the outputs 2 to 5 mV above vcm,
  while the converter's CMFB leaves x1 6.5 to 27 mV above it. Held at the
  converter's common mode (plus the bench's own 2 to 6 mV), the gain over
  +-0.18 V per side at ss_hot falls 0.2 dB a mV: 63.2 dB at 7 mV, 61.1 dB at
  17 mV and 58.6 dB at 27 mV, on the extracted OTA1 before its cascode
  change. Both benches now hold the common mode at or above the converter's
  at each corner.
- The configuration of the first OTA alone held its 70 dB DC gain row by
  0.01 dB at ff_hot. The cascodes of both types went from l = 2 um to 3 um
  at the same W/L. With the replica of the NMOS cascode lengthened too, the
  sinks lost Vds at ff_hot and the gain fell to 66.3 dB, so the replica stays
  at l = 1 um. On the extracted OTA at the converter's common mode: DC gain
  71.96 dB at ff_hot (75.93, 73.48 and 76.54 dB at tt, ss_hot and ss_cold),
  gain over the swing 61.92 dB at ss_hot, phase margin 76.8 to 80.5 deg.

Residual offset bench
---------------------

- The residual-offset bench first ran with the reference live (0.9 V and
  0.3 V behind 1 kohm and 20 pF) and bit alternating from 1 in cycle 0,
  changing 300 ns into each phi1, so the DAC moves x1 by a sixth of VREF each
  cycle (x1 spans about 0.43 V peak to peak with the kicks). Its phases were
  bench sources, with the chop edge in the gap after phi2 as the clock
  generator places it. Without mismatch it gave -16.7 uV at tt and
  -41.7 uV at ff_hot.
- The same bench driven by the clock generator itself gave -83.3 uV at tt
  without mismatch and took 175 CPU-s a run, against 38 CPU-s for the
  bench-source version, so at first it ran outside CI (make offset_clockgen,
  since removed).
- That mismatch run (revision 657b694 in the work tree, 2026-12-24, the same
  10 seeds a corner) missed the specification's 300 uV at ff_hot: -353.3 to
  -152.9 uV over 9 runs, against -117.5 to +90.8 uV from the bench-source
  phases over the four corners. tt gave -167.7 to -31.4 uV (9 runs), ss_hot
  -103.1 to +75.0 uV (10 runs) and ss_cold -85.5 to +75.3 uV (7 runs). The
  clock generator's own phases move the residual by about -70 uV at tt and
  -150 to -250 uV at ff_hot, where x1's common mode also ends 58 mV above
  vcm (38 mV at tt). Five runs stopped with
  timestep too small, three of them in the supply ramp or the first cycles.
  The row in CI then still ran on bench-source phases, so it did not see
  this.
- Without mismatch the clock-generator bench gave -235.2 uV at ff_hot and
  -86.8 uV at tt. Copies of the bench-source deck at ff_hot without mismatch
  (outside CI, on 2026-12-24) narrow it down. The deck as it is gives
  -39.5 uV. With the clock generator's timing at ff_hot, 65 to 80 ns gaps and
  a 30 ns early lead, it gives -32.4 uV, so the gaps are not the cause. With
  chop_b stepping 3 ns after chop it gives -149.6 uV, and 10 ns after it
  -110.7 uV. In the clock generator chop_b is driven from state0_b, one
  inverter after state0, and both drivers are l = 1 um devices with unequal
  rise and fall, so the two chopper clocks do not cross together. That skew
  is the likeliest cause.
- In the clock-generator bench at ff_hot the two cross 2.8 ns apart, chop_b
  late where chop falls and early where chop rises. So the skew comes from
  the drivers' rise against their fall (4.4 ns fall, 6.1 ns rise), more than
  from the inverter between state0 and state0_b, and it changes sign with the
  direction of the step. Trials on a copy of the clock generator, none kept:
  a transmission gate in chop's path alone moved its edge by 0.1 ns; a weak
  cross-coupled pair between chop and chop_b left 2.8 ns; a transmission
  gate of l = 0.5 um with the driver PMOS at 0.42 um gave +0.9 and -1.7 ns,
  and at 0.8 um -1.6 and +0.5 ns; at 0.6 um the chop counter stepped a cycle
  late on its second step.
- The fix: both chopper clocks now start from one private inverter on
  state0, so the counter sees one small gate, and each passes one more stage
  (an inverter for chop, an open transmission gate of about the same delay
  for chop_b) into its driver, whose PMOS is four times its NMOS so that it
  rises as fast as it falls. On copies of the ff_hot deck without mismatch,
  driver PMOS widths of 0.3, 0.45 and 0.6 um gave skews of +-2.8, +-1.0 and
  -0.1/0 ns and residuals of -234.4, -41.2 and +40.2 uV. A weak cross-coupled
  pair between the two driver inputs, on the 0.45 um drivers, still left
  +-1.0 ns (-35.5 uV). We kept 0.6 um. The clock-generator bench then gave
  -0.1 ns on both edges at tt, and the residual without mismatch came to
  +11.0 uV at tt (-86.8 uV before), +8.9 uV at ss_hot and +41.7 uV at ff_hot
  (-235.2 uV before). chop_start and the clock generator's other rows hold
  at the four corners.
- With the skew gone, the row in CI runs on the clock generator itself: the
  bench int1_offset takes its phases and chop from the clock generator, with
  the reference live and bit alternating from a bench source. Three runs of
  it stopped on the solver. With the 1 us step cap alone, ss_cold stopped on
  a clock edge at 275 us. With breakpoints after every clock edge, tt sample 6
  stopped at 925.178 us. With the converter's step bound (tool notes,
  section "Whole-converter transient"), tt sample 5 stopped at
  875.177 us, one stop in 24 runs. A dump of that run's last accepted points
  shows phi2e rising and opening the chop counter's masters, which kicked
  master0 63 mV above the supply, with steps of 0.5 to 1.8 ns before the
  failed one. Copies with 5 fF in place of 2 fF on the counter's latch nodes,
  or with rshunt = 1e12, went through that event. The drawn leaves carry far
  more wire than their first estimates, so every wire estimate in the clock
  generator is now 5 fF, and the bench keeps the converter's step bound. Each
  run took 415 to 500 s of wall time in CI, against 38 CPU-s for the old
  bench-source deck.
- The clean-clone CI run of aace819 (2026-12-25) ran the row's mismatch run
  on the clock generator with no solver stop in its 50 runs: -89.2 to
  +100.6 uV at tt, -89.2 to +102.5 uV at ss_hot, -90.4 to +56.6 uV at
  ss_cold, -110.6 to +183.1 uV at ff_hot, and -110.4 to +173.7 uV at ff_hot
  and 0 C, inside +-300 uV. The 50 runs added about 350 CPU-minutes to CI.

Second OTA layout
-----------------

- The first cut passed DRC and LVS but put every bias device in one row, which
  stretched the cell to 149 by 81 um (11,972 um2). A tail row, a diode row and
  the long cascode diode in the switch row brought it to 78 by 87 um
  (6,752 um2).
- The folding sources have three units a side, which cannot share a centroid
  in one row. They are drawn DABBAABD, with the halves' centroids a third of
  a unit apart.
- Extracted, the second OTA loses about 6 deg of phase margin against the
  schematic with its estimated loads: the worst moved from 85.3 deg (ff_hot)
  to 79.6 deg (tt), because the outputs carry 42 to 51 fF of wiring against
  the 7 fF estimate. Left over: outn to swn 14.0 fF against outp to swp
  9.2 fF, foldn 36 fF against foldp 30 fF.

Comparator layout
-----------------

- The first cut used a plain mirrored net order with every spine on the left,
  so the set and reset halves got tracks and stubs of different length, and
  cmp_clk ran beside set_b only (4.3 fF against 0.4 fF on reset_b). The
  extraction then had +3.4 mV of systematic offset at tt, and the +1 mV
  decision never switched. The core nets now sit between supply spines, the
  inputs and core nets are guarded by the row bulk, and the builder extends
  the lighter track of each balanced pair so that both halves have equal
  wire in every channel.
- A bench-only ramp probe on the extraction still finds -0.37 to -0.62 mV of
  systematic offset at tt and ss_cold (+0.05 mV on the schematic), most
  likely from dp to set_b 11.3 fF against dn to reset_b 10.6 fF. The decision
  time row holds with margin (17 to 27 ns for 1 mV against 2 us), and the
  loop takes the comparator's offset after both integrators.
- The drawn comparator decides about four times slower than the schematic,
  because its core nodes carry 31 to 45 fF of wiring against the 1 fF
  estimates.

The kit's KLayout LVS
---------------------

- The deck reads only M, C and R lines and stops on inline comments, so the
  reference netlist is written from the schematic without them, with one
  shorted dummy a D unit of the drawing plan and one ptap1 or ntap1 a MOS row
  (R lines, tie then well), each PMOS bulk on the NWell net of its row.
- On the drawn first OTA the deck reported 12 mismatches, all on the input
  and upper folding choppers: it compares nets only through device
  terminals, and the two halves of a chopper are symmetric, so it paired gp
  with gn (and f1 with f2) the wrong way round. With those names swapped the
  layout's devices equal the reference exactly. The bench runs the deck on a
  copy of the GDS with text labels on each inner net's first track, taken
  from the drawing plan; the drawn GDS itself is not changed. With the
  labels, the planted fault dummy_gates_floating gives 29 mismatches and a
  swapped chop phase on two input switches gives 22.

