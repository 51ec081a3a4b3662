Incremental delta-sigma ADC, IHP SG13G2: datasheet
=================================================

The IP is a second-order incremental delta-sigma ADC for a harvester-powered
sensor chip. It converts a differential DC voltage of up to +-0.48 V around
0.6 V into a 12-bit offset-binary code once every 128 cycles of a 20 kHz
clock, 156.25 codes a second, and draws about 0.5 uA from its 1.2 V analog
supply. The analog part is a hard macro of five blocks (two switched-capacitor
integrators on folded-cascode OTAs, the first one chopper-stabilized, a
StrongARM comparator, a clock generator and a trimmed bias). The conversion
logic is synthesisable SystemVerilog on the digital supply. A real-number
SystemVerilog model of the modulator stands in for the macro in system
simulation.

Each conversion frame starts with both integrators reset and the first
decision forced to +1, so every code is independent of the one before. The
chop sequence + - - + starts in cycle 0 of each frame, which the decimator's
triangular weights cancel, so the first OTA's offset and flicker noise reach
the code only as the first integrator's residual offset. Over the mismatch
run on the clock generator's own phases and chop (10 fixed-seed samples a
corner, reference live and bit alternating, schematic of the clock generator
with the drawn OTAs, clean-clone CI run of aace819) that residual lies within
-110.6 to +183.1 uV before calibration at the four corners, and within
-110.4 to +173.7 uV at ff_hot and 0 C, inside the specification's +-300 uV,
and the host's calibration removes it with the rest of the offset.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Pin
     - Direction
     - Function
   * - vinp, vinn
     - in
     - differential input, vin = vinp - vinn, common mode 0.5 to 0.7 V
   * - refp, refn, vcm
     - in
     - 0.9 V, 0.3 V and 0.6 V references, VREF = refp - refn = 0.6 V
   * - clk
     - in
     - 20 kHz conversion clock, low is the sampling phase
   * - ibias
     - in
     - 50 nA bias current, sunk by the host
   * - trim2, trim1, trim0
     - in
     - bias trim word, master current (8 + trim) / 12 of ibias scaled, 4 (100) nominal
   * - rst_n
     - in
     - logic reset, active low, asynchronous
   * - code[11:0]
     - out
     - result, registered once a frame
   * - valid
     - out
     - high for exactly one clk cycle per completed frame, from the edge that updates code
   * - vdda, vddd, vss
     - supply
     - analog supply, logic supply, ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typical
     - Max
   * - vdda, vddd (V)
     - 1.14
     - 1.2
     - 1.32
   * - Temperature (C)
     - 0
     - 27
     - 70
   * - Differential input (V)
     - -0.48
     -
     - 0.48
   * - Input common mode (V)
     - 0.5
     - 0.6
     - 0.7
   * - Clock frequency (kHz)
     -
     - 20
     -
   * - ibias (nA)
     -
     - 50
     -

The benches drive the references and the input through 1 kohm with real
edges, and decouple each reference with 20 pF. The input common-mode range
rests on one bench only, the first integrator's settling run at ss_cold with
the sensor's common mode at 0.5, 0.6 and 0.7 V (Corner crossings, section
"Input common-mode range"), where the first OTA's tail keeps at least 275 mV
of Vds. No converter run has been made away from 0.6 V.

Reference inputs
----------------

The DAC select of the first integrator connects refp and refn to the same
node for a gate delay at each change of bit, so each reference carries a
little charge straight to the other besides the DAC's own. The converter
bench gives the mean currents over a frame at +0.4 V in (clean-clone CI run
of revision 40203eb, schematic with the first OTA, second OTA and comparator
extracted; ss_hot from the CI run of 657b694, since the run of 40203eb stopped
there):

.. list-table::
   :header-rows: 1

   * - Corner
     - refp (nA)
     - refn (nA)
   * - tt
     - 1.52
     - -1.50
   * - ss_hot
     - 1.64
     - -1.63
   * - ss_cold
     - 1.64
     - -1.63
   * - ff_hot
     - 1.42
     - -1.40

The host's references must supply these mean currents, and their
decoupling must hold the charge of each bit change, which the design review
estimates at 50 to 100 fC: with 20 pF, as in the benches, that moves the
reference by at most 5 mV. The charge of a single change has not been
measured.

Transfer function and timing
----------------------------

The code is

.. code-block:: text

   code = 2048 + 2048 vin / VREF,   clamped to 0 .. 4095

so 1 LSB is 293 uV and the specified input covers codes 410 to 3686. The
frame counter counts the rising clk edges 0 to 127. rst_req is high during
count 0, while rst_n is low and for 32 cycles after rst_n rises, so the
common-mode loops settle before the first frame, and valid is given only for
a frame that started from reset. The first code after rst_n rises is
therefore registered 160 clk cycles later (8.0 ms at 20 kHz), and one code
follows every 128 cycles (6.4 ms).

Calibration
-----------

