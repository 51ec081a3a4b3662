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
what the image lacks. The project needs these tools of the machine image:
ngspice 45 with the XSPICE d_cosim model, Icarus Verilog 13, the IHP SG13G2
kit under `PDK_ROOT`, Python 3 with venv, and `signoff`, the project's sign-off
tool. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Results

The figures come from `signoff run signoff/iadc.toml` on this revision (run
in the work tree on 2026-12-23, one run per corner, schematic netlists with
estimated wire loads; the first OTA is not drawn yet, so no figure comes from
an extracted layout, and the model is not built yet). Corners: tt (1.2 V,
27 C), ss_hot (1.14 V, 70 C), ss_cold (1.14 V, 0 C), ff_hot (1.32 V, 70 C).

| Row | Limit | tt | ss_hot | ss_cold | ff_hot | Source |
| --- | --- | --- | --- | --- | --- | --- |
| supply_current (uA) | <= 1.5 at tt | not measured: run timed out | | | | schematic |
| conversion_typical, conversion (LSB) | <= 12 | not measured: run timed out | timed out | timestep too small at 1.73 ms | timed out | schematic |
| gain_error (%) | +-0.5 | not measured | | | | schematic |
| ota1_dc_gain (dB) | >= 60 | 74.5 | 71.8 | 75.1 | 72.0 | schematic |
| ota1_phase_margin (deg) | >= 55 | 87.0 | 88.3 | 90.7 | 86.6 | schematic |
| ota2_phase_margin (deg) | >= 55 | 85.4 | 85.7 | 85.7 | 85.3 | schematic |
| int1_settling (us) | <= 20 | 6.12 | 7.10 | 6.49 | 5.96 | schematic |
| int1_residual_offset (uV), 10 samples a corner | +-300 | -89.6 to +121.6 over all 40 samples | | | | schematic |
| input_noise (uV rms), stretch | <= 40 | 33.2 | 37.0 | 34.3 | 34.6 | estimate from schematic .noise plus kT/C |
| phase_gap, min/max (ns) | 50 to 1000 | 127.7/128.4 | 185.7/186.6 | 158.3/159.0 | 105.0/105.6 | schematic |
| early_lead (ns) | >= 20 | 36.9 | 54.2 | 44.4 | 31.8 | schematic |
| chop_start (cycles wrong) | 0 | 0 | 0 | 0 | 0 | schematic |
| first_decision (frames lost) | 0 | 0 | 0 | 0 | 0 | schematic |
| clockgen_current (nA) | <= 60 | 48.9 | | | | schematic |
| inl, inl_stretch, model_agreement | | not built (model) | | | | |
| logic_bench, logic_flow rows | | not built | | | | |

The whole-converter run is the open item: with the solver settings that
finish it at one corner it stops at another, and the sign-off run above gives
no converter figure. That run ended `SIGNOFF FAIL`. The pending list was then
written from its failures, and the CI run of this revision prints the verdict
with that list; nothing here is signed off.

Figures not met and parts not built yet are listed, with their reasons, in
`signoff/pending`, which CI prints.

## Files

| Path | Content |
| --- | --- |
| `analog/` | One SPICE subcircuit a block: bias, ota1, ota2, comparator, clockgen (the leaf cells), integrator1, integrator2, modulator |
| `rtl/` | Conversion logic in SystemVerilog, and the shell that runs it in ngspice through d_cosim |
| `benches/` | ngspice decks, one a bench |
| `scripts/` | Measurements that run after a bench (loop margin, settling, clock timing, converter codes) |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `tests/` | Unit tests of the measurements and the logic, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Design note with the error budget, design review table, design notes |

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
