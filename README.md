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
| `make offset_clockgen` | the residual-offset bench on the clock generator itself, 10 samples at each corner (outside CI, about 150 CPU-minutes) |
| `make offsets` | two converter runs at tt with the comparator's input offset at +5 mV and -5 mV (outside CI) |
| `make crossings` | each block's shortest bench at the crossings of the supply and temperature ranges, and the review runs (outside CI) |
| `make model` | builds the real-number model of the modulator with the logic into `build/model/run_model.vvp` |
| `make model_check` | the model against the transistor converter at -0.45, -0.2, 0, +0.2 and +0.45 V, at tt, ss_hot and ss_cold, fifteen runs side by side (outside CI, about 211 CPU-minutes) |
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

The table below is still that of the CI run of revision dfe9d8d. The design
has changed since then, and no clean-clone CI run of the changed design has
finished yet. The changes are: the chop state steps in the gap after phi2
(design notes, section "Chop timing"); the first OTA's cascodes are longer;
the first OTA's benches hold the converter's output common mode; the
residual-offset bench runs with the reference live and bit alternating; and
the second OTA and the comparator are drawn, and every bench that holds them
simulates their extraction. From `signoff sim` runs of revision b64608d in
the work tree on 2026-12-24 (schematic, with the first OTA, second OTA and
comparator extracted), the converter gave codes 3413 and 682 at tt, 3413 and
683 at ss_cold and 3412 and 682 at ff_hot for +0.4 V and -0.4 V in, gain
errors of +0.012%, -0.025% and -0.025% (-0.171%, -0.025% and -0.245% in the
table), and 0.521 uA of vdda current at tt. At ss_hot that run stopped on a
NaN Newton solve at 13575.3 us, so the converter rows that it feeds are on
the pending list with that stop. The same runs took 81 to 84 CPU-minutes a
corner on this machine, so the whole CI run is now over its 200 CPU-minutes
(pending row conversion_cpu). The first OTA alone gives 71.96 dB of DC gain
at ff_hot (its own row asks for 70 dB), the second OTA 79.55 deg of phase
margin at its worst corner, and the comparator decides on 1 mV within
26.6 ns, each from `signoff run` of its own configuration, which ended
SIGNOFF PASS. The kit's KLayout LVS deck matches all three drawn cells.

