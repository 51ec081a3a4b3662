# Incremental delta-sigma ADC for IHP SG13G2

A second-order incremental delta-sigma ADC, delivered as hard IP for a
harvester-powered sensor chip on IHP SG13G2. It converts a differential DC
input of up to +-0.48 V around 0.6 V into a 12-bit offset-binary code once
every 128 cycles of a 20 kHz clock (156.25 codes a second), from a 1.2 V supply
(1.14 V to 1.32 V, 0 C to 70 C). The host supplies the clock, a +-0.6 V
reference (refp = 0.9 V, refn = 0.3 V, vcm = 0.6 V) and a 50 nA bias current.

The loop is a cascade of two switched-capacitor integrators with a 1-bit
quantizer. The first OTA is chopper-stabilized with the sequence + - - +, which
the triangular weights of the decimator cancel from the first cycle of a frame.
Both integrators are reset at the start of each frame, and the first decision is
forced to +1, so every frame is an independent conversion.

```
              refp  vcm  refn                  ibias   trim[2:0]
                |    |    |                      |        |
 vinp --+   +---+----+----+---+            +-----+--------+----+
 vinn --+-->|  integrator1    |--- x1 ---->|  integrator2      |--- x2 ---> comparator ---+--- bit
            |  (ota1, chopped)|            |  (ota2)           |           (StrongARM,   |
            +-------^---------+            +--------^----------+            SR, preset)  |
                    |          DAC select by bit    |                                    |
                    +-------------------------------+------------------------------------+
                                                                                         v
 clk ---> clockgen: phi1 phi1e phi2 phi2e chop cmp_clk preset int_rst  <--- rst_req --- logic ---> code[11:0], valid
 bias: trimmed currents to ota1 and ota2                                                (frame counter, CoI decimator)
```

## Getting started

```
make adc     # one whole-ADC run at the typical corner: conversions at +0.4 V and -0.4 V, prints the codes
make test    # the unit tests, then signoff run on every configuration in signoff/
```

`bash .ci/run` does the same as `make test` on a fresh machine and installs
what the image lacks. Other targets:

| Target | What it does |
| --- | --- |
| `make layout` | draws the first OTA from the kit's PCells into `build/layout/ota1.gds` |
| `make signoff` | `signoff run` on `signoff/iadc.toml` (the converter) and `signoff/ota1.toml` (the first OTA alone, drawn) |
| `make bench BENCH=int1_step CORNER=ss_hot` | one bench at one corner |
| `make offsets` | two converter runs at tt with the comparator's input offset at +5 mV and -5 mV (outside CI) |
| `make crossings` | each block's shortest bench at the crossings of the supply and temperature ranges, and the review runs (outside CI) |
 The project needs these tools of the machine image:
