Quadrature ring LO datasheet
============================

``lo_top`` makes quadrature LO carriers for the 868 and 915 MHz ISM bands in divide-by-2 mode and
the 433 MHz band in divide-by-4 mode, from one ring VCO running at 1.70 to 1.90 GHz. It is built
on SKY130 from nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po, and runs from
one supply of 1.62 to 1.98 V at -40 to 85 C. Every figure below comes from ngspice 45 and names
its run. The core is drawn, and its figures come from its extracted layout, with the other blocks
as schematics. The phase-noise figures and the band tables of the calibration testbench come
from the model (see the model's own document, ``doc/model.rst``). Every row of the specification
is met at every corner in the sign-off run of this revision. The I/Q error stays within 2 degrees in
each of 16 mismatch samples at tt (worst 1.77 degrees) and in each of 50 samples of ``make
mismatch-quad`` on the extracted core (mean -0.23, sigma 0.68 degrees). The two stretch rows are
not met: the I/Q error reaches 1.10 degrees in the worst of the eight samples of the stretch row
against 1 degree, and the phase-noise estimate is -88.4 dBc/Hz at tt against -90.

Operation
---------

The ring is a current-starved three-stage pseudo-differential ring. Each stage is two inverters
with a cross-coupled inverter latch between its outputs, which holds P and N apart. The pfets sit
on VDD and the nfets' sources on the ring foot VS, and an nfet_01v8_lvt sink of 128 fingers pulls
VS down to VSS. The voltage-to-current converter drives the sink's gate VBN, so VTUNE sets the ring
current and with it the frequency within a band. The sink's source has its own pin VSSR on
``lo_core``, which ``lo_top`` ties to VSS, so that a bench can read the ring current.

The converter makes a fixed current that follows the resistor corner and little else: a flat
voltage of about 0.9 V, built from an lvt Vgs and a threshold-difference current, is held across
res_high_po by an amplifier. VTUNE steers a fixed share of that current through a degenerated
lvt pair, so that the fine span is set by ratios. A replica of 16 sink fingers carries an eighth
of the ring current, and its drain follows VS through a level shift, so that the sink copies the
replica at the same drain voltage from about 0.1 V (ss_cold) to 0.8 V (ff_hot).

Each stage carries 15 equal capacitor units between its P and N outputs. A unit is a MIM from P,
an nfet switch and a MIM to N. BAND[n] turns on unit n of all three stages, and code n sets
BAND[n-1:0], so every code adds exactly one unit to each stage. Frequency therefore falls with
code whatever the mismatch of the units, and a step never jumps by more than one unit, where a
binary bank would change half its capacitance at the 0111 to 1000 transition. The plates are
pulled to VSS while a unit is on. While it is off, each plate rests a threshold below VDD through a
diode-connected pfet, which conducts only at the trough of the plate's swing, so the off unit
shows little more than its switch node. A code changed while the ring runs takes effect at once.

A buffer turns the ring output, which swings between VS and VDD, into complementary CMOS clocks CK
and CKB. The first
divider runs on CK and CKB and gives I2 and Q2 at half the VCO rate. The second runs on I2 and
gives I4 and Q4 at a quarter. In each divider the master gives I and the slave Q, so Q lags I by
90 degrees. MODE selects the pair that drives the outputs, and FDIV4 always carries I4.

Enable
~~~~~~

With EN low the converter is off and holds VBN at VSS, so the ring has no foot. No device connects
a ring node to VSS: the hold pulls P1 and N toward VDD and ties N1 to the floating VS, so stage 1
rests with P1 above N1. The buffer's self-biased inverters are cut off at both ends, with CK parked
low and CKB high so that the dividers hold, and only leakage flows (bench ``idle``). When EN rises,
VBN rises, VS falls, and the hold on stage 1 is released once VS has fallen below about 1 V, so the
ring always starts from the same state. The start-up bench holds EN low for 100 ns first and
measures the time from EN to a full-swing, steady buffer output.

Band selection and calibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The band code is chosen at start-up by ``lo_cal``, which counts FDIV4 against a window of 256
cycles of the 32 MHz reference and searches for the code whose count is nearest ``target``.
While the count runs, the PLL must open its loop and hold VTUNE at 0.9 V, settled before
``start`` and held until ``done``. A count taken at another voltage picks a band whose centre is
not where the PLL will tune.

To calibrate, you set ``target`` to the wanted VCO frequency times 8 us over 8 (for example
1800 for 1.8 GHz) and ``reach`` to the fine tune's reach in counts, hold VTUNE at 0.9 V, and
pulse ``start`` for one reference cycle. ``busy`` falls and ``done`` rises after four or five
windows, at most 41 us, with the code on ``code`` and ``band``. ``out_of_range`` tells you that
the target lies beyond the end band by more than ``reach``, and ``error`` that FDIV4 gave fewer
than 256 counts in a window. The logic, its testbench and its timing are described in
``doc/calibration.rst``.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, one domain
   * - EN
     - input
     - 1 runs the macro, 0 leaves leakage only. EN drives every enable header and footer of the
       buffer and the V2I, and takes the charge of 77 to 84 fF on its rising edge (81 fF at tt, bench
       ``en_load`` run with ``signoff sim signoff/ringlo.toml en_load`` on this revision, extracted
       core)
   * - VTUNE
     - analog input
     - Fine tune from the loop filter, 0.4 to 1.4 V, specified at 0.5, 0.9 and 1.3 V. Held at
       0.9 V during band calibration
   * - BAND[14:0]
     - input
     - Thermometer lines shared by the three banks. Code n sets BAND[n-1:0]
   * - MODE
     - input
     - 0 selects divide-by-2 (850 to 950 MHz), 1 selects divide-by-4 (425 to 475 MHz)
   * - LO_IP, LO_IN, LO_QP, LO_QN
     - output
     - CMOS quadrature LO, I leads Q by 90 degrees, each for a load of 50 fF
   * - FDIV4
     - output
     - Divide-by-4 I phase for the calibration counter, running whenever EN is 1

Digital inputs are CMOS at VDD. The benches drive them through sky130_fd_sc_hd__buf_2 cells
from sources with 100 ps edges, and VTUNE through 10 kOhm of res_high_po. Each LO output is
loaded by a 50 fF cap_mim_m3_1 and FDIV4 by one sky130_fd_sc_hd__dfxtp_1 clock pin.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 15 20 65

   * - Block
     - File
     - Content
   * - lo_v2i
     - ``cells/lo_v2i.spice``
     - Threshold-difference reference (nfet_01v8 against eight lvt units, 80 uA), flat voltage
       from an lvt Vgs and the reference current over res_high_po, divided to 0.3 V. A pfet-pair
       amplifier holds that across 1.05 kOhm, and pfet copies of the current feed the summing
       node d. A degenerated lvt pair steers 12% of the ring current with VTUNE. A 16-finger
       replica of the sink behind a cascode, whose gate follows VS through a level shift, takes
       the rest, and a pfet fold drives VBN. Every current is twice what the bias needs, the
       reference and the amplifier four times, for the noise at 1 MHz. About 1.3 mA at tt
   * - lo_core
     - ``cells/lo_core.spice``
     - nfet_01v8_lvt sink of 128 fingers of 5 um by 0.25 um on its own source pin VSSR, with a
       1.9 pF MIM on VS. Three stages of 10 um lvt nfet and 20 um pfet inverters with 0.7/1.4 um
       latches. 45 units of two 2.1 um MIMs, one three-finger nfet for the switch and its
       pull-downs, and a diode pull-up with its band-line switch on each plate. Hold on stage 1
       released by NOR(ENB, VS). Drawn (see below)
   * - lo_buffer
     - ``cells/lo_buffer.spice``
     - 40 fF MIM coupling into self-biased 2.4/5.2 um inverters with enable header and footer, a
       second inverter pair linked by a weak cross-coupled pair, and output inverters for CK and
       CKB. The input inverters are sized for the matching of CK against CKB
   * - lo_div2
     - ``cells/lo_div2.spice``
     - Pass-gate master-slave latches with skewed keepers. Used twice, and a third time in
       ``lo_top`` on Q2 as the clock load that matches the second divider on I2
   * - lo_mux
     - ``cells/lo_mux.spice``
     - Tristate-inverter mux and two-stage driver per output, FDIV4 driver, gate-load copies on
       I4B, Q4 and Q4B

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - VTUNE
     - 0.5 to 1.3 V, 0.9 V during calibration
   * - Reference clock of ``lo_cal``
     - 32 MHz
   * - Load on each LO output
     - 50 fF
   * - Corners simulated
     - tt (1.8 V, 27 C), ss with resistors and capacitors high at 1.62 V and -40 and 85 C (ss_cold,
       ss_hot), ff with resistors and capacitors low at 1.98 V and -40 and 85 C (ff_cold, ff_hot)

Performance
-----------

The table holds every row of the specification and of the project's own configuration at
every corner, from the sign-off run of this revision (``signoff run signoff/ringlo.toml``, the
CI run). Every bench that holds the core simulates its extracted netlist (capacitance only), and
the other blocks are schematics with estimated wire loads. The rows ``phase_noise`` and
``model_agreement`` come from the model bench, ``cal_*`` from the calibration bench and flow. A
row that is not met stands in ``signoff/pending`` with its reason. The table and the plots below
are generated from that run by ``doc/results.py`` and ``doc/plots.py``.

.. results: made by doc/results.py

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Mismatch at tt (worst)
     - Status
   * - coverage_low
     - ≤ 1.7 GHz
     - 1.185
     - 0.8563
     - 0.8957
     - 1.605
     - 1.647
     -
     - met (extracted core)
   * - coverage_high
     - ≥ 1.9 GHz
     - 2.375
     - 1.94
     - 1.979
     - 2.945
     - 2.949
     -
     - met (extracted core)
   * - monotonic
     - ≥ 0 MHz
     -
     -
     -
     -
     -
     - 34.93 (8 samples)
     - met (extracted core)
   * - overlap
     - ≥ 15 %
     -
     -
     -
     -
     -
     - 23.06 (8 samples)
     - met (extracted core)
   * - kvco_min
     - ≥ 60 MHz/V
     - 129.1
     - 105.4
     - 99.42
     - 171.2
     - 137.6
     -
     - met (extracted core)
   * - kvco_max
     - ≤ 360 MHz/V
     - 218.7
     - 204.3
     - 191.6
     - 320.1
     - 248
     -
     - met (extracted core)
   * - iq_error
     - ≤ 2 deg
     -
     -
     -
     -
     -
     - 1.1 (8 samples)
     - met (extracted core)
   * - iq_error_stretch (stretch)
     - ≤ 1 deg
     -
     -
     -
     -
     -
     - 1.1 (8 samples)
     - missed (extracted core) (stretch)
   * - function_typical
     - ≥ 5
     - 10
     -
     -
     -
     -
     -
     - met (extracted core)
   * - function
     - ≥ 5
     - 10
     - 9
     - 9
     - 14
     - 13
     -
     - met (extracted core)
   * - startup
     - ≤ 20 ns
     - 11.47
     - 15.37
     - 14.4
     - 12.86
     - 11.57
     -
     - met (extracted core)
   * - power
     - ≤ 12.6 mW
     - 11.25
     -
     -
     -
     -
     -
     - met (extracted core)
   * - v2i_stability
     - ≥ 45 deg
     - 88.9
     - 95.1
     - 86.71
     - 91.95
     - 87.65
     -
     - met (schematic)
   * - phase_noise
     - ≤ -86 dBc/Hz
     - -88.43
     - -90.44
     - -89.07
     - -87.97
     - -86.86
     -
     - met (model, on the extracted core)
   * - phase_noise_stretch (stretch)
     - ≤ -90 dBc/Hz
     - -88.43
     -
     -
     -
     -
     -
     - missed (model, on the extracted core) (stretch)
   * - model_agreement
     - ≤ 3 %
     - 0.717
     - 1.106
     - 0.557
     - 0.179
     - 0.344
     -
     - met (model, on the extracted core)
   * - cal_bench
     - ≤ 0
     - 0
     -
     -
     -
     -
     -
     - met (RTL)
   * - cal_reset
     - ≤ 0
     - 0
     -
     -
     -
     -
     -
     - met (RTL)
   * - cal_setup_slack
     - ≥ 0 ns
     - 0.2041
     -
     -
     -
     -
     -
     - met (routed logic)
   * - cal_hold_slack
     - ≥ 0 ns
     - 0.2091
     -
     -
     -
     -
     -
     - met (routed logic)
   * - cal_route
     - ≤ 0
     - 0
     -
     -
     -
     -
     -
     - met (routed logic)
   * - band_step
     - ≤ 1 %
     - 0.0787
     - 0.1317
     - 0.1215
     - 0.03476
     - 0.05388
     -
     - met (extracted core)
   * - iq_error_16
     - ≤ 2 deg
     -
     -
     -
     -
     -
     - 1.769 (16 samples)
     - met (extracted core)
   * - idle_current
     - ≤ 10 uA
     - 0.02432
     - 0.0007078
     - 0.04734
     - 0.007053
     - 6.821
     -
     - met (extracted core)
   * - v2i_node_x
     - ≥ 1 V
     - 1.313
     - 1.242
     - 1.174
     - 1.445
     - 1.354
     -
     - met (schematic)
   * - v2i_tune_saturation
     - ≥ 0 mV
     - 102.7
     - 56.72
     - 112.7
     - 87.75
     - 147.7
     -
     - met (schematic)
   * - v2i_fixed_saturation
     - ≥ 0 mV
     - 262.2
     - 189.7
     - 213.3
     - 324.5
     - 365.5
     -
     - met (schematic)
   * - v2i_bandwidth
     - ≥ 20 MHz
     - 144.1
     - 78.59
     - 114.4
     - 168.8
     - 172.1
     -
     - met (schematic)
   * - v2i_amplifier_stability
     - ≥ 45 deg
     - 49.55
     - 51.34
     - 51.58
     - 47.27
     - 49.28
     -
     - met (schematic)
   * - v2i_copy_margin
     - ≥ 6 dB
     - 15.26
     - 8.115
     - 13.84
     - 15.34
     - 16.97
     -
     - met (schematic)
   * - v2i_copy_error
     - ≤ 50 mV
     - 12.57
     - 2.823
     - 11.45
     - 12.15
     - 24.57
     -
     - met (schematic)
   * - v2i_supply
     - ≤ 3 %
     - 1.15
     - 1.083
     - 1.11
     - 1.333
     - 1.501
     -
     - met (schematic)

.. end of results

.. figure:: band.png

   Band frequency against code at each corner (extracted core, bench ``band`` of the sign-off run).

.. figure:: startup.png

   Start-up at tt, code 0 (extracted core, bench ``startup`` of the sign-off run).

.. figure:: iq_error.png

   I/Q error of each of the 16 mismatch samples at tt, divide-by-2 at 900 MHz, with the limit (2 degrees)
   and the stretch goal (1 degree) (extracted core, bench ``quad`` of the sign-off run).

.. figure:: phase_noise.png

   Phase-noise estimate at the divide-by-2 output (model, bench ``model`` of the sign-off run).
   The estimate is made at 1 MHz and carried to other offsets at -20 dB per decade.

Drawn core
----------

``lo_core`` is drawn by ``layout/lo_core.tcl`` from the PDK's Magic device generators, and
``make layout`` builds it. Each bank is two dense MIM columns, P plates in one and N plates in the
other, with each unit's switch and pull-ups in a row between them. The 15 units of a bank sit in
thermometer order about the bank's centre with equal wiring to each, inside a ring of dummy MIMs
held at VDD. The three stages sit side by side above their banks, the ring lines above the stages
in an order that mirrors P and N, with no line beside its own partner, and the enable and hold row
above the lines. The sink and
the VS decoupling stand to the right.

.. figure:: lo_core_layout.png

   Drawn ``lo_core`` (made by ``doc/layout_png.py`` from the built layout).

The drawn core passes zero DRC errors in the PDK's KLayout deck and Magic's full rules, and
netgen matches it to the schematic (``signoff run signoff/lo_core.toml``). It covers 24,190 um2.
Extracted, each ring node carries 23 to 32 fF of wiring (the coupling to its partner counted
twice) and each switch node about 3.1 fF, against a budget of 8 fF and 1.0 fF, so the ring was
widened to reach the slow top. The node table and its run are in the design review. The core's
schematic carries no wire estimates, because every bench that holds the core simulates the
extracted netlist.

The core's own configuration holds one row, ``core_band_ratio``: f(code 0)/f(code 15) of 1.6 or
more at every corner, from the bench ``core_free``, which biases the drawn core with ``lo_v2i`` at
0.9 V and loads each output with a copy of the buffer's input. Its figures are in the table of the
core's sign-off run below.

.. list-table:: Drawn core at VTUNE 0.9 V (extracted, bench ``core_free`` of ``signoff run signoff/lo_core.toml`` in the CI run of this revision)
   :header-rows: 1

   * - Corner
     - Code 0 (GHz)
     - Code 15 (GHz)
     - Band ratio
     - Sink current at code 0 (mA)
     - VS at code 0 (V)
   * - tt
     - 2.272
     - 1.232
     - 1.845
     - 2.74
     - 0.347
   * - ss_cold
     - 1.854
     - 0.902
     - 2.056
     - 2.30
     - 0.124
   * - ss_hot
     - 1.891
     - 0.936
     - 2.020
     - 2.33
     - 0.189
   * - ff_cold
     - 2.821
     - 1.668
     - 1.691
     - 3.32
     - 0.492
   * - ff_hot
     - 2.826
     - 1.697
     - 1.665
     - 3.39
     - 0.540

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Bench
     - Circuit and stimulus
     - Figures
   * - band
     - V2I, core, buffer and one divider. Each fine-tune point (0.5, 0.9 and 1.3 V) from its own
       enable kick, with the 16 codes stepped up while the ring runs. Two periods of CK in each
       code
     - Coverage, smallest step and overlap, smallest and largest KVCO, and the spread figures
       ``f0_hi_ghz``, ``f15_lo_ghz``, ``span0_pct``, ``span15_pct``, ``r0`` and ``band_ratio``,
       with the sink current and VDD - VS at codes 0 and 15, and the sink's Vds and Vdsat at
       code 0 and 1.3 V
   * - band_step
     - As band, with codes 7 and 8 reached while the ring runs
     - Frequency error against a start at that code
   * - quad
     - Whole chain at code 5 and 0.9 V (near 1.8 GHz at tt), divide-by-2, 16 mismatch samples
       (the first eight for the rows ``iq_error`` and ``iq_error_stretch``)
     - I/Q phase error from the rising differential crossings after 19 ns
   * - chain
     - Whole chain at code 0 and 1.3 V, EN at 1 ns, MODE from 0 to 1 at 40 ns
     - Ordered I/Q cycles at the divided VCO rate in 26 to 40 ns and 56 to 76 ns, and in each
       window the VCO frequency, the output frequency and the I-to-Q lag (``make main``)
   * - startup
     - V2I, core, buffer and one divider at codes 0 and 15, no initial conditions, 100 ns of EN
       low before EN rises
     - Supply current and P1 - N1 while EN is low, settling of VBN and VS, and the start of a
       full-swing, steady CK
   * - power
     - Whole chain, divide-by-2. Binary search of the code at 0.9 V, then a fine-tune trim to
       1.9 GHz
     - Average supply power
   * - idle
     - Whole chain with EN held low
     - Supply current of the macro alone, from a transient
   * - v2i_loop, v2i_dc, v2i_ac, v2i_servo
     - V2I with the core's sink and VS decoupling, and a pfet diode and res_high_po standing in
       for the ring
     - Phase margin of the sink loop, of the amplifier loop and gain margin of the copy's loop
       (Tian's method), headroom of every leg, node d, the copy's drain error, the ring current
       over supply at tt, tuning bandwidth
   * - en_load
     - Whole chain, EN driven by a 100 ps edge straight from a source
     - Charge of the EN pin over VDD, as a capacitance
   * - model
     - Block runs of the V2I, the drawn core and a ring of three loaded stages, ``.noise`` runs at
       operating points, and the whole core at codes 0, 7 and 15 at 0.9 V
     - Model against transistors at 0.9 V, the phase-noise estimate and its parts, the tuning
       margins of the band plan
   * - cal_bench
     - ``lo_cal`` in Icarus, FDIV4 from the model's band tables at ss_cold, tt and ff_hot, and a
       reset test
     - Failed checks, and output bits unknown after reset
   * - cal_flow
     - ``lo_cal`` through the stock OpenROAD flow on sky130_fd_sc_hd, timed at the slow and fast
       corners with a 5% derate
     - Worst setup and hold slack, routing violations

Noise
-----

ngspice has no periodic noise analysis, and its devices are silent in a transient. The phase
noise of this clocked circuit is therefore an estimate from ``.noise`` at operating points,
made by the model bench and printed as ``pn_1mhz_dbc``. It adds the current noise of the tuning
path (the V2I's reference, amplifier, copies, tuning pair and replica, and the sink) at 1 MHz,
turned into frequency noise by the model's df/dI, to the ring devices' noise at a stage's
switching point through the impulse sensitivity function of Hajimiri and Lee, and takes 6 dB off
for the divide-by-2. The tuning path carries almost all of it, mostly as thermal noise of the
V2I, which is why the V2I runs at twice the current its bias needs. The method and its limits are in ``doc/model.rst``, and the figures at each corner
are in the table above.

Model
-----

The Python package ``lomodel`` gives the band curve f(n, v) = I(v) / (k (C0 + n Cu) V(I)) from
block runs at each corner: I(v) from a DC run of the V2I into the drawn core's sink with VS held,
Cu from an AC run of the drawn core, and C0, k and the ring's voltage V(I) from a ring of three
loaded stages held at two voltages, bent through a run at code 7. Taking V(I) from the runs makes
the model's fine span about three quarters of the current step, as the transistors' is. The model bench
compares it with the whole core at codes 0, 7 and 15 at 0.9 V (row ``model_agreement``) and
prints the margins of the plan's tuning inequalities. It also writes the band tables that the
calibration testbench drives FDIV4 from. Its document is ``doc/model.rst``.

``make unit-mismatch`` draws the kit's MIM and switch mismatch 10,000 times (seed 20240) for the
15-unit thermometer bank and for a 4-bit binary bank of the same units, on the model's band table
at tt, made from block runs on the extracted core. The kit gives the 2.1 um MIM a sigma of 0.209%
(``sw_mm_cmim``) and the 1 um switch a threshold sigma of 20.4 mV, which moves a unit by only
0.002%. In the run of this revision (model):

.. list-table::
   :header-rows: 1

   * - Bank
     - Steps that do not fall
     - Smallest step (MHz)
     - Worst overlap (% of fine span)
   * - Thermometer
     - 0 of 150,000
     - 37.43
     - 32.45
   * - Binary
     - 0 of 150,000
     - 37.42
     - 32.45

The worst step and overlap of both banks come from the nominal curve at codes 14 to 15, not
from mismatch. The binary bank's 0111 to 1000 step has a sigma of 0.211 MHz against at most
0.100 MHz for a thermometer step, and would reach zero at 3 sigma only with a unit sigma of
8.6%, 101 times the kit's. With the kit's MIM matching, the binary bank would not break, and the
thermometer bank keeps its margin for matching that is worse than the kit's models predict.

Design review and failures
--------------------------

The faults found in the plan, and the tests and runs that cover each, are in
``doc/design_review.rst``. Every design failure met so far, with its cause, its fix and the
attempts at the rows still missed, is in ``doc/failures.rst``.
