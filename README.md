# Quadrature ring LO for sub-GHz ISM bands

`lo_top` is a quadrature local-oscillator macro on SKY130 for a transceiver in the 433, 868 and
915 MHz ISM bands. One current-starved ring VCO runs at 1.70 to 1.90 GHz. Sixteen band codes
switch equal MIM units by thermometer code, so adjacent bands stay monotonic and overlapping
under mismatch, and a voltage-to-current converter tunes within a band. A buffer turns the ring
output into CMOS clocks, and two static master-slave dividers give I/Q at VCO/2 and VCO/4. The
MODE pin selects which pair reaches the outputs.

```
 VTUNE --> lo_v2i --VBP--> lo_core (ring, 3 x 15 MIM units) --P/N--> lo_buffer --CK/CKB--> lo_div2 --I2,Q2--+--> lo_mux --> LO_IP LO_IN
 EN -----> lo_v2i          ^                                                                  |            |           --> LO_QP LO_QN
 BAND[14:0] ---------------+                                                        lo_div2 <--+ (I2)       |           --> FDIV4
                                                                                       |--I4,Q4------------>|  <-- MODE
```

RESULTS

## Set-up

You need the tools of the `chip` machine on PATH (ngspice 45, and `signoff`, the sign-off
command this project is judged by, whose last line decides: only SIGNOFF PASS is signed off),
and the SKY130 PDK under `$PDK_ROOT`. Two commands set up a fresh machine and run the work:

| Command | What it does |
|---|---|
| `python3 -m pip install -r requirements.txt && make main` | Installs the Python packages and runs the whole chain at typical, printing its figures |
| `bash .ci/run` | Installs what the tests use and runs `make test`: the unit tests, the list of open items and `signoff run` on every configuration |

One bench at one corner is `make sim BENCH=band CORNER=ss_cold`.

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | One SPICE file per block (`lo_v2i`, `lo_core`, `lo_buffer`, `lo_div2`, `lo_mux`) and `lo_top`, wiring only |
| `benches/` | ngspice decks, one per figure group |
| `lomeas/` | Measurement scripts that the benches call after a run |
| `signoff/` | The sign-off configuration, its locked limits and the pending list |
| `tests/` | Unit tests of the measurements, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design failures |
