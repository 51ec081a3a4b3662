Corner crossings
================

The sign-off corners pair slow transistors with slow passives at the low
supply, and fast transistors with fast passives at the high supply. The
specification's ranges (supply 1.14 to 1.32 V, 0 to 70 C) allow other
combinations too. Before the corners are taken as closed, we ran the shortest
bench of every block once at the crossings below, outside CI.

============  ===  ===================  ==========  ===========
Crossing      MOS  Resistors, MIM, HBT  Supply (V)  Temperature
============  ===  ===================  ==========  ===========
ss_cold       ss   wcs                  1.14        0 C
ff_hot_low    ff   bcs                  1.14        70 C
ff_cold_high  ff   bcs                  1.32        0 C
tt_wcs        tt   wcs                  1.2         27 C
tt_bcs        tt   bcs                  1.2         27 C
============  ===  ===================  ==========  ===========

ss_cold is the sign-off corner itself. The logic supply vddd follows vdda in
every crossing.

Runs
----

``make crossings`` makes every run below. Its configuration includes the
sign-off configuration unchanged and adds the four new crossings as corners, so
every bench and row of CI applies as it stands. It is kept outside the sign-off
folder, so that ``make signoff`` never picks it up. ``--corner`` replaces the
corners of each row, so a row that the sign-off configuration holds at tt alone
is judged at every crossing here.

All figures come from one run of ``make crossings`` on 2026-12-24 at revision
60ff352, with OTA1 from its extracted layout (``build/layout/ota1.gds``) and
every other block from its schematic. The whole target took 15 minutes
and 25.5 CPU-minutes of user time on 8 cores.

=============  ===============================================================
Step           Command (``signoff sim crossings/crossings.toml`` ...)
=============  ===============================================================
blocks         ``ota1_ac int1_step ota2_ac clockgen noise --corner`` the five
               crossings ``--samples 0 -j 2``
offset         ``int1_offset --corner`` the five crossings ``--samples 10``
worst start    ``int1_step_worst --corner ss_hot,ss_cold``
vcm switches   ``int2_vcm_switches --corner ss_cold``
input cm       ``int1_step_cm --corner ss_cold --at vin_cm=0.5,0.6,0.7``
=============  ===============================================================

Rows
----

The rows of the sign-off configuration, with the worst figure over the five
crossings:

=====================  ============  =========  =============  ==========================
Row                    Limit         Worst      Where          Status
=====================  ============  =========  =============  ==========================
ota1_dc_gain           >= 60 dB      70.10      ff_hot_low     met, extracted
ota1_phase_margin      >= 55 deg     78.55      ff_cold_high   met, extracted
ota1_gain_swing        >= 60 dB      67.96      ff_hot_low     met, extracted
int1_settling          <= 20 us      6.688      tt_wcs         met
int1_residual_offset   +-300 uV      -163.6     ff_cold_high   met, extracted, 50 samples
ota2_phase_margin      >= 55 deg     85.11      ff_hot_low     met
input_noise (stretch)  <= 40 uV rms  34.55      ff_hot_low     met
phase_gap              >= 50 ns      67.42      ff_cold_high   met
phase_gap_max          <= 1000 ns    152.2      ss_cold        met
early_lead             >= 20 ns      25.53      ff_cold_high   met
chop_start             0 cycles      0          every one      met
first_decision         0 cycles      0          every one      met
clockgen_current       <= 60 nA      125.2      ff_hot_low     tt row, over at ff_hot_low
                                                               and ff_cold_high
=====================  ============  =========  =============  ==========================

Every block works at every crossing, and every row that the specification
holds at all corners is met at all five. ``make crossings`` still fails,
because the clock generator's current row, which the sign-off configuration
judges at tt alone, is over its 60 nA at the two fast crossings (see the
findings below).

First integrator
----------------

The loop gain of OTA1 in its integrator feedback (ota1_ac):

