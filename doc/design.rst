Design note
===========

The converter is a second-order cascade-of-integrators loop with a 1-bit
quantizer, run for 128 cycles of a 20 kHz clock per conversion. Both
integrators are reset in the sampling phase of cycle 0 and the first decision
is forced to +1, so each frame is a complete incremental conversion. With
u = vin / VREF, v = +-1 and the coefficients a1 = b1 = 1/6, c1 = 0.6,
a2 = 0.3, the states in units of VREF follow

.. code-block:: text

   x1[k+1] = x1[k] + a1 (u - v[k])
   x2[k+1] = x2[k] + c1 x1[k] - a2 v[k]        v[k] = sign(x2[k]), v[0] = +1

and the CoI decimator forms D = sum of the running sums plus 3 times the last
sum, then code = 2048 + round(129 D / 512). A 12-bit code step is 293 uV for
VREF = 0.6 V.

Error budget
------------

We split the error of a conversion among the sources below and set a block
target from each share. The measured column comes from the clean-clone CI run
of revision e00ef19 (`signoff run signoff/iadc.toml`), with the first OTA
from its extracted layout and every other block from its schematic, unless a
row names another run. Where a figure spans corners it is the range over tt,
ss_hot, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 20 18 30 32

   * - Source
     - Share
     - Block target
     - Measured
   * - Quantization and 12-bit rounding
     - best-fit INL 0.033% FS
     - M = 128, r = 3
     - INL 0.0369% FS at ss_hot with the model's kT/C noise (model_inl of
       the clean-clone CI run of dfe9d8d, model)
   * - kT/C
     - 26 uV rms at 27 C
     - Cs1 = 250 fF per side
     - 25.1 to 28.1 uV rms (noise bench, estimate, signoff sim at this
       revision)
   * - OTA1 thermal noise
     - 15 uV rms
     - sources and sinks in strong inversion, F at most 2
     - 19.1 to 22.7 uV rms (noise bench, estimate, signoff sim at this
       revision): over its share
   * - Total input noise
     - 30 uV rms at tt
     - stretch limit 40 uV rms
     - 32.5 uV at tt, 36.1 uV at ss_hot (noise bench, estimate)
   * - OTA1 offset and flicker noise
     - residual within +-300 uV
     - chopping + - - + from cycle 0
     - -110.6 to +183.1 uV over 10 mismatch samples at each corner, and
       -110.4 to +173.7 uV at ff_hot at 0 C, on the clock generator's
       phases (int1_offset, clean-clone CI of aace819)
   * - OTA2 offset
     - 0.43 mV input-referred
     - below 3 mV
     - about 2 mV sigma from the pair's area, not benched
   * - Finite gain of OTA1
     - -0.1% gain error
     - 70 dB at rest, 60 dB over +-0.18 V per side
     - 70.0 to 75.4 dB at rest (ota1_ac), 64.1 to 74.5 dB with the outputs
       0.18 V off vcm per side, lowest at ss_hot
   * - Settling of integrator 1
     - 0.05% within 20 us
     - slewing under 5 us, loaded tau under 1 us at ss_hot,
       beta GBW at least 160 kHz
     - 6.2 to 7.2 us (int1_step); 9.5 to 10.6 us from x1 = +0.36 V at
       trim 0 at ss_cold and ss_hot (corner crossings)
   * - Leakage into a virtual ground
     - 0.2 mV per pA of offset
     - T-switch reset
     - T-switches with the middle node at vcm
   * - Gain error, total
     - design target +-0.2%
     - specification +-0.5%
     - -0.17% at tt, -0.10% at ss_hot, -0.02% at ss_cold, -0.24% at ff_hot
       (adc bench, codes 3410 and 684, 3412 and 684, 3413 and 683, 3410 and
       686 at +-0.4 V): ff_hot is over the design target
   * - vdda current, total
     - 600 nA
     - bias 80, OTA1 300, OTA2 150, clockgen 60 nA
     - 0.515 uA at tt over the first frame (adc bench); 0.490 to 0.663 uA
       over the corners

