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

I/Q matching
------------

The I/Q error of the divide-by-2 pair follows the duty cycle of CK, so its spread over mismatch
samples comes from every device that moves one CK edge against the next, and from the I and Q
paths after the divider. The spread was split by block in scratch runs of bench ``quad`` at tt
with the first eight sign-off seeds. In each run only one block kept its mismatch, and every
other device was given ``mult=1e12``. In the kit's models ``mult`` appears in the mismatch term
alone, so this removes the device's draw and leaves its size and the draws of the others as they
were. The blocks' deviations from the nominal run add almost linearly, and in the three samples
checked their sum came within 0.03 degrees of the whole sample.

.. list-table:: RMS deviation of ``iq_signed_deg`` over eight seeds, by the block that kept its mismatch
   :header-rows: 1

   * - Block
     - First cut (deg)
     - Divider, mux and buffer back end resized, first six or seven seeds (deg)
     - This revision (deg)
   * - ``lo_core`` and ``lo_v2i``
     - 0.24
     - not run
     - 0.26
   * - ``lo_buffer`` input inverters, coupling, feedback, footers and headers
     - 0.32
     - not run
     - 0.22
   * - ``lo_buffer`` second inverters
     - 0.18
     - not run
     - 0.10
   * - ``lo_buffer`` latch and output drivers
     - 0.18
     - 0.10
     - 0.06
   * - ``lo_div2``, all three instances
     - 0.26
     - 0.16
     - 0.14
   * - ``lo_mux``
     - 0.44
     - 0.15
     - 0.19

Within the front end, the input inverters ``xn1`` and ``xp1`` carry almost all of it. The
coupling capacitors, feedback resistors, footers and headers each moved the error by less than
0.04 degrees in four seeds. The input inverter is self-biased, so its own trip point sets the
gate's DC level, and an offset between the P and N halves shifts one CK edge against the other.

The devices below were resized. Widths and lengths are in um, and the threshold spreads are the
kit's Pelgrom terms for one device.

.. list-table::
   :header-rows: 1
   :widths: 24 16 16 44

   * - Devices
     - First cut
     - Now
     - Reason
   * - ``lo_buffer`` ``xn1``, ``xp1``
     - 1.2, 2.6 / 0.15
     - 2.4, 5.2 / 0.15
     - Vt sigma from 12.9 and 9.4 mV to 9.1 and 6.6 mV at minimum length, so the edges stay
       fast
   * - ``lo_buffer`` ``xcoup``
     - 3 x 3
     - 4.24 x 4.24
     - Twice the area with the inverter gate, so the gate keeps its share of the ring swing
   * - ``lo_buffer`` ``xft``, ``xhd``
     - 4, 8 / 0.15
     - 8, 16 / 0.15
     - Kept at about three times the inverter they cut off
   * - ``lo_buffer`` ``xn2``, ``xp2``
     - 1.3, 2.8 / 0.15
     - 2.6, 5.6 / 0.15
     - Fanout from the input inverter kept
   * - ``lo_buffer`` ``xn4``, ``xp4``
     - 0.5, 1 / 0.15
     - 1, 2 / 0.3
     - Four times the area at the same W/L, so the latch keeps its strength. Vt sigma from 44
       and 15 mV to 11 and 8 mV
   * - ``lo_buffer`` ``xn3``, ``xp3``
     - 3, 5.4 / 0.15
     - 4.5, 8.1 / 0.15
     - Drives the doubled divider clock load with the duty trim's ratio
   * - ``lo_div2`` pass gates
     - 1.5 / 0.15
     - 3 / 0.15
     - Vt sigma from 14 and 12 mV to 8 and 9 mV
   * - ``lo_div2`` latch inverters
     - 2.5, 5 / 0.15
     - 5, 10 / 0.15
     - Vt sigma from 10 and 7 mV to 6 and 5 mV, and drive for the doubled mux inputs
   * - ``lo_div2`` keepers
     - 0.42, 0.84 / 0.15
     - 0.84, 1.68 / 0.15
     - Ratio to the pass gate kept, so the start-up skew still wins
   * - ``lo_mux_leg`` inputs, ``lo_mux_dummy``, FDIV4 input
     - 2, 1 / 0.15
     - 4, 2 / 0.15
     - Vt sigma of the nfet from 20 to 11 mV
   * - ``lo_mux_leg`` inverter and driver
     - 1, 2 and 3, 6 / 0.15
     - 2, 4 and 6, 12 / 0.15
     - Less spread and a faster edge into the 50 fF pin load

The ring core's dummy loads on stages 1 and 2 (``lo_core_dummy``) copy the buffer's front end and
must take its new sizes: ``xcoup`` 4.24 x 4.24, ``xn1`` 2.4 / 0.15, ``xp1`` 5.2 / 0.15, ``xen``
8 / 0.15, ``xenh`` 16 / 0.15, ``xn2`` 2.6 / 0.15 and ``xp2`` 5.6 / 0.15, with junctions drawn as
in ``lo_buffer``. Until they do, stage 3 carries more load than stages 1 and 2, and the figures
below come from that state. In a scratch run of the first three samples with those sizes in
``lo_core_dummy``, the I/Q error moved by less than 0.01 degrees and the frequency of a code fell
by a further 2.3%, so the band plan must allow about 3.4% less frequency than the first cut in
all.

The spread over 50 samples at tt was measured for the first cut and for this revision with the
commands below, each run into its own folder, and read from each sample's log:

.. code-block:: text

   signoff sim signoff/ringlo.toml quad --corner tt --samples 50 -j 3 --out /tmp/iq_final50
   python3 -m lomeas.spread /tmp/iq_final50 quad iq_signed_deg:abs

``make mismatch-quad`` runs the same pair into ``MISMATCH_OUT``. Worst is the sample of largest
magnitude.

.. list-table:: ``iq_signed_deg`` over 50 samples at tt (degrees)
   :header-rows: 1

   * - Revision
     - Mean
     - Sigma
     - Worst
     - Samples above 1 degree
     - Samples above 2 degrees
   * - First cut
     - -0.125
     - 1.029
     - 2.757
     - 17
     - 2
   * - This revision
     - -0.051
     - 0.555
     - -1.225
     - 3
     - 0

The row ``iq_error`` is met in every sample, and the stretch row ``iq_error_stretch`` is missed
in 3 of them. The sigma is 0.55 degrees against an aim of 0.4. The ring core, which is not
changed here, is now the largest share in the split above (0.26 degrees), ahead of the buffer's
input inverters (0.22 degrees). A further step needs better matching of the ring's P and N
halves, a wider buffer front end with the extra load that it puts on the ring, or a loop that
corrects the duty cycle of CK, which sizing cannot replace.

The new sizes cost 1.6 mW and lower the frequency of a given code by about 1.2%, from the larger
input load on stage 3. The wider devices leak more, and the idle current at ff_hot doubles. The
other rows that the sizes bear on still hold:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - First cut
     - This revision
   * - ``power`` (mW)
     - tt
     - 7.49
     - 9.13
   * - ``function_typical`` (ordered cycles)
     - tt
     - 11
     - 11
   * - ``function`` (ordered cycles)
     - ss_cold
     - 7
     - 8
   * - ``function`` (ordered cycles)
     - ss_hot
     - 9
     - 8
   * - ``function`` (ordered cycles)
     - ff_cold
     - 13
     - 14
   * - ``function`` (ordered cycles)
     - ff_hot
     - 16
     - 16
   * - ``startup`` (ns)
     - ss_cold
     - 6.76
     - 6.33
   * - ``idle_current`` (uA)
     - ff_hot
     - 3.10
     - 6.72
