Quadrature ring LO datasheet
============================

``lo_top`` makes quadrature LO carriers for the 868 and 915 MHz ISM bands in divide-by-2 mode and
the 433 MHz band in divide-by-4 mode, from one ring VCO running at 1.70 to 1.90 GHz. It is built
on SKY130 from nfet_01v8, nfet_01v8_lvt, pfet_01v8, cap_mim_m3_1 and res_high_po, and runs from
one supply of 1.62 to 1.98 V at -40 to 85 C. Every figure below comes from ngspice 45 and names
its run. The core is drawn, and its figures come from its extracted layout, with the other blocks
as schematics. The phase-noise figures and the band tables of the calibration testbench come
from the model (see the model's own document, ``doc/model.rst``).

Operation
---------

The ring is a current-starved three-stage pseudo-differential ring. Each stage is two inverters
on the ring rail VR with a cross-coupled inverter latch between its outputs, which holds P and N
apart. A pfet current source feeds VR from VDD, and its gate VBP comes from the voltage-to-current
converter, so VTUNE sets the ring current and with it the frequency within a band. The source
has its own supply pin VDDR on ``lo_core``, which ``lo_top`` ties to VDD, so that a bench can read
the ring current.

Each stage carries 15 equal capacitor units between its P and N outputs. A unit is a MIM from P,
an nfet switch and a MIM to N. BAND[n] turns on unit n of all three stages, and code n sets
BAND[n-1:0], so every code adds exactly one unit to each stage. Frequency therefore falls with
code whatever the mismatch of the units, and a step never jumps by more than one unit, where a
binary bank would change half its capacitance at the 0111 to 1000 transition. The switch nodes
are pulled to VSS while a unit is on and to VDD while it is off, so a code changed while the ring
runs takes effect at once.

A buffer turns the low-swing ring output into complementary CMOS clocks CK and CKB. The first
divider runs on CK and CKB and gives I2 and Q2 at half the VCO rate. The second runs on I2 and
gives I4 and Q4 at a quarter. In each divider the master gives I and the slave Q, so Q lags I by
90 degrees. MODE selects the pair that drives the outputs, and FDIV4 always carries I4.

Enable
~~~~~~

With EN low the V2I legs are off, VBP is at VDD, the ring rail is pulled to VSS and stage 1 is
held with P low. The buffer's self-biased inverters are cut off at both ends, with CK parked low
and CKB high so that the dividers hold, and only leakage flows (bench ``idle``).
When EN rises, VBP falls, VR rises, and the hold on stage 1 is released by the rail itself once
VR passes about 0.6 V. The ring therefore always starts from the same state. The start-up bench measures the time from EN to a full-swing, steady
buffer output.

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
     - 1 runs the macro, 0 leaves leakage only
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
     - lvt tuning leg degenerated by 13 kOhm, lvt fixed leg biased from two lvt diodes, both into
       node X. A 31 um pfet mirror input holds X, driven from X through a 24 um nfet follower,
       and sets VBP. The follower's load is a sink biased from the fixed leg's reference, beside
       a 4.2 kOhm resistor for the first nanoseconds after enable, so that its Vgs and with it
       the mirror's headroom stay steady over the corners. A 0.24 pF MIM on X is the dominant
       pole of that loop
   * - lo_core
     - ``cells/lo_core.spice``
     - 250 um by 0.5 um pfet source (7.8 times the mirror input) on its own supply pin VDDR,
       with a 1.9 pF MIM on VR. Three stages of 8 um lvt nfet and 16 um pfet inverters with
       1/2 um latches. 45 units of two 1.5 um MIMs and a 1 um switch. Copies of the buffer's
       input on stages 1 and 2. Drawn (see below)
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
     - 1.433
     - no value
     - no value
     - no value
     - no value
     -
     - not measured
   * - coverage_high
     - ≥ 1.9 GHz
     - 2.096
     - no value
     - no value
     - no value
     - no value
     -
     - not measured
   * - monotonic
     - ≥ 0 MHz
     -
     -
     -
     -
     -
     - 21.95 (8 samples)
     - met (extracted core)
   * - overlap
     - ≥ 15 %
     -
     -
     -
     -
     -
     - 56.07 (8 samples)
     - met (extracted core)
   * - kvco_min
     - ≥ 60 MHz/V
     - 106.6
     - 40.11
     - 44.39
     - 186.7
     - 131.2
     -
     - missed (extracted core)
   * - kvco_max
     - ≤ 360 MHz/V
     - 161.4
     - 73.37
     - 91.01
     - 270.6
     - 178.9
     -
     - met (extracted core)
   * - iq_error
     - ≤ 2 deg
     -
     -
     -
     -
     -
     - 0.9641 (8 samples)
     - met (extracted core)
   * - iq_error_stretch (stretch)
     - ≤ 1 deg
     -
     -
     -
     -
     -
     - 0.9641 (8 samples)
     - met (extracted core) (stretch)
   * - function_typical
     - ≥ 5
     - 9
     -
     -
     -
     -
     -
     - met (extracted core)
   * - function
     - ≥ 5
     - 9
     - 7
     - 6
     - 13
     - 13
     -
     - met (extracted core)
   * - startup
     - ≤ 20 ns
     - 4.789
     - 6.944
     - 6.44
     - 3.852
     - 3.675
     -
     - met (extracted core)
   * - power
     - ≤ 12.6 mW
     - 10.66
     -
     -
     -
     -
     -
     - met (extracted core)
   * - v2i_stability
     - ≥ 45 deg
     - 64.49
     - 66.9
     - 72.57
     - 57.58
     - 100.3
     -
     - met (schematic)
   * - phase_noise
     - ≤ -86 dBc/Hz
     - -100.2
     - -104.1
     - -103.5
     - -97
     - -95.98
     -
     - met (model, on the extracted core)
   * - phase_noise_stretch (stretch)
     - ≤ -90 dBc/Hz
     - -100.2
     -
     -
     -
     -
     -
     - met (model, on the extracted core) (stretch)
   * - model_agreement
     - ≤ 3 %
     - 1.775
     - 1.498
     - 1.419
     - 0.674
     - 1.575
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
     - 0.8108
     -
     -
     -
     -
     -
     - met (routed logic)
   * - cal_hold_slack
     - ≥ 0 ns
     - 0.1482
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
     - 0.0005828
     - 0.001739
     - 0.001685
     - 0.002181
     - 0.002568
     -
     - met (extracted core)
   * - idle_current
     - ≤ 10 uA
     - 0.01973
     - 0.0004994
     - 0.03771
     - 0.006505
     - 6.435
     -
     - met (extracted core)
   * - v2i_node_x
     - ≥ 1 V
     - 1.391
     - 1.086
     - 1.241
     - 1.53
     - 1.639
     -
     - met (schematic)
   * - v2i_tune_saturation
     - ≥ 0 mV
     - 688.9
     - 455.4
     - 516.2
     - 861.4
     - 876.3
     -
     - met (schematic)
   * - v2i_fixed_saturation
     - ≥ 0 mV
     - 656.4
     - 392.8
     - 536
     - 776.9
     - 862
     -
     - met (schematic)
   * - v2i_bandwidth
     - ≥ 20 MHz
     - 652.3
     - 552.3
     - 457.5
     - 968.4
     - 654.3
     -
     - met (schematic)

.. end of results

.. figure:: band.png

   Band frequency against code at each corner (extracted core, bench ``band`` of the sign-off run).

.. figure:: startup.png

   Start-up at tt, code 0 (extracted core, bench ``startup`` of the sign-off run).

.. figure:: iq_error.png

   I/Q error of each mismatch sample at tt, divide-by-2 at 900 MHz, with the limit (2 degrees)
   and the stretch goal (1 degree) (extracted core, bench ``quad`` of the sign-off run).

.. figure:: phase_noise.png

   Phase-noise estimate at the divide-by-2 output (model, bench ``model`` of the sign-off run).
   The estimate is made at 1 MHz and carried to other offsets at -20 dB per decade.

Drawn core
----------

``lo_core`` is drawn by ``layout/lo_core.tcl`` from the PDK's Magic device generators, and
``make layout`` builds it. Each bank is two dense MIM columns, P plates in one and N plates in the
other, with each unit's five transistors in a row between them, right under the stage that the
bank loads. The 15 units of a bank sit in thermometer order about the bank's centre with equal
wiring to each, inside a ring of dummy MIMs held at VDD. The three stages sit side by side in
local metal, the buffer-input copies above them, and the current source and rail decoupling to
the side.

.. figure:: lo_core_layout.png

   Drawn ``lo_core`` (made by ``doc/layout_png.py`` from the built layout).

The drawn core passes zero DRC errors in the PDK's KLayout deck and Magic's full rules, and
netgen matches it to the schematic (402 devices, 135 nets, 23 ports). It is 172 um by 140 um
(24,000 um2). Extracted, each ring node carries about 33 fF of wiring, coupling included, and VR
about 250 fF. About 13 fF a node comes from the MIM top contacts and the transistors' own contact
strips and cannot be removed by routing. The core's schematic carries no wire estimates, because
no bench simulates it.

.. list-table:: Free-running frequency of the drawn core (extracted, bench ``core_free`` of ``signoff run signoff/lo_core.toml`` in the CI run of this revision)
   :header-rows: 1

   * - Corner
     - Code 0 (GHz)
     - Code 15 (GHz)
   * - tt
     - 1.545
     - 1.144
   * - ss_cold
     - 0.935
     - 0.601
   * - ss_hot
     - 1.158
     - 0.795
   * - ff_cold
     - 2.093
     - 1.653
   * - ff_hot
     - 2.345
     - 1.840

The bench biases VBP with a diode-connected pfet at a sixteenth of the source's width, so its
figures show the drawn core's speed and not the band plan. The drawn wiring slows the core by
about a third against a schematic without wiring, and the ring was made faster to win that back
(see the design failures).

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - Bench
     - Circuit and stimulus
     - Figures
   * - band
     - V2I, core, buffer and one divider. Each of the 16 codes from its own enable kick, with
       VTUNE stepped through 0.5, 0.9 and 1.3 V. Three periods of CK in each window
     - Coverage, smallest step and overlap, smallest and largest KVCO, and the spread figures
       ``f0_hi_ghz``, ``f15_lo_ghz``, ``span0_pct``, ``span15_pct``, ``r0`` and ``band_ratio``,
       with the ring current and rail at codes 0 and 15
   * - band_step
     - As band, with codes 7 and 8 reached while the ring runs
     - Frequency error against a start at that code
   * - quad
     - Whole chain at code 6 and 0.9 V (near 1.8 GHz at tt), divide-by-2, eight mismatch samples
     - I/Q phase error from the differential crossings after 15 ns
   * - chain
     - Whole chain at code 0 and 1.3 V, EN at 1 ns, MODE from 0 to 1 at 40 ns
     - Ordered I/Q cycles at the divided VCO rate in 26 to 40 ns and 56 to 76 ns, and in each
       window the VCO frequency, the output frequency and the I-to-Q lag (``make main``)
   * - startup
     - V2I, core, buffer and one divider at codes 0 and 15, no initial conditions
     - Settling of VBP and VR, and the start of a full-swing, steady CK
   * - power
     - Whole chain, divide-by-2. Binary search of the code at 0.9 V, then a fine-tune trim to
       1.9 GHz
     - Average supply power
   * - idle
     - Whole chain with EN held low
     - Supply current of the macro alone, from a transient
   * - v2i_loop, v2i_dc, v2i_ac
     - V2I with the ring's current source into a res_high_po stand-in for the ring
     - Loop gain and phase margin (Tian's method), leg headroom and node X, the fixed leg's gate,
       the mirror input's Vds margin and the fixed current at 0.9 V, tuning bandwidth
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
path (both V2I legs, the mirror and level shift, and the ring source) at 1 MHz, turned into
frequency noise by the model's df/dI, to the ring devices' noise at a stage's switching point
through the impulse sensitivity function of Hajimiri and Lee, and takes 6 dB off for the
divide-by-2. The method and its limits are in ``doc/model.rst``, and the figures at each corner
are in the table above.

Model
-----

The Python package ``lomodel`` gives the band curve f(n, v) = I(v) / (k (C0 + n Cu)) from block
runs at each corner: I(v) from a DC run of the V2I into the drawn core, Cu from an AC run of the
drawn core, and C0 and k from a ring of three loaded stages with its rail held. The model bench
compares it with the whole core at codes 0, 7 and 15 at 0.9 V (row ``model_agreement``) and
prints the margins of the plan's tuning inequalities. It also writes the band tables that the
calibration testbench drives FDIV4 from. Its document is ``doc/model.rst``.

``make unit-mismatch`` draws the kit's MIM and switch mismatch 10,000 times (seed 20240) for the
15-unit thermometer bank and for a 4-bit binary bank of the same units, on the model's band
table at tt. The kit gives a 1.5 um MIM a sigma of 0.285% (``sw_mm_cmim``) and the 1 um switch a
threshold sigma of 20.4 mV, which moves a unit by only 0.002%. In the run of this revision
(model):

.. list-table::
   :header-rows: 1

   * - Bank
     - Steps that do not fall
     - Smallest step (MHz)
     - Worst overlap (% of fine span)
   * - Thermometer
     - 0 of 150,000
     - 27.47
     - 47.92
   * - Binary
     - 0 of 150,000
     - 27.47
     - 47.92

The worst step and overlap of both banks come from the nominal curve at codes 14 to 15, not
from mismatch. The binary bank's 0111 to 1000 step has a sigma of 0.168 MHz against at most
0.059 MHz for a thermometer step, and would reach zero at 3 sigma only with a unit sigma of
8.6%, 74 times the kit's. With the kit's MIM matching, the binary bank would not break, and the
thermometer bank keeps its margin for matching that is worse than the kit's models predict.

Design review and failures
--------------------------

The faults found in the plan, and the tests and runs that cover each, are in
``doc/design_review.rst``. Every design failure met so far, with its cause, its fix and the
attempts at the rows still missed, is in ``doc/failures.rst``.
