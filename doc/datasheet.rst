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
triangular weights cancel, so the first OTA's offset and flicker noise do not
reach the code.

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
comes from the crossing runs of the first integrator at ss_cold with the
sensor's common mode at 0.5 and 0.7 V (Corner crossings, section "Input
common-mode range").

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
calibration, from the model_inl bench of the run named under the table:

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot (model)
     - Before calibration
     - After calibration
   * - INL from the best-fit line (% FS)
     - INL_BEFORE
     - INL_AFTER
   * - Gain error (%)
     - GAIN_BEFORE
     - GAIN_AFTER
   * - Offset (LSB)
     - OFFSET_BEFORE
     - OFFSET_AFTER

The calibration leaves the INL as it is, because INL is taken from the
best-fit line. The same decisions through a third CoI stage give
INL_THIRD % FS, so the 0.02% stretch needs more than a third stage.

Specification
-------------

SPEC_TABLE_INTRO

SPEC_TABLE

Plots
-----

The plots are written by ``make plots`` (scripts/plots.py) from the run
folders named in each plot.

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
