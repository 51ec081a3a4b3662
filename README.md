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

RESULTS_TABLE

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
