Band calibration
================

``lo_cal`` (``rtl/lo_cal.sv``) picks the band code at start-up. It counts VCO/8 cycles in a
window of 256 cycles of the 32 MHz reference (8 us), which gives 1800 counts at 1.8 GHz, and
searches the 16 codes for the one whose count is nearest a target. You hold VTUNE at 0.9 V from
before ``start`` until ``done``, because ``target`` and ``reach`` are defined at that voltage.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Description
   * - clk
     - input
     - 32 MHz reference
   * - rst_n
     - input
     - Asynchronous reset, active low. Gives code 7 and all status low. In RTL simulation rst_n
       must fall after time zero: a variable declared low gives no edge and leaves the VCO/8
       count unknown
   * - start
     - input
     - Starts a calibration, sampled on clk. A start while busy begins the search again
   * - fdiv4
     - input
     - FDIV4 of the macro, asynchronous to clk
   * - target[11:0]
     - input
     - Wanted count of VCO/8 cycles in one window, at VTUNE 0.9 V. Held steady while busy
   * - reach[7:0]
     - input
     - Reach of the fine tune in counts, for ``out_of_range``
   * - band[14:0]
     - output
     - Thermometer lines to the macro, registered
   * - code[3:0]
     - output
     - Trial code while busy, then the result
   * - busy, done
     - output
     - ``busy`` is high while searching. ``done`` stays high with the result until the next start
   * - out_of_range
     - output
     - The result is code 0 or 15 and the target lies beyond its count by more than ``reach``
   * - error
     - output
     - A window gave fewer than 256 counts (FDIV4 stopped or far too slow). The code returns to 7

Operation
---------

A toggle flop on FDIV4 gives VCO/8, and a free-running 12-bit counter on it is kept in Gray
code. The reference domain samples the Gray count through two-flop synchronisers and takes the
difference of the samples at the start and end of each window, so nothing is cleared across the
crossing and a stopped FDIV4 gives a count of 0.

The search is a 4-bit successive approximation for the highest code whose count is at or above
the target. The first trial is code 8, and each later trial sets the next lower bit on top of
the highest code that passed. The counts on both sides of the boundary are kept, and the nearer
of the two wins. A tie keeps the faster band. Code 0 is never a trial, so a search in which
nothing passed counts code 0 itself in a fifth window. A calibration therefore takes four or five
windows of 262 reference cycles each, at most 41 us.

Each window opens six reference cycles after the band lines change. The synchroniser delays the
count by two cycles, so the VCO has four cycles (125 ns) to settle on the new band.

Verification
------------

``benches/cal/run.sh`` is the command of the sign-off bench ``cal_bench``. It runs the model to
make band tables at ss_cold, tt and ff_hot (``python3 -m lomodel.tables``, on the extracted core
with the schematic V2I and buffer), and then two Icarus testbenches:

- ``tb_lo_cal.sv`` drives FDIV4 at a quarter of the table's frequency for the code on the band
  lines, with a fixed phase and seed, and holds the old frequency for 100 ns after each change.
  It calibrates to every code's own count and to the midpoints between neighbours at each
  corner (ties included), to the count plus and minus one, to each end at ``reach`` and
  ``reach`` plus one, and to targets beyond either end. It also runs a jittered FDIV4, a
  stopped FDIV4 before and during a search, counts of exactly 255 and 256, a start during a
  running search, a start held high, and resets in the middle of a search and while done. Its
  expected code is worked out from the table alone. Every cycle it checks that the band lines
  are a thermometer code matching ``code``, that busy and done are never high together, and
  that no output is unknown. It prints ``cal_bench.failures``.
- ``tb_reset.sv`` checks every output bit before the first clock edge, in reset with FDIV4 idle
  and running, after release, through a calibration, after a reset during a search and with
  FDIV4 stopped. It prints ``cal_bench.unknown_outputs``.

The planted fault ``cal_compare_reversed`` turns the nearer-neighbour comparison round, so that
the search keeps the farther band. The bench reports more than a hundred failures with it (123 on the model's tables of the schematic core).

Implementation
--------------

``flow/run.sh`` is the command of the sign-off bench ``cal_flow``. It takes ``lo_cal`` through
the stock OpenROAD-flow-scripts flow for sky130hd (sky130_fd_sc_hd), with Yosys reading the
SystemVerilog through its built-in ``read_slang``, and then times the routed design in one
OpenROAD session for each corner with that corner's Liberty, its own FDIV4 period and the
flow's extracted parasitics. Both corners carry a 5% derate (0.95 early, 1.05 late).

.. list-table::
   :header-rows: 1

   * - Corner
     - Liberty
     - clk
     - FDIV4
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
     - 32 MHz
     - 0.543 GHz (1.842 ns)
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95
     - 32 MHz
     - 0.809 GHz (1.237 ns)

FDIV4 is timed at each corner's own highest VCO/4 with 10% margin. The VCO runs faster at the
fast corner, so that corner has the shorter period. The SDC holds the highest VCO frequency of
each corner (the band bench's code 0 at 1.3 V) and works out the FDIV4 period from it, so you
change only those two figures, and the run named beside them, when the band moves. They are
1.975 GHz at ss_hot and 2.941 GHz at ff_hot, from runs of the band bench on the extracted core
before its ring lines took their mirrored order. The sign-off run of this revision gives 1.979 and
2.949 GHz there, 0.3% higher, which the 10% margin covers. The ring on its sink with the flat
bias spreads less over the corners than the previous revision's, so the slow corner's FDIV4 rose from 0.423 to 0.543 GHz. The counter's
12-bit incrementer then missed setup by 0.18 ns at the slow corner once ABC had mapped it to a
ripple of half adders, so the flow keeps Yosys's own adder mapping (``SYNTH_ARGS = -noabc``).

The Gray count is the only signal that crosses from the FDIV4 domain into clk. Its bits carry
no setup or hold check against clk, but they must reach the synchroniser within one VCO/8
period of each other, or a sample can be more than one count off. The crossing is therefore
bounded by a max-delay of one VCO/8 period at the fast corner (2.47 ns), with clock latency
ignored, at both timing corners. Every other path between the domains is false. The timer
reports the crossing in its own path group (``path delay``), and the script fails when a setup
report lacks it.

A minimum pulse width miss counts as negative setup slack. The script prints
``cal_flow.setup_slack_ns``, ``cal_flow.hold_slack_ns`` and ``cal_flow.route_violations``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Setup (ns)
     - Gray crossing (ns)
     - Hold (ns)
     - Pulse width (ns)
   * - slow
     - 0.204
     - 1.221
     - 0.680
     - 0.380
   * - fast
     - 0.694
     - 2.103
     - 0.209
     - 0.493

These figures come from one run of ``cal_flow`` with the FDIV4 periods above (``signoff sim
signoff/ringlo.toml cal_flow``, the same flow as the sign-off run's), which routed with no
violations.

The flow repairs both corners in one session with the fast corner's FDIV4 period, so its own
log shows setup misses at the slow corner that the per-corner timing does not. Both corners
share the flow's one parasitic extraction, and the fast Liberty is characterised at 1.95 V,
below the 1.98 V of the fast analog corners.