The figures come from the clean-clone CI run of revision dfe9d8d
(`bash .ci/run` with an empty HOME, on 2026-12-24), whose `signoff run
signoff/iadc.toml` ended `SIGNOFF OPEN`, open only on model_agreement, and
whose `signoff run signoff/ota1.toml` ended `SIGNOFF PASS`. The run took 31
minutes on 8 cores, beside the `make model_check` run below, and 118.4
CPU-minutes of user time (the shell's `times` at the end of the run). The
clean-clone CI run of revision 6197105, which changes documents, plots, a
comment and the pending list, gave the same table, the same outcomes of
both configurations and the same planted faults caught, in 25 minutes on 8
cores and 109.1 CPU-minutes of user time. The revisions after it change
documents only.

model_agreement comes from `make model_check` of the same revision on the
same day, outside CI: its fifteen transistor conversions took 211
CPU-minutes of transient, which with the rest of CI is over the 200
CPU-minutes that CI may use, so CI lists the row as open in
`signoff/pending`. Every conversion finished, and the codes were within 0 to
2 of the model's.

The first OTA comes from its extracted layout (capacitance only) in every
bench that holds it, and every other block from its schematic with
estimated wire loads. In the Source column, "configured" marks a bench whose
only block is the first OTA, "schematic" a bench that holds at least one
block from its schematic, and "model" the real-number model with its
parameters from block benches at that corner. The logic rows come from RTL
simulation and the routed logic, have no analog corner, and stand in the tt
column. Corners: tt (1.2 V, 27 C), ss_hot (1.14 V, 70 C), ss_cold (1.14 V,
0 C), ff_hot (1.32 V, 70 C); int1_residual_offset_fast_cold is judged at
ff_hot with the temperature at 0 C. The table is written by
`scripts/results_table.py` from the run's `spec/values.csv` and the values
that `scripts/model_bench.py collect` takes from the model_check run
folders. input_noise is an estimate from .noise plus kT/C. inl_stretch is a
stretch row, missed: 0.0369% FS with the two-stage decimator and 0.0294% with
a third CoI stage, against 0.02%.

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Source |
| --- | --- | --- | --- | --- | --- | --- |
| supply_current (uA) | <= 1.5 | 0.515 |  |  |  | schematic |
| conversion_typical (LSB) | <= 12 | 3.34 |  |  |  | schematic |
| conversion (LSB) | <= 12 | 3.34 | 1.341 | 0.3408 | 3.34 | schematic |
| gain_error (%) | -0.5 to 0.5 | -0.1714 | -0.09819 | -0.02495 | -0.2446 | schematic |
| ota1_dc_gain (dB) | >= 60 | 74.85 | 72.61 | 75.43 | 70.01 | configured |
| ota1_phase_margin (deg) | >= 55 | 79.24 | 81.36 | 82.81 | 78.83 | configured |
| int1_settling (us) | <= 20 | 6.275 | 7.246 | 6.525 | 6.178 | schematic |
| int1_residual_offset (uV) | -300 to 300 | -131.5 to 41.75 (10 samples) | -121.5 to 27.67 (10 samples) | -104.9 to 27.95 (10 samples) | -157.8 to 2.731 (10 samples) | schematic |
| ota2_phase_margin (deg) | >= 55 | 85.4 | 85.74 | 85.73 | 85.26 | schematic |
| inl (% FS) | <= 0.05 |  | 0.03691 |  |  | model (schematic block benches) |
| inl_stretch (stretch) (% FS) | <= 0.02 |  | 0.03691 |  |  | model (schematic block benches) |
| model_agreement (LSB) | <= 4 | 0 to 2 (5 inputs) | 0 to 1 (5 inputs) | 0 to 1 (5 inputs) |  | model and schematic |
| input_noise (stretch) (uV rms) | <= 40 | 32.54 | 36.08 | 33.11 | 33.99 | configured |
| logic_bench_failures (checks) | <= 0 | 0 |  |  |  | RTL, Icarus |
| logic_reset_unknowns (outputs) | <= 0 | 0 |  |  |  | RTL, Icarus |
| flow_setup_slack_slow (ns) | >= 0 | 1500 |  |  |  | routed logic, stock flow |
| flow_hold_slack_slow (ns) | >= 0 | 0.4162 |  |  |  | routed logic, stock flow |
| flow_setup_slack_fast (ns) | >= 0 | 1500 |  |  |  | routed logic, stock flow |
| flow_hold_slack_fast (ns) | >= 0 | 0.1724 |  |  |  | routed logic, stock flow |
| flow_route_violations (violations) | <= 0 | 0 |  |  |  | routed logic, stock flow |
| frame_decisions (decisions) | <= 0 | 0 | 0 | 0 | 0 | schematic |
| chop_sequence (cycles) | <= 0 | 0 | 0 | 0 | 0 | schematic |
| ota1_gain_swing (dB) | >= 60 | 74.53 | 64.09 | 69.75 | 69.24 | configured |
| int1_residual_offset_fast_cold (uV) | -300 to 300 |  |  |  | -163.6 to 47.34 (10 samples) | schematic |
| phase_gap (ns) | >= 50 | 106.3 | 165.6 | 150.9 | 76.77 | schematic |
| phase_gap_max (ns) | <= 1000 | 108.1 | 167.6 | 152.2 | 77.91 | schematic |
| early_lead (ns) | >= 20 | 36.55 | 54.07 | 44.39 | 31.26 | schematic |
| chop_start (cycles) | <= 0 | 0 | 0 | 0 | 0 | schematic |
| first_decision (cycles) | <= 0 | 0 | 0 | 0 | 0 | schematic |
| clockgen_current (nA) | <= 60 | 48.35 |  |  |  | schematic |

The converter bench of the same run printed these figures besides its rows:

| Figure | tt | ss_hot | ss_cold | ff_hot |
| --- | --- | --- | --- | --- |
| Codes at +0.4 V and -0.4 V | 3410, 684 | 3412, 684 | 3413, 683 | 3410, 686 |
| Decisions in frames 1 and 2 | 128, 128 | 128, 128 | 128, 128 | 128, 128 |
| vdda current over frame 1 (uA) | 0.515 | 0.500 | 0.490 | 0.663 |
| x1 and x2 swing (V) | 0.343, 0.307 | 0.334, 0.269 | 0.333, 0.285 | 0.342, 0.299 |
| x1 and x2 common mode at the first frame (mV) | 14.9, 23.0 | 8.8, 22.4 | 6.5, 20.5 | 26.9, 24.1 |
| x1 after the last reset (uV) | -0.0629 | -0.0403 | -0.0943 | -0.0782 |

The model at ss_hot (model_inl of the same run) gives an INL of 0.0369% FS,
a gain error of -0.0555% and an offset of -0.002 LSB before the host's
two-point calibration, and 0.0369% FS, -0.0456% and -0.002 LSB after it
(`doc/datasheet.rst`, section "Calibration"). The first OTA alone
(`signoff/ota1.toml`, extracted) gives a DC gain in its integrator feedback
of 70.01 (ff_hot) to 75.43 dB (ss_cold) against the plan's 70 dB, on a cell
of 9614 um2. Four planted faults are caught: two in circuits
(chop_clear_on_int_rst, and ci1_half_array, which moves the model's INL),
one in the layout (dummy_gates_floating, in `signoff/ota1.toml`) and one in
the logic (valid_two_cycles). The rows and plan targets not met are listed,
with their reasons, in `signoff/pending`, which CI prints.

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
