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
| `make layout` | draws the first OTA, the second OTA and the comparator from the kit's PCells into `build/layout/` |
| `make signoff` | `signoff run` on `signoff/iadc.toml` (the converter) and on `signoff/ota1.toml`, `signoff/ota2.toml` and `signoff/comparator.toml` (each drawn cell alone) |
| `make klayout_lvs` | the kit's KLayout LVS deck on every drawn cell, one mismatch count a cell |
| `make bench BENCH=int1_step CORNER=ss_hot` | one bench at one corner |
| `make chop_probe` | a short copy of the converter bench at ff_hot that prints the first OTA's gate difference at each chop edge (outside CI) |
| `make offsets` | two converter runs at tt with the comparator's input offset at +5 mV and -5 mV (outside CI) |
| `make crossings` | each block's shortest bench at the crossings of the supply and temperature ranges, and the review runs (outside CI) |
| `make model` | builds the real-number model of the modulator with the logic into `build/model/run_model.vvp` |
| `make model_check` | the model against the transistor converter at -0.45, -0.2, 0, +0.2 and +0.45 V, at tt, ss_hot and ss_cold, fifteen runs side by side (outside CI, 61 to 62 CPU-minutes a conversion on the machine of 2026-12-24) |
| `make logic_bench` | the self-checking Icarus bench of the logic around the model |
| `make flow` | the logic through the kit's stock OpenROAD flow into `build/flow`, with slack at the slow and fast Liberty corners |
| `make plots PLOTS_RUN=... MODEL_CHECK_RUN=...` | the datasheet's plots from the run folders of a sign-off run and of `make model_check` |
 The project needs these tools of the machine image:
ngspice 45 with the XSPICE d_cosim model, Icarus Verilog 13, the IHP SG13G2
kit under `PDK_ROOT`, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and
Yosys (read_slang built in), Python 3 with venv, and `signoff`, the project's sign-off
tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Results