The host removes gain and offset with two conversions of known inputs, at
vin_minus = -0.4 V and vin_plus = +0.4 V (ideal codes 682.67 and 3413.33):

.. code-block:: text

   gain   = (code_plus - code_minus) / (ideal_plus - ideal_minus)
   offset = (code_plus + code_minus) / 2 - 2048
   corrected code = 2048 + (code - 2048 - offset) / gain

The model at ss_hot over the 1024-step ramp, with and without the
calibration, from the model_inl bench of the CI run named under Specification:

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot (model)
     - Before calibration
     - After calibration
   * - INL from the best-fit line (% FS)
     - 0.0368
     - 0.0368
   * - Gain error (%)
     - -0.0551
     - -0.0453
   * - Offset (LSB)
     - 0.002
     - 0.002

The calibration leaves the INL as it is, because INL is taken from the
best-fit line. The gain error left after it is the error of the two single
calibration conversions: in the model_inl run of revision dfe9d8d, the model's codes at -0.4 and +0.4 V were 682 and
3414, 1.3 and 1.4 codes from a least-squares line through the 64 ramp steps
within 30 mV of each level. Calibrating on those two fitted codes in place
of the single conversions leaves a gain error of -0.003% (worked out from
the same ramp by a one-off script run on the run's ramp.txt, not by a
bench). Averaging several conversions at each level moves the host's
calibration toward that figure; no bench has run such an averaged
calibration. The same decisions through a third CoI stage give
0.0296 % FS, so the 0.02% stretch needs more than a third stage.

Specification
-------------

Every row of the specification, with the design's figure at each corner
where the row is judged. All figures come from the clean-clone CI run of
revision 40203eb on 2026-12-25 (``bash .ci/run`` with an empty HOME, whose
``signoff run signoff/iadc.toml`` ended SIGNOFF OPEN, and whose runs of the
three drawn cells' configurations ended SIGNOFF PASS). The converter run at
ss_hot stopped on the solver at 11025.3 us, so signoff gives conversion,
gain_error, frame_decisions and chop_sequence no figure at any corner; at
tt, ss_cold and ff_hot the converter bench converted with codes 3413 and 683,
a gain error of -0.025%, 128 decisions in each frame and no wrong chop state
(its run logs). model_agreement is not measured in CI; ``make model_check`` at
tt on revision 657b694, before the chopper clock drivers changed, gave 0 to
1 code at -0.45, 0 and +0.45 V, and it was not rerun on this revision.

Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 70 C), ss_cold (1.14 V, 0 C) and
ff_hot (1.32 V, 70 C); int1_residual_offset_fast_cold is judged at ff_hot
with the temperature at 0 C. Source: "configured" marks a bench whose blocks
are all drawn, from their extracted layouts (capacitance only);
"schematic" marks a bench that holds at least one block from its schematic,
with the first OTA, the second OTA and the comparator from their extracted
layouts wherever they are in the bench; "model" marks the real-number model
with its parameters from block benches at that corner; "none" marks a row
without a figure; the logic rows come from RTL simulation in Icarus and from
the routed logic in the kit's stock flow, and have no analog corner, so they
stand in the tt column. Offsets over the mismatch run give the range of the
10 fixed-seed samples. inl_stretch is a stretch row, missed: the model gives
0.0368% FS with two CoI stages and 0.0296% with a third, against 0.02%
(Calibration, above). The table is written by ``scripts/results_table.py``
from the run's values.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - Source
   * - supply_current (uA)
     - <= 1.5
     - 0.5231
     -
     -
     -
     - schematic
   * - conversion_typical (LSB)
     - <= 12
     - 0.3402
     -
     -
     -
     - schematic
   * - conversion (LSB)
     - <= 12
     - no figure
     - no figure
     - no figure
     - no figure
     - none
   * - gain_error (%)
     - -0.5 to 0.5
     - no figure
     - no figure
     - no figure
     - no figure
     - none
   * - ota1_dc_gain (dB)
     - >= 60
     - 75.93
     - 73.48
     - 76.54
     - 71.96
     - configured
   * - ota1_phase_margin (deg)
     - >= 55
     - 77.11
     - 79.45
     - 80.54
     - 76.82
     - configured
   * - int1_settling (us)
     - <= 20
     - 6.239
     - 7.212
     - 6.486
     - 6.141
     - schematic
   * - int1_residual_offset (uV)
     - -300 to 300
     - -89.22 to 100.6 (10 samples)
     - -89.17 to 102.5 (10 samples)
     - -90.38 to 56.58 (10 samples)
     - -110.6 to 183.1 (10 samples)
     - schematic
   * - ota2_phase_margin (deg)
     - >= 55
     - 79.95
     - 80
     - 80.19
     - 80.05
     - configured
   * - inl (% FS)
     - <= 0.05
     -
     - 0.03682
     -
     -
     - model (schematic block benches)
   * - inl_stretch (stretch) (% FS)
     - <= 0.02
     -
     - 0.03682
     -
     -
     - model (schematic block benches)
   * - model_agreement (LSB)
     - <= 4
     - no figure
     - no figure
     - no figure
     -
     - none
   * - input_noise (stretch) (uV rms)
     - <= 40
     - 32.55
     - 36.07
     - 33.11
     - 34.01
     - configured
   * - logic_bench_failures (checks)
     - <= 0
     - 0
     -
     -
     -
     - RTL, Icarus
   * - logic_reset_unknowns (outputs)
     - <= 0
     - 0
     -
     -
     -
     - RTL, Icarus
   * - flow_setup_slack_slow (ns)
     - >= 0
     - 1500
     -
     -
     -
     - routed logic, stock flow
   * - flow_hold_slack_slow (ns)
     - >= 0
     - 0.4162
     -
     -
     -
     - routed logic, stock flow
   * - flow_setup_slack_fast (ns)
     - >= 0
     - 1500
     -
     -
     -
     - routed logic, stock flow
   * - flow_hold_slack_fast (ns)
     - >= 0
     - 0.1724
     -
     -
     -
     - routed logic, stock flow
   * - flow_route_violations (violations)
     - <= 0
     - 0
     -
     -
     -
     - routed logic, stock flow
   * - frame_decisions (decisions)
     - <= 0
     - no figure
     - no figure
     - no figure
     - no figure
     - none
   * - chop_sequence (cycles)
     - <= 0
     - no figure
     - no figure
     - no figure
     - no figure
     - none
   * - ota1_gain_swing (dB)
     - >= 60
     - 75.59
     - 61.92
     - 68.3
     - 71.21
     - configured
   * - int1_residual_offset_fast_cold (uV)
     - -300 to 300
     -
     -
     -
     - -110.4 to 173.7 (10 samples)
     - schematic
   * - phase_gap (ns)
     - >= 50
     - 111.3
     - 174.4
     - 159.4
     - 81.15
     - schematic
   * - phase_gap_max (ns)
     - <= 1000
     - 115.5
     - 180.1
     - 163.3
     - 83
     - schematic
   * - early_lead (ns)
     - >= 20
     - 40.52
     - 60.56
     - 49.7
     - 34.39
     - schematic
   * - chop_start (cycles)
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - first_decision (cycles)
     - <= 0
     - 0
     - 0
     - 0
     - 0
     - schematic
   * - clockgen_current (nA)
     - <= 60
     - 52.11
     -
     -
     -
     - schematic
   * - ota1_klayout_lvs (mismatches)
     - <= 0
     - 0
     -
     -
     -
     - configured
   * - ota2_klayout_lvs (mismatches)
     - <= 0
     - 0
     -
     -
     -
     - configured
   * - comparator_klayout_lvs (mismatches)
     - <= 0
     - 0
     -
     -
     -
     - configured