Block targets
-------------

.. list-table::
   :header-rows: 1
   :widths: 16 44 40

   * - Block
     - Target
     - Measured at tt unless named
   * - bias
     - master (8 + trim) / 12 of ibias, at most 80 nA
     - 50.19 nA and 25.10 nA out at trim 4, 0.07 nA beyond the 50 nA input branch
   * - ota1
     - A0 70 dB, PM 65 deg in both phases, at most 300 nA
     - 74.85 dB, 79.2 deg (worse phase) from the extracted layout in CI;
       298 nA with its 50 nA reference (305 nA at ff_hot, operating point of
       the ota1_ac bench at this revision); PM 78.8 to 82.8 deg over corners
   * - ota2
     - A0 60 dB, PM 60 deg in both phases, at most 150 nA
     - 62.5 dB (hold phase), 85.4 deg, 140.6 nA; 56.8 dB in the hold phase
       at ff_hot: missed
   * - comparator
     - no static current, decision within 2 us for 1 mV at ss_cold
     - 5.4 ns at ss_cold, 5.2 ns at tt, leakage 0.7 nA at tt
   * - clockgen
     - gap 50 ns to 1 us, early lead at least 20 ns, at most 60 nA
     - gap 77 to 166 ns, lead 31 to 54 ns over corners, 48.4 nA

Conversion time
---------------

The converter bench runs the supply ramp, the 32-cycle hold, two conversions
and the reset after them, 290.5 cycles in all, with the logic co-simulated.
The kit's MOS model runs through OSDI without voltage limiting, and ngspice
retries a rejected step from the failed iterate, so a Newton solve that
diverges at a switching event either stops the run or leaves latches in their
other state. The bench therefore bounds the step around every clock edge:
breakpoints at 2 to 510 ns after each edge, doubling, and a smooth bench-only
waveform whose truncation error holds the step near 4 ns from 30 to 450 ns
after each edge and through the supply ramp. Between the windows the step cap
is 1 us. The figures below are from the clean-clone CI run of revision
657b694, four converter runs side by side on 8 cores, one ngspice thread
each (gear at second order, reltol = 1e-4), with the first OTA, the second
OTA and the comparator extracted. CPU is ngspice's own count for the
transient, and time points and iterations are its own counts, over the
290.5 cycles.

.. list-table::
   :header-rows: 1
   :widths: 16 20 20 22 22

   * - Corner
     - CPU a run
     - Time points a cycle
     - Newton iterations a cycle
     - Codes at +-0.4 V
   * - tt
     - 85.9 CPU-minutes
     - 1211
     - 3880
     - 3413, 682
   * - ss_hot
     - 85.9 CPU-minutes
     - 1169
     - 3817
     - 3413, 683
   * - ss_cold
     - 83.7 CPU-minutes
     - 1178
     - 3768
     - 3413, 683
   * - ff_hot
     - 84.9 CPU-minutes
     - 1211
     - 3851
     - 3412, 682

That is 17.8 CPU-s a cycle at tt, about 38 CPU-minutes for one 128-cycle
conversion, against a budget of 3 CPU-s a cycle. The same bench took 6.3
CPU-s a cycle in CI of e00ef19 on an earlier machine; on this machine the
revision before the drawn leaves already took about twice that a cycle, the
drawn leaves add 30 to 45%, and the window to 450 ns about 12% more time
points. Most of the CPU time is the evaluation of the kit's MOS model, so
only fewer events a cycle or fewer devices would cut it further. The miss
stands on the pending list. The whole CI run took 415.7 CPU-minutes of user
time and 90 minutes on 8 cores.

What is still open
------------------

The misses above stand in the pending list of the sign-off configuration,
with their reasons. The largest open items are the model comparison, which
agrees within 1 code at tt but runs outside CI for its CPU, the CPU time of a
whole-converter run, the INL stretch row (0.0368% FS, 0.0296% with a third
CoI stage, against 0.02%), and the CPU time of the residual-offset bench on
the clock generator.