The figures come from the clean-clone CI run of revision 40203eb (`bash .ci/run`
with an empty HOME, on 2026-12-25). Its `signoff run signoff/iadc.toml` ended
`SIGNOFF OPEN` with 26 of 31 rows met and the three planted faults of the
converter caught. It is open on model_agreement and on the four converter
rows that hold ss_hot (conversion, gain_error, frame_decisions,
chop_sequence), because the converter run at ss_hot stopped on the solver at
11025.3 us, 300 ns after a rising clock edge in the second frame (tool notes,
section "Whole-converter transient"). signoff then gives those four rows no
figure at any corner; the converter bench's own figures at the three other
corners are in the second table. `signoff run` of `signoff/ota1.toml`,
`signoff/ota2.toml` and `signoff/comparator.toml` ended `SIGNOFF PASS`. The
run took 94.6 minutes on 8 cores and 694.5 CPU-minutes of user time (the
shell's `times` at the end of the run), far over the 200 CPU-minutes that CI
may use: each converter run took 85 to 91 CPU-minutes, and the 50 runs of
the residual-offset bench on the clock generator about 350 (pending row
conversion_cpu). The revisions after it change documents and the reason
texts of pending rows, not their keys.

model_agreement is not measured in CI. `make model_check` at tt on revision
657b694, before the chopper clock drivers and the clock generator's wire
estimates changed, gave 513, 2047 and 3583 from the transistors at -0.45, 0
and +0.45 V against the model's 513, 2048 and 3583; it was not rerun on this
revision, so CI lists the row as open in `signoff/pending`.

The first OTA, the second OTA and the comparator come from their extracted
layouts (capacitance only) in every bench that holds them; the bias, the
clock generator and the two switched-capacitor networks come from their
schematics with estimated wire loads. In the Source column, "configured"
marks a bench whose blocks are all drawn, "schematic" a bench that holds at
least one block from its schematic, "model" the real-number model with its
parameters from block benches at that corner, and "none" a row without a
figure. The logic rows come from RTL simulation and the routed logic, have no
analog corner, and stand in the tt column. Corners: tt (1.2 V, 27 C), ss_hot
(1.14 V, 70 C), ss_cold (1.14 V, 0 C), ff_hot (1.32 V, 70 C);
int1_residual_offset_fast_cold is judged at ff_hot with the temperature at
0 C. The table is written by `scripts/results_table.py` from the run's
`spec/values.csv`. input_noise is an estimate from .noise plus kT/C.
inl_stretch is a stretch row, missed: 0.0368% FS with the two-stage
decimator and 0.0296% with a third CoI stage, against 0.02%.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Source |
| --- | --- | --- | --- | --- | --- | --- |
| supply_current (uA) | <= 1.5 | 0.5231 |  |  |  | schematic |
| conversion_typical (LSB) | <= 12 | 0.3402 |  |  |  | schematic |
| conversion (LSB) | <= 12 | no figure | no figure | no figure | no figure | none |
| gain_error (%) | -0.5 to 0.5 | no figure | no figure | no figure | no figure | none |
| ota1_dc_gain (dB) | >= 60 | 75.93 | 73.48 | 76.54 | 71.96 | configured |
| ota1_phase_margin (deg) | >= 55 | 77.11 | 79.45 | 80.54 | 76.82 | configured |
| int1_settling (us) | <= 20 | 6.239 | 7.212 | 6.486 | 6.141 | schematic |
| int1_residual_offset (uV) | -300 to 300 | -89.22 to 100.6 (10 samples) | -89.17 to 102.5 (10 samples) | -90.38 to 56.58 (10 samples) | -110.6 to 183.1 (10 samples) | schematic |
| ota2_phase_margin (deg) | >= 55 | 79.95 | 80 | 80.19 | 80.05 | configured |
| inl (% FS) | <= 0.05 |  | 0.03682 |  |  | model (schematic block benches) |
| inl_stretch (stretch) (% FS) | <= 0.02 |  | 0.03682 |  |  | model (schematic block benches) |
| model_agreement (LSB) | <= 4 | no figure | no figure | no figure |  | none |
| input_noise (stretch) (uV rms) | <= 40 | 32.55 | 36.07 | 33.11 | 34.01 | configured |
| logic_bench_failures (checks) | <= 0 | 0 |  |  |  | RTL, Icarus |
| logic_reset_unknowns (outputs) | <= 0 | 0 |  |  |  | RTL, Icarus |
| flow_setup_slack_slow (ns) | >= 0 | 1500 |  |  |  | routed logic, stock flow |
| flow_hold_slack_slow (ns) | >= 0 | 0.4162 |  |  |  | routed logic, stock flow |
| flow_setup_slack_fast (ns) | >= 0 | 1500 |  |  |  | routed logic, stock flow |
| flow_hold_slack_fast (ns) | >= 0 | 0.1724 |  |  |  | routed logic, stock flow |
| flow_route_violations (violations) | <= 0 | 0 |  |  |  | routed logic, stock flow |
| frame_decisions (decisions) | <= 0 | no figure | no figure | no figure | no figure | none |
| chop_sequence (cycles) | <= 0 | no figure | no figure | no figure | no figure | none |
| ota1_gain_swing (dB) | >= 60 | 75.59 | 61.92 | 68.3 | 71.21 | configured |
| int1_residual_offset_fast_cold (uV) | -300 to 300 |  |  |  | -110.4 to 173.7 (10 samples) | schematic |
| phase_gap (ns) | >= 50 | 111.3 | 174.4 | 159.4 | 81.15 | schematic |
| phase_gap_max (ns) | <= 1000 | 115.5 | 180.1 | 163.3 | 83 | schematic |
| early_lead (ns) | >= 20 | 40.52 | 60.56 | 49.7 | 34.39 | schematic |
| chop_start (cycles) | <= 0 | 0 | 0 | 0 | 0 | schematic |
| first_decision (cycles) | <= 0 | 0 | 0 | 0 | 0 | schematic |
| clockgen_current (nA) | <= 60 | 52.11 |  |  |  | schematic |
| ota1_klayout_lvs (mismatches) | <= 0 | 0 |  |  |  | configured |
| ota2_klayout_lvs (mismatches) | <= 0 | 0 |  |  |  | configured |
| comparator_klayout_lvs (mismatches) | <= 0 | 0 |  |  |  | configured |

The converter bench of the same run printed these figures (its run logs):

| Figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| Codes at +0.4 V and -0.4 V | 3413, 683 | stopped at 11025.3 us | 3413, 683 | 3413, 683 |
| Decisions in frames 1 and 2 | 128, 128 | stopped at 11025.3 us | 128, 128 | 128, 128 |
| Largest code distance from ideal (LSB) | 0.3402 | stopped at 11025.3 us | 0.3408 | 0.3397 |
| Gain error (%) | -0.0249 | stopped at 11025.3 us | -0.0249 | -0.0249 |
| Cycles with a wrong chop state | 0 | stopped at 11025.3 us | 0 | 0 |
| vdda current over frame 1 (uA) | 0.523 | stopped at 11025.3 us | 0.497 | 0.684 |
| refp and refn current over frame 1 (nA) | 1.52, -1.50 | stopped at 11025.3 us | 1.64, -1.63 | 1.42, -1.40 |
| x1 and x2 swing (V) | 0.323, 0.250 | stopped at 11025.3 us | 0.330, 0.267 | 0.320, 0.266 |
| x1 and x2 common mode at the first frame (mV) | 14.8, 39.2 | stopped at 11025.3 us | 6.4, 33.3 | 26.8, 46.1 |
| x1 after the last reset (uV) | -0.0676 | stopped at 11025.3 us | -0.0475 | -0.1049 |

The model at ss_hot (model_inl of the same run) gives an INL of 0.0368% FS,
a gain error of -0.0551% and an offset of 0.002 LSB before the host's
two-point calibration, and 0.0368% FS, -0.0453% and 0.002 LSB after it
(`doc/datasheet.rst`, section "Calibration"). Each drawn cell alone, extracted:
the first OTA gives 71.96 (ff_hot) to 76.54 dB (ss_cold) of DC gain in its
integrator feedback on 9894 um2, the second OTA 79.55 to 79.83 deg of phase
margin on 6752 um2, and the comparator decides on 1 mV in 17.4 to 26.6 ns on
2132 um2. Four planted faults are caught: two in circuits
(chop_clear_inverted, and ci1_half_array, which moves the model's INL), one
in the layout (dummy_gates_floating, in `signoff/ota1.toml`) and one in the
logic (valid_two_cycles). The residual-offset row now runs on the clock
generator's own phases and chop: -110.6 to +183.1 uV over the four corners.
The rows and plan targets not met are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Files

| Path | Content |
| --- | --- |
| `analog/` | One SPICE subcircuit a block: bias, ota1, ota2, comparator, clockgen (the leaf cells), integrator1, integrator2, modulator |
| `rtl/` | Conversion logic in SystemVerilog, and the shell that runs it in ngspice through d_cosim |
| `model/` | Real-number SystemVerilog model of the modulator, its driver, the self-checking logic bench, and the configuration of make model_check |
| `flow/` | The logic's run through the kit's stock OpenROAD flow: configuration, constraints, timing at the slow and fast corners |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | Measurements that run after a bench (loop margin, settling, clock timing, converter codes and frames), the kit's KLayout LVS on the drawn cells, the model's parameters from block benches, its INL and its comparison with the transistors, the flow's figures, the generators of the results table and of the plots |
| `layout/` | The row builder on the kit's PCells, one script a drawn cell, and the one that plots a cell |
| `signoff/` | The sign-off configurations, the locked limits and the pending list |
| `crossings/` | The configuration of the corner crossings, outside CI |
| `tests/` | Unit tests of the measurements and the logic, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet with its plots, design note with the error budget, design review table, design notes, corner crossings, the drawn first OTA |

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