========================  =====  =======  ==========  ============  ======  ======
Figure                    Limit  ss_cold  ff_hot_low  ff_cold_high  tt_wcs  tt_bcs
========================  =====  =======  ==========  ============  ======  ======
dc_gain_db                >= 60  75.43    70.1        75.46         74.84   74.86
dc_gain_phi1_db                  75.47    70.18       75.62         74.9    74.91
dc_gain_phi2_db                  75.43    70.1        75.46         74.84   74.86
gain_swing_db             >= 60  69.75    67.96       75.04         74.52   74.54
gain_swing_phi1_plus_db          69.79    68.03       75.19         74.58   74.59
gain_swing_phi1_minus_db         69.77    68.03       75.19         74.58   74.59
gain_swing_phi2_plus_db          69.75    67.96       75.04         74.52   74.54
gain_swing_phi2_minus_db         69.79    67.96       75.05         74.53   74.55
phase_margin_deg          >= 55  82.81    78.85       78.55         79.76   78.7
phase_margin_phi1_deg            82.81    78.85       78.55         79.76   78.7
phase_margin_phi2_deg            84.58    82.19       82.05         83.15   82.18
unity_gain_phi1_khz              591.7    486.5       602.2         503.7   544.8
unity_gain_phi2_khz              379.5    347.4       430           350.5   389.1
cm_phi1_mv                       1.938    3.8083      4.7763        3.531   3.531
cm_phi2_mv                       1.9382   3.8152      4.7808        3.5322  3.5322
========================  =====  =======  ==========  ============  ======  ======

The bench also prints the differential swing that it holds for each gain over
the swing (swing_phi1_plus_v and its three siblings). It was 0.3596 to
0.3597 V in magnitude in all twenty cases.

Settling of integrator 1 after the phi2 edge (int1_step) and the noise
estimate from schematic .noise of the amplifier plus kT/C (noise):

=====================  =======  =======  ==========  ============  =======  =======
Figure                 Limit    ss_cold  ff_hot_low  ff_cold_high  tt_wcs   tt_bcs
=====================  =======  =======  ==========  ============  =======  =======
settling_us            <= 20    6.525    6.251       5.612         6.688    5.866
step_mv                         -180.7   -180.4      -180.4        -180.5   -180.6
x1_settled_mv                   -179.97  -179.92     -179.97       -179.97  -179.97
input_noise_uvrms      <= 40    33.111   34.554      30.219        32.435   32.646
ota_noise_uvrms                 21.647   20.133      16.895        19.031   19.389
ktc_noise_uvrms                 25.055   28.083      25.055        26.265   26.265
=====================  =======  =======  ==========  ============  =======  =======

x1_settled is printed in volts as well, with the same value. The input noise
row is a stretch row, and its figure is an estimate, not a transient noise run.

Residual offset of the first integrator over 10 fixed-seed mismatch samples
at each crossing (int1_offset, limit +-300 uV):

=====================  =======  ==========  ============  ======  ======
Figure (int1_offset)   ss_cold  ff_hot_low  ff_cold_high  tt_wcs  tt_bcs
=====================  =======  ==========  ============  ======  ======
Least (uV)             -104.9   -147.0      -163.6        -128.9  -122.7
Greatest (uV)          28.0     59.0        47.3          30.4    14.7
Sigma (uV)             36.4     56.8        66.8          45.2    42.9
x1_start sigma (mV)    2.00     1.74        1.69          1.84    1.83
=====================  =======  ==========  ============  ======  ======

All 50 samples lie within -163.6 to +59.0 uV. x1_start is the offset that
the reset leaves on x1 before any chopping, the raw offset that the chopper
removes.

The first run of this target, at revision 4415eb6, missed this row at every
crossing (-694 uV at ff_cold_high, 24 of 50 samples outside) and at ss_cold
in the sign-off configuration itself. The sources under the new cascode gate
line sat at the edge of saturation, and wiring capacitors across the input
chopper leaked the chopped offsets. The design notes give both causes and
their fixes, and the table is from the run after them.

