# Quadrature ring LO for sub-GHz ISM bands

`lo_top` is a quadrature local-oscillator macro on SKY130 for a transceiver in the 433, 868 and
915 MHz ISM bands. One current-starved ring VCO runs at 1.70 to 1.90 GHz. Sixteen band codes
switch equal MIM units by thermometer code, so adjacent bands stay monotonic and overlapping
under mismatch, and a voltage-to-current converter tunes within a band. A buffer turns the ring
output into CMOS clocks, and two static master-slave dividers give I/Q at VCO/2 and VCO/4. The
MODE pin selects which pair reaches the outputs. The calibration logic `lo_cal` picks the band
code at start-up by counting FDIV4, and a Python model gives the band curves and a phase-noise
estimate from block runs at each corner.

```
             +--------+  VBP  +------------------------+  P, N  +-----------+ CK, CKB +---------+ I2, Q2  +--------+
 VTUNE ----->| lo_v2i |------>| lo_core                |------->| lo_buffer |-------->| lo_div2 |--+------>| lo_mux |--> LO_IP, LO_IN
 EN -------->|        |       | current source, ring   |        +-----------+         +---------+  |       |        |--> LO_QP, LO_QN
             +--------+       | of 3 latched stages,   |                                          |       |        |--> FDIV4
 BAND[14:0] ----------------->| 3 x 15 MIM units       |                              +---------+ |  I2   |        |<-- MODE
                              +------------------------+                              | lo_div2 |<+       |        |
                                                                                      +---------+-------->|        |
                                                                                              I4, Q4      +--------+
```

## Results

Every row of the specification's limits and of the project's own configuration, from the sign-off
run of this revision (`signoff run signoff/ringlo.toml`, the run that CI makes). Every bench that
holds the core simulates the drawn core's extracted netlist (capacitance only), with the other
blocks as schematics, so a cell marked met comes from the extracted core wherever its bench holds
the core (all but the three V2I benches). The rows `phase_noise` and `model_agreement` come from
the Python model, whose phase noise is an estimate from `.noise` at operating points, and the
`cal_*` rows from the calibration logic's Icarus bench and its OpenROAD flow. Rows that are not
met are listed with their reasons in `signoff/pending`, which CI prints. The table is generated
by `doc/results.py` from that run.

<!-- results: made by doc/results.py -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Mismatch at tt (worst) | Status |
|---|---|---|---|---|---|---|---|---|
| coverage_low | ≤ 1.7 GHz | 1.433 | no value | no value | no value | no value |  | not measured |
| coverage_high | ≥ 1.9 GHz | 2.096 | no value | no value | no value | no value |  | not measured |
| monotonic | ≥ 0 MHz |  |  |  |  |  | 21.95 (8 samples) | met (extracted core) |
| overlap | ≥ 15 % |  |  |  |  |  | 56.07 (8 samples) | met (extracted core) |
| kvco_min | ≥ 60 MHz/V | 106.6 | 40.11 | 44.39 | 186.7 | 131.2 |  | missed (extracted core) |
| kvco_max | ≤ 360 MHz/V | 161.4 | 73.37 | 91.01 | 270.6 | 178.9 |  | met (extracted core) |
| iq_error | ≤ 2 deg |  |  |  |  |  | 0.9641 (8 samples) | met (extracted core) |
| iq_error_stretch (stretch) | ≤ 1 deg |  |  |  |  |  | 0.9641 (8 samples) | met (extracted core) (stretch) |
| function_typical | ≥ 5 | 9 |  |  |  |  |  | met (extracted core) |
| function | ≥ 5 | 9 | 7 | 6 | 13 | 13 |  | met (extracted core) |
| startup | ≤ 20 ns | 4.789 | 6.944 | 6.44 | 3.852 | 3.675 |  | met (extracted core) |
| power | ≤ 12.6 mW | 10.66 |  |  |  |  |  | met (extracted core) |
| v2i_stability | ≥ 45 deg | 64.49 | 66.9 | 72.57 | 57.58 | 100.3 |  | met (schematic) |
| phase_noise | ≤ -86 dBc/Hz | -100.2 | -104.1 | -103.5 | -97 | -95.98 |  | met (model, on the extracted core) |
| phase_noise_stretch (stretch) | ≤ -90 dBc/Hz | -100.2 |  |  |  |  |  | met (model, on the extracted core) (stretch) |
| model_agreement | ≤ 3 % | 1.775 | 1.498 | 1.419 | 0.674 | 1.575 |  | met (model, on the extracted core) |
| cal_bench | ≤ 0 | 0 |  |  |  |  |  | met (RTL) |
| cal_reset | ≤ 0 | 0 |  |  |  |  |  | met (RTL) |
| cal_setup_slack | ≥ 0 ns | 0.8108 |  |  |  |  |  | met (routed logic) |
| cal_hold_slack | ≥ 0 ns | 0.1482 |  |  |  |  |  | met (routed logic) |
| cal_route | ≤ 0 | 0 |  |  |  |  |  | met (routed logic) |
| band_step | ≤ 1 % | 0.0005828 | 0.001739 | 0.001685 | 0.002181 | 0.002568 |  | met (extracted core) |
| idle_current | ≤ 10 uA | 0.01973 | 0.0004994 | 0.03771 | 0.006505 | 6.435 |  | met (extracted core) |
| v2i_node_x | ≥ 1 V | 1.391 | 1.086 | 1.241 | 1.53 | 1.639 |  | met (schematic) |
| v2i_tune_saturation | ≥ 0 mV | 688.9 | 455.4 | 516.2 | 861.4 | 876.3 |  | met (schematic) |
| v2i_fixed_saturation | ≥ 0 mV | 656.4 | 392.8 | 536 | 776.9 | 862 |  | met (schematic) |
| v2i_bandwidth | ≥ 20 MHz | 652.3 | 552.3 | 457.5 | 968.4 | 654.3 |  | met (schematic) |
<!-- end of results -->