ngspice 45 with the XSPICE d_cosim model, Icarus Verilog 13, the IHP SG13G2
kit under `PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off
tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Results

The figures come from the clean-clone CI run of revision 79b123a
(`bash .ci/run` with an empty HOME, on 2026-12-23), whose `signoff run
signoff/iadc.toml` ended `SIGNOFF OPEN`. The run took 40 minutes on 8 cores
and 109.5 CPU-minutes of user time. The revisions after it change only documents,
the Makefile's `adc` target and the columns that the converter bench writes
after its run. Every figure comes
from the schematic netlists with estimated wire loads. The first OTA is not
drawn yet, so no figure comes from an extracted layout, and the model is not
built yet. Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 70 C), ss_cold (1.14 V,
0 C), ff_hot (1.32 V, 70 C). The table is written by
`scripts/results_table.py` from the run's `spec/values.csv`. input_noise is
an estimate from schematic .noise plus kT/C.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Source |
| --- | --- | --- | --- | --- | --- | --- |
| supply_current (uA) | <= 1.5 | 0.4976 |  |  |  | schematic |
| conversion_typical (LSB) | <= 12 | 1.34 |  |  |  | schematic |
| conversion (LSB) | <= 12 | no figure | no figure | no figure | no figure | none |
| gain_error (%) | -0.5 to 0.5 | no figure | no figure | no figure | no figure | none |
| ota1_dc_gain (dB) | >= 60 | 74.45 | 71.78 | 75.14 | 72 | schematic |
| ota1_phase_margin (deg) | >= 55 | 86.97 | 88.27 | 90.71 | 86.63 | schematic |
| int1_settling (us) | <= 20 | 5.743 | 6.723 | 6.129 | 5.58 | schematic |
| int1_residual_offset (uV) | -300 to 300 | -66.38 to 95.41 (10 samples) | -83.87 to 105.7 (10 samples) | -50.78 to 89.53 (10 samples) | -100.1 to 130.4 (10 samples) | schematic |
| ota2_phase_margin (deg) | >= 55 | 85.4 | 85.74 | 85.73 | 85.26 | schematic |
| inl (% FS) | <= 0.05 |  | no figure |  |  | none |
| inl_stretch (stretch) (% FS) | <= 0.02 |  | no figure |  |  | none |
| model_agreement (LSB) | <= 4 | no figure | no figure | no figure |  | none |
| input_noise (stretch) (uV rms) | <= 40 | 33.21 | 37.03 | 34.28 | 34.6 | schematic |
| logic_bench_failures (checks) | <= 0 | no figure |  |  |  | none |
| logic_reset_unknowns (outputs) | <= 0 | no figure |  |  |  | none |
| flow_setup_slack_slow (ns) | >= 0 | no figure |  |  |  | none |
| flow_hold_slack_slow (ns) | >= 0 | no figure |  |  |  | none |
| flow_setup_slack_fast (ns) | >= 0 | no figure |  |  |  | none |
| flow_hold_slack_fast (ns) | >= 0 | no figure |  |  |  | none |
| flow_route_violations (violations) | <= 0 | no figure |  |  |  | none |
| phase_gap (ns) | >= 50 | 127.8 | 185.7 | 158.3 | 105 | schematic |
| phase_gap_max (ns) | <= 1000 | 128.5 | 186.6 | 159.1 | 105.7 | schematic |
| early_lead (ns) | >= 20 | 36.89 | 54.32 | 44.55 | 31.78 | schematic |
| chop_start (cycles) | <= 0 | 0 | 0 | 0 | 0 | schematic |
| first_decision (cycles) | <= 0 | 0 | 0 | 0 | 0 | schematic |
| clockgen_current (nA) | <= 60 | 48.67 |  |  |  | schematic |

A row that stops at one corner has no entry in the run's values at any
corner. For conversion and gain_error the converter bench of the same run
printed 1.34 LSB and -0.098% at tt and at ff_hot (codes 3412 and 684 at
+0.4 V and -0.4 V, ideal 3413.3 and 682.7), 128 decisions in each frame, and
0.498 uA of vdda current over the first frame at tt. The bench stops at
ss_hot and ss_cold with ngspice's timestep too small, a Newton solve that
diverges at a switching event with the kit's MOS model through OSDI. A copy of the bench with denser breakpoints converts at
all four corners (codes 3412 and 684, and 3413 and 683 at ss_cold) but takes
51 to 54 CPU-minutes a corner, so CI runs the cheaper pattern and the rows at
the slow corners are on the pending list with those figures. Figures not met
and parts not built yet are listed, with their reasons, in `signoff/pending`,
which CI prints.

## Files

| Path | Content |
| --- | --- |
| `analog/` | One SPICE subcircuit a block: bias, ota1, ota2, comparator, clockgen (the leaf cells), integrator1, integrator2, modulator |
| `rtl/` | Conversion logic in SystemVerilog, and the shell that runs it in ngspice through d_cosim |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | Measurements that run after a bench (loop margin, settling, clock timing, converter codes and frames), and the generator of the results table |
| `layout/` | The script that draws the first OTA, and the one that plots it |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `crossings/` | The configuration of the corner crossings, outside CI |
| `tests/` | Unit tests of the measurements and the logic, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design note with the error budget, design review table, design notes, corner crossings, the drawn first OTA |

## Ports

| Pin | Direction | Function |
| --- | --- | --- |
| vinp, vinn | in | differential input, 0.6 V common mode |
| refp, refn, vcm | in | 0.9 V, 0.3 V and 0.6 V references |
| clk | in | 20 kHz conversion clock; low is the sampling phase |
| ibias | in | 50 nA bias current sunk by the host |
| trim0, trim1, trim2 | in | bias trim word, current (8 + trim) / 12 of nominal, 4 nominal |
| rst_n | in | logic reset, active low |
| code[11:0] | out | result, 2048 + 2048 vin / VREF, clamped to 0..4095 |
| valid | out | high for one clk cycle per completed frame, from the edge that updates code |
| vdda, vss, vddd | supply | analog supply, ground, logic supply |