Plots
-----

The plots are written by ``make plots`` (scripts/plots.py) from the run
folders of a CI run and of make model_check; each plot names its run and its
source under its axes. model_inl.png, ota1_loop.png and adc_frame.png come
from the CI run named under Specification. model_check.png is still that of
make model_check of revision dfe9d8d, before the chop timing change, since
the run of this revision covers tt at three inputs only. The drawn first OTA
is plotted by layout/plot.py from the layout that layout/ota1.py
draws.

.. figure:: model_inl.png

   The model's code less the best-fit line over the 1024-step ramp at ss_hot.

.. figure:: model_check.png

   Code less the ideal code at the five DC inputs of the model agreement row,
   the model beside the transistor converter, at tt, ss_hot and ss_cold.

.. figure:: ota1_loop.png

   The first OTA's loop gain in its integrator, in the sampling (phi1) and
   integrating (phi2) configuration, at the four corners, extracted layout.

.. figure:: adc_frame.png

   x1 and x2 over the first frame of the converter bench at +0.4 V, tt.

.. figure:: ota1_layout.png

   The drawn first OTA with its CMFB capacitors.

.. figure:: ota2_layout.png

   The drawn second OTA.

.. figure:: comparator_layout.png

   The drawn comparator.

Drawn cells
-----------

Each drawn cell is written by its script under layout/ from the kit's
PCells, is clean in the kit's KLayout DRC deck, matches its schematic in the
sign-off LVS and in the kit's KLayout LVS deck, and is simulated from its
extraction (capacitance only) in every bench that holds it. Areas and rows
from ``signoff run`` of each cell's own configuration (signoff/ota1.toml,
signoff/ota2.toml, signoff/comparator.toml) in the work tree, each ending
SIGNOFF PASS, on the cells as now drawn:

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Own row
   * - ota1
     - 9894
     - DC gain >= 70 dB at rest: 71.96 dB at ff_hot, the worst corner
   * - ota2
     - 6752
     - phase margin >= 55 deg: 79.55 deg at tt, the worst corner
   * - comparator
     - 2132
     - decision for 1 mV within 2 us: 26.6 ns at ss_hot, the worst corner
