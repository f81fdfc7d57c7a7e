Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and had only the
specification and the plan. The table keeps each fault they showed, with its failing case, the
fix and the test or run that now covers it. A second set of cases was found later by reading the
plan and the specification, and a third came up while the divider was designed. Figures in the
last column come from the schematic, in the sign-off run named in each row (``signoff run
signoff/ringlo.toml``, the CI run of this revision, at the corners tt, ss_cold, ss_hot, ff_cold
and ff_hot).

Faults in the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 20 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Fixed V2I leg with its gate at VDD is always in triode, so the ring current follows the
       supply (0.54 to 1.56 of tt)
     - critical
     - Both lvt legs drain into node X, held up by a pfet mirror whose gate is driven from X
       through an nfet follower. The fixed leg's gate comes from two diode-connected lvt devices
       fed through res_high_po.
     - Bench ``v2i_dc`` at every corner, rows ``v2i_fixed_saturation`` and ``v2i_node_x``.
       Bench ``band`` at ss_cold and ff_hot
     - Fixed-leg Vds - Vdsat at least 401 mV (ss_cold), node X at least 1.09 V (ss_cold). The
       ring current still spreads from 1.50 mA (ss_cold) to 2.62 mA (ff_hot) at 0.9 V, see 3
   * - 2
     - Tuning leg leaves saturation inside 0.5 to 1.3 V (flat gain above 0.9 V at ss_cold)
     - major
     - Same as 1
     - Bench ``v2i_dc``: row ``v2i_tune_saturation`` and the ratio of largest to smallest local
       gain
     - Tuning-leg Vds - Vdsat at least 463 mV (ss_cold). Gain ratio 1.39 to 2.09, but 3.36 at ss_cold, where the tuning device carries little current at 0.5 V
   * - 3
     - A spread of 25% cannot hold at code 15 at the fast corners
     - critical
     - Spread budgeted apart for codes 0 and 15, supply removed from the fixed leg
     - Bench ``band`` prints S0 and S15 (``f0_hi_ghz``, ``f15_lo_ghz``) at every corner
     - Not closed. S0 = 3.31 / 1.78 = 1.86 and S15 = 2.23 / 0.88 = 2.53 (``f0_hi_ghz`` at ff_hot over ss_cold, ``f15_lo_ghz`` likewise). Coverage fails at ss and ff and stays pending
   * - 4
     - Top and gain budget closes at one point only
     - major
     - The tuning budget is a set of inequalities. The model checks them from block runs
     - Bench ``band`` rows ``kvco_max`` and coverage at ff. The model check is not built yet
     - ``kvco_max`` met, 307 MHz/V at ff_cold. The top at ff_hot is 3.31 GHz, inside the 3.6 GHz count limit
   * - 5
     - VBP cannot settle within the start-up time, and its pole is low
     - major
     - Ring source at L = 0.5 um (192 um wide, about 0.9 pF on VBP), VBP driven by the follower
     - Bench ``startup`` prints VBP, VR and buffer settling apart. Bench ``v2i_ac``, row
       ``v2i_bandwidth`` (above 20 MHz)
     - VBP settles within 1% in 2.4 to 6.8 ns and VR within 5% in 2.4 to 5.3 ns, and the buffer output is steady after 3.0 to 6.8 ns (ss_cold). Bandwidth at least 380 MHz (ss_hot)
   * - 6
     - FDIV4 at 1.0 GHz fails timing at slow corners
     - major
     - FDIV4 timed at each corner's own highest VCO/4, one toggle flop, Gray counter
     - ``cal_flow``, not built yet (pending ``cal_flow``)
     - Not run
   * - 7
     - Successive approximation never counts code 0, and the range flag fires wrongly
     - major
     - Counts of both sides kept, code 0 counted, ``out_of_range`` against the fine reach
     - ``cal_bench``, not built yet (pending ``lo_cal``)
     - Not run
   * - 8
     - A dead or late FDIV4 hangs the logic or gives a stale count
     - major
     - Free-running Gray counter sampled at window start and end, ``error`` below 256 counts
     - ``cal_bench``, not built yet (pending ``lo_cal``)
     - Not run
   * - 9
     - CI budget leaves out runs
     - minor
     - Power at tt only, every bench listed, each run logs its CPU time
     - Every deck ends with ``rusage time``, and ``make signoff`` logs the CPU time of each
       configuration
     - One whole CI run took 1392 s for the spec checks and 230 s for the fault on 8 cores, 167 CPU-minutes in all
   * - 10
     - Chain bench switches MODE too early for a slow start
     - minor
     - MODE switches at 40 ns, windows open 25 ns and 55 ns after the start
     - Bench ``chain`` at ss_cold and ss_hot
     - ``function`` met at every corner, 7 ordered cycles at ss_cold and 9 at ss_hot

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 20 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 11
     - Capacitor units switched on while the ring runs float near VDD, so the unit adds almost
       no capacitance and calibration picks a wrong code
     - major
     - Each unit's plates are pulled to VSS by two small nfets when the unit is on, and to VDD
       by two long pfets when it is off, so the switch nodes are biased in both states
     - Bench ``band_step``, row ``band_step``: codes 7 and 8 reached while running, against a
       start at that code
     - Error at most 0.005% (ff_hot), against one code step of about 3%
   * - 12
     - Nothing holds VTUNE at band centre during calibration, so the chosen band may not reach
       the target
     - major
     - The PLL must open its loop and hold VTUNE at 0.9 V, settled before ``start``, until
       ``done``. ``target`` and ``reach`` are defined at that voltage. The rule stands in the
       datasheet's port table
     - ``cal_bench``, not built yet (pending ``lo_cal``)
     - Not run
   * - 13
     - A master-slave divider with symmetric keepers can hold I = IB and Q = QB from power-up
       (seen at ss_hot after a supply ramp from all nodes at 0), although the plan's review
       found the start-up order sound
     - major
     - Each latch keeper is skewed, the same way in master and slave
     - Scratch runs of ``lo_div2`` from every start state at every corner, and bench ``chain``
       at every corner, rows ``function`` and ``function_typical``
     - Started correctly at every corner from every state tried. ``function`` met at every
       corner