Second integrator
-----------------

=====================  =====  =======  ==========  ============  ======  ======
Figure (ota2_ac)       Limit  ss_cold  ff_hot_low  ff_cold_high  tt_wcs  tt_bcs
=====================  =====  =======  ==========  ============  ======  ======
phase_margin_deg       >= 55  85.73    85.11       85.15         85.59   85.21
phase_margin_phi1_deg         85.73    85.11       85.15         85.59   85.21
phase_margin_phi2_deg         91.4     88.36       88.3          88.87   88.59
unity_gain_phi1_khz           686.5    714.1       777.1         657.5   714.5
unity_gain_phi2_khz           250.4    278.3       301.7         240.2   276.3
dc_gain_db                    64.76    57.13       58.62         62.54   62.54
dc_gain_phi1_db               64.76    57.13       58.62         62.54   62.54
dc_gain_phi2_db               65.22    64.35       62.94         64.53   64.53
=====================  =====  =======  ==========  ============  ======  ======

Clock generator
---------------

=====================  =======  =======  ==========  ============  ======  ======
Figure (clockgen)      Limit    ss_cold  ff_hot_low  ff_cold_high  tt_wcs  tt_bcs
=====================  =======  =======  ==========  ============  ======  ======
gap_min_ns             >= 50    150.9    94.39       67.42         106.3   106.3
gap_max_ns             <= 1000  152.2    95.91       68.71         108.1   108.1
early_lead_min_ns      >= 20    44.39    37.19       25.53         36.55   36.55
chop_errors            0        0        0           0             0       0
first_bit_errors       0        0        0           0             0       0
supply_current_na      <= 60    36.654   125.15      76.815        48.354  48.354
=====================  =======  =======  ==========  ============  ======  ======

The chop states of cycles 0 to 3 (chop_cycle0 to chop_cycle3) were
+1, -1, -1, +1 at every crossing. clockgen_current is the supply current again,
in amperes and with the sign of the source. The 60 nA row holds at tt only,
where it sets the block budget.

Worst start of the first integrator
-----------------------------------

int1_step starts from x1 = 0 at trim 4. The design review's finding F6 asks
for the worst start instead, so the bench copy ``int1_step_worst`` first
integrates +0.48 V against -VREF for two cycles, which takes x1 to +0.36 V,
where OTA1 has the least gain. It then measures the same full feedback step
(-0.48 V against +VREF) from there, with every trim pin low (trim 0), which
leaves OTA1 two thirds of its nominal current and the longest tau.

=================  =======  ======  =======
Figure             Limit    ss_hot  ss_cold
=================  =======  ======  =======
settling_us        <= 20    10.63   9.485
step_mv                     -179.2  -179.3
x1_start_mv                 359.82  359.9
x1_settled_mv               179.87  179.94
=================  =======  ======  =======

x1_start and x1_settled are printed in volts as well. At ss_cold the worst
start takes 3.0 us longer than int1_step at trim 4 (6.525 us in the blocks
step), and the int1_settling limit still holds with 9.4 us to spare at
ss_hot. The step is smaller than 180 mV because x1 moves by about 1 mV between
the end of phi1 and the phi2 edge.

Switches at vcm in the second integrator
----------------------------------------

The top-plate switches (XMtp1, XMtn1) and the T-switch middle switches (XMrp5,
XMrn5) of integrator 2 are NMOS alone, and at ss_cold and 1.14 V their gate
drive is only 0.54 V against a source at vcm (finding F8). The bench
``int2_vcm_switches`` runs integrator 2 with the clock generator and the bias,
x1 held at +0.36 V and bit at 0, so that the phi1 kick lifts topp above vcm,
where its switch is weakest, and pulls topn below it. The script reads the
error to vcm over the last phi1e for the top plates, and from the end of the
reset for the T nodes. The residual is the error at the last point where the
phase still holds its level, the peak is the kick, tau is the time from the
peak to 1/e of it, and the tail tau is taken from 10% to 1% of the peak.