A cell reading "no value" is a corner at which no band holds 1.80 GHz, so the range that the row
describes does not exist there. The sign-off counts such a row as not measured, and it fails. The
verdict of this revision is SIGNOFF OPEN: it is not signed off, because every row that fails is
on the pending list. The longer mismatch run (`make mismatch` on this revision, 50 quad and 20
band samples on the extracted core) gives an I/Q sigma of 0.55 degrees and a worst of 1.36
degrees, with two samples of 50 above 1 degree, and a worst step of 22.0 MHz and a worst overlap
of 54% of a fine span over 20 samples. The band curves, a start-up, the I/Q error of
the CI run's samples and the phase-noise estimate are plotted in `doc/band.png`,
`doc/startup.png`, `doc/iq_error.png` and `doc/phase_noise.png`, and the datasheet, which is the
user guide, is `doc/datasheet.rst`.

## Set-up

You need ngspice 45, Magic, Icarus Verilog, Yosys (with its built-in `read_slang`) and OpenROAD
on PATH, the SKY130 PDK under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3.11
and `signoff`, the sign-off command that judges this project. Its last line decides, and only SIGNOFF PASS is
signed off. Two commands set up a fresh machine and run the work:

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make main` | Installs the Python packages, draws the core and runs the whole chain at typical, printing the VCO frequency, the output frequency in each mode, the I-to-Q lag and the cycle count |
| `bash .ci/run` | Installs what the tests use and runs `make test`: the unit tests, the list of open items and `signoff run` on every configuration |

One bench at one corner is `make sim BENCH=band CORNER=ss_cold`.

The mismatch spread at tt is measured outside CI by `make mismatch`. It runs quad over 50
samples and band over 20, each into its own folder under `MISMATCH_OUT` (default
`build/mismatch`) with `JOBS` cores (default 3), and prints the mean, sigma and worst of
`iq_signed_deg`, `step_min_mhz` and `overlap_min_pct`. The quad part takes about 50 CPU-minutes
and the band part about 50, and `make mismatch-quad` or `make mismatch-band` runs one of them.

Three more studies run outside CI. `make spread` moves one factor at a time away from typical
(process, resistor corner, capacitor corner, supply, temperature) and prints the band edges, the
ring current and the rail for each. `make crossed` runs each block's shortest benches at six
corners that cross transistors against passives and supply against temperature. Their results
are in `doc/design_review.rst`. `make unit-mismatch` draws the kit's unit mismatch 10,000 times
for thermometer and binary banks, and its result is in the datasheet.

The drawn core is also checked on its own by `signoff run signoff/lo_core.toml` (DRC, LVS against
the schematic, and a free-running bench on the extracted netlist). `make layout` builds it, and
`make test` builds it before the sign-off.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | One SPICE file per block (`lo_v2i`, `lo_core`, `lo_buffer`, `lo_div2`, `lo_mux`) and `lo_top`, wiring only |
| `benches/` | ngspice decks, one per figure group, and the Icarus benches of `lo_cal` in `benches/cal/` |
| `layout/` | Magic script that draws `lo_core` from the PDK's device generators into `build/layout/` (`make layout`) |
| `rtl/` | Calibration logic `lo_cal` in SystemVerilog |
| `flow/` | Stock OpenROAD flow of `lo_cal` on sky130_fd_sc_hd, and its report reader |
| `lomodel/` | Python model: band curves from block runs, phase-noise estimate, band tables, unit mismatch |
| `studies/` | Design studies outside CI: the spread breakdown, the crossed corners and the unit mismatch |
| `lomeas/` | Measurement scripts that the benches call after a run |
| `signoff/` | The sign-off configuration, its locked limits and the pending list |
| `tests/` | Unit tests of the measurements, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, calibration, model, design review, design failures |
