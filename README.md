# Quadrature ring LO for sub-GHz ISM bands

`lo_top` is a quadrature local-oscillator macro on SKY130 for a transceiver in the 433, 868 and
915 MHz ISM bands. One current-starved ring VCO runs at 1.70 to 1.90 GHz. Sixteen band codes
switch equal MIM units by thermometer code, so adjacent bands stay monotonic and overlapping
under mismatch, and a voltage-to-current converter tunes within a band. A buffer turns the ring
output into CMOS clocks, and two static master-slave dividers give I/Q at VCO/2 and VCO/4. The
MODE pin selects which pair reaches the outputs. The ring is starved by an lvt sink at its foot,
whose gate the converter drives from a current that follows the resistor corner and little else. The calibration logic `lo_cal` picks the band
code at start-up by counting FDIV4, and a Python model gives the band curves and a phase-noise
estimate from block runs at each corner.

```
             +--------+  VBN  +------------------------+  P, N  +-----------+ CK, CKB +---------+ I2, Q2  +--------+
 VTUNE ----->| lo_v2i |------>| lo_core                |------->| lo_buffer |-------->| lo_div2 |--+------>| lo_mux |--> LO_IP, LO_IN
 EN -------->|        |<------| ring of 3 latched      |        +-----------+         +---------+  |       |        |--> LO_QP, LO_QN
             +--------+  VS   | stages on a sink,      |                                          |       |        |--> FDIV4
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
the core (all but the four V2I benches). The rows `phase_noise` and `model_agreement` come from
the Python model, whose phase noise is an estimate from `.noise` at operating points, and the
`cal_*` rows from the calibration logic's Icarus bench and its OpenROAD flow. Rows that are not
met are listed with their reasons in `signoff/pending`, which CI prints. The table is generated
by `doc/results.py` from that run.

<!-- results: made by doc/results.py -->
| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Mismatch at tt (worst) | Status |
|---|---|---|---|---|---|---|---|---|
| coverage_low | ≤ 1.7 GHz | 1.185 | 0.8563 | 0.8957 | 1.605 | 1.647 |  | met (extracted core) |
| coverage_high | ≥ 1.9 GHz | 2.375 | 1.94 | 1.979 | 2.945 | 2.949 |  | met (extracted core) |
| monotonic | ≥ 0 MHz |  |  |  |  |  | 34.93 (8 samples) | met (extracted core) |
| overlap | ≥ 15 % |  |  |  |  |  | 23.06 (8 samples) | met (extracted core) |
| kvco_min | ≥ 60 MHz/V | 129.1 | 105.4 | 99.42 | 171.2 | 137.6 |  | met (extracted core) |
| kvco_max | ≤ 360 MHz/V | 218.7 | 204.3 | 191.6 | 320.1 | 248 |  | met (extracted core) |
| iq_error | ≤ 2 deg |  |  |  |  |  | 1.1 (8 samples) | met (extracted core) |
| iq_error_stretch (stretch) | ≤ 1 deg |  |  |  |  |  | 1.1 (8 samples) | missed (extracted core) (stretch) |
| function_typical | ≥ 5 | 10 |  |  |  |  |  | met (extracted core) |
| function | ≥ 5 | 10 | 9 | 9 | 14 | 13 |  | met (extracted core) |
| startup | ≤ 20 ns | 11.47 | 15.37 | 14.4 | 12.86 | 11.57 |  | met (extracted core) |
| power | ≤ 12.6 mW | 11.25 |  |  |  |  |  | met (extracted core) |
| v2i_stability | ≥ 45 deg | 88.9 | 95.1 | 86.71 | 91.95 | 87.65 |  | met (schematic) |
| phase_noise | ≤ -86 dBc/Hz | -88.43 | -90.44 | -89.07 | -87.97 | -86.86 |  | met (model, on the extracted core) |
| phase_noise_stretch (stretch) | ≤ -90 dBc/Hz | -88.43 |  |  |  |  |  | missed (model, on the extracted core) (stretch) |
| model_agreement | ≤ 3 % | 0.717 | 1.106 | 0.557 | 0.179 | 0.344 |  | met (model, on the extracted core) |
| cal_bench | ≤ 0 | 0 |  |  |  |  |  | met (RTL) |
| cal_reset | ≤ 0 | 0 |  |  |  |  |  | met (RTL) |
| cal_setup_slack | ≥ 0 ns | 0.2041 |  |  |  |  |  | met (routed logic) |
| cal_hold_slack | ≥ 0 ns | 0.2091 |  |  |  |  |  | met (routed logic) |
| cal_route | ≤ 0 | 0 |  |  |  |  |  | met (routed logic) |
| band_step | ≤ 1 % | 0.0787 | 0.1317 | 0.1215 | 0.03476 | 0.05388 |  | met (extracted core) |
| iq_error_16 | ≤ 2 deg |  |  |  |  |  | 1.769 (16 samples) | met (extracted core) |
| idle_current | ≤ 10 uA | 0.02432 | 0.0007078 | 0.04734 | 0.007053 | 6.821 |  | met (extracted core) |
| v2i_node_x | ≥ 1 V | 1.313 | 1.242 | 1.174 | 1.445 | 1.354 |  | met (schematic) |
| v2i_tune_saturation | ≥ 0 mV | 102.7 | 56.72 | 112.7 | 87.75 | 147.7 |  | met (schematic) |
| v2i_fixed_saturation | ≥ 0 mV | 262.2 | 189.7 | 213.3 | 324.5 | 365.5 |  | met (schematic) |
| v2i_bandwidth | ≥ 20 MHz | 144.1 | 78.59 | 114.4 | 168.8 | 172.1 |  | met (schematic) |
| v2i_amplifier_stability | ≥ 45 deg | 49.55 | 51.34 | 51.58 | 47.27 | 49.28 |  | met (schematic) |
| v2i_copy_margin | ≥ 6 dB | 15.26 | 8.115 | 13.84 | 15.34 | 16.97 |  | met (schematic) |
| v2i_copy_error | ≤ 50 mV | 12.57 | 2.823 | 11.45 | 12.15 | 24.57 |  | met (schematic) |
| v2i_supply | ≤ 3 % | 1.15 | 1.083 | 1.11 | 1.333 | 1.501 |  | met (schematic) |
<!-- end of results -->

Every row of the specification is met at every corner, with the band plan closed on the
extracted core: the band that holds 1.80 GHz reaches from 0.86 GHz (ss_cold) or 1.64 GHz (ff_hot)
up to 1.94 GHz (ss_cold) or 2.95 GHz (ff_hot). The I/Q error stays within 2 degrees in each of
16 mismatch samples (worst 1.77 degrees, row `iq_error_16`) and in each of 50 samples of `make
mismatch-quad` (mean -0.23, sigma 0.68 degrees). The two stretch rows are missed: the I/Q error
is 1.10 degrees in the worst of the stretch row's eight samples, and the phase-noise estimate is
-88.4 dBc/Hz at tt.
The verdict is SIGNOFF OPEN: one planted fault, the buffer's self-bias resistors at a tenth of their
length, moves the model's figure only to 2.2% on the extracted core against the 3% of
`model_agreement`, so it is no longer caught, and it stands in `signoff/pending` as a listed miss.
Of `make mismatch`, only its quad part was run on this revision. The band curves,
a start-up, the I/Q error of the CI run's samples and the phase-noise estimate are plotted in
`doc/band.png`, `doc/startup.png`, `doc/iq_error.png` and `doc/phase_noise.png`, and the
datasheet, which is the user guide, is `doc/datasheet.rst`. The open items, among them the CI's
CPU time and the drawn core's wiring budget, are listed in `signoff/pending`.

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
`iq_signed_deg`, `step_min_mhz` and `overlap_min_pct`. On the extracted core the quad part took
151 CPU-minutes on 8 cores (`JOBS=8`) and the band part takes about 200, and `make mismatch-quad`
or `make mismatch-band` runs one of them.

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