===========  =============  =========  ========  ==============
Node         Residual (mV)  Peak (mV)  Tau (us)  Tail tau (us)
===========  =============  =========  ========  ==============
topp         -0.063         205.8      0.811     0.235
topn         -0.059         -213.1     0.035     0.181
midp         0.0000015      137.5      0.0035    0.0012
midn         0.000036       137.5      0.0035    0.0012
===========  =============  =========  ========  ==============

The top plate on the weak side needs about 0.6 us to bring the 206 mV kick to
half, because the switch is current-limited while the error is large, and
then settles with a 0.24 us tail, so it is within 1 uV of vcm some 4 us into
its 25 us phase. The residual of -0.06 mV is the first clock-generator edge at
the end of phi1,
which couples into both plates alike. The T nodes carry only their junction
capacitance and settle within nanoseconds of the reset's end.

Input common-mode range
-----------------------

The sensor's common mode reaches OTA1 through the sampling capacitors. Each
cycle moves the summing nodes a seventh of the way towards 2 vcm - vin_cm, so
an input at 0.7 V sets OTA1's input pair near 0.5 V and lowers its tail
(finding F9). The bench copy ``int1_step_cm`` takes vin_cm as a parameter,
runs 24 cycles with a zero differential input and an alternating bit, so that
the common mode has settled, and then measures the int1_step figure. It
prints the tail voltage (the Vds of the tail device) at the end of the phi1
before the step, its lowest value during the step, and its value at the end.
All three runs are at ss_cold.

=====================  =======  ============  ============  ============
Figure                 Limit    vin_cm 0.5 V  vin_cm 0.6 V  vin_cm 0.7 V
=====================  =======  ============  ============  ============
settling_us            <= 20    6.412         6.531         6.588
step_mv                         -180.6        -180.6        -180.6
x1_settled_mv                   -179.74       -179.88       -179.9
sum_cm_mv                       698.04        603.15        508.32
tail_vds_mv                     447.93        364.71        281.62
tail_vds_least_mv               441.18        357.91        274.65
tail_vds_end_mv                 447.72        364.07        280.53
=====================  =======  ============  ============  ============

x1_settled, sum_cm_start, tail_start, tail_least and tail_end are the same
figures in volts. The summing nodes follow 2 vcm - vin_cm within 9 mV. At
vin_cm = 0.7 V the tail keeps at least 275 mV, well above the 0.1 V that the
review estimated, and the settling time moves by 0.18 us over the range. An
input common mode of 0.5 to 0.7 V is therefore covered at ss_cold.

Findings
--------

- The first run at revision 4415eb6 missed int1_residual_offset at every
  crossing and at the sign-off corner ss_cold. It is mended (see the residual
  offset above), and the row holds at the four sign-off corners in CI. Its
  worst crossing, ff_cold_high, is now the row
  int1_residual_offset_fast_cold of the sign-off configuration: ff_hot at
  0 C, which gave the same ten samples (-163.6 to +47.3 uV).
- The clock generator draws 125 nA at ff_hot_low and 77 nA at ff_cold_high
  against its 60 nA budget. The budget row is a tt row, because it sets the
  block's share of the converter's typical current; the supply_current row
  of the specification is also a tt row. Where the extra current goes at
  the fast crossings was not analysed, and no change was made.
- The second OTA's DC gain in its hold phase is 57.1 dB at ff_hot_low and
  58.6 dB at ff_cold_high against the plan's 60 dB, as at ff_hot (on the
  pending list). Its phase margin holds at 85 deg.
- The phase gap is shortest at ff_cold_high, 67.4 ns against the 50 ns
  limit, since the clock generator's NOR stacks were turned round (see the
  design notes).

