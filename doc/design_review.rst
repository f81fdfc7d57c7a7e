Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and had only the
specification and the plan. The table keeps each fault they showed, with its failing case, the
fix and the test or run that now covers it. After the first cut was measured, the band plan
was revised and reviewed a second time (cases 11 to 15). Four more cases came up in design work
(cases 16 to 19). After the core was drawn, the plan was revised into a lean core on a sink with a
flat bias and reviewed a third time (cases 20 to 23). Case 24 came up after that revision's
sign-off run. The last column of cases 1 to 19 holds the
figures recorded at the sign-off run of the previous revision, which had a pfet source on a ring
rail and the first V2I. This revision replaced both, so those figures describe that revision, and
the rows that cover each case are judged again in the results table of the datasheet. Cases 20 to
24 hold figures of this revision, from its sign-off run (``signoff run signoff/ringlo.toml``, the
CI run, at the corners tt, ss_cold, ss_hot, ff_cold and ff_hot) unless the row names another run.
Benches that hold the core simulate the drawn core's extracted netlist with the other blocks as
schematics, and the V2I benches are schematic.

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
     - Fixed-leg Vds - Vdsat at least 393 mV (ss_cold), node X at least 1.09 V (ss_cold). The
       ring current still spreads from 1.63 mA (ss_cold) to 3.22 mA (ff_hot) at code 0 and
       0.9 V, see 3
   * - 2
     - Tuning leg leaves saturation inside 0.5 to 1.3 V (flat gain above 0.9 V at ss_cold)
     - major
     - Same as 1
     - Bench ``v2i_dc``: row ``v2i_tune_saturation`` and the ratio of largest to smallest local
       gain
     - Tuning-leg Vds - Vdsat at least 455 mV (ss_cold). Gain ratio 1.33 to 2.11, but 3.27 at
       ss_cold, where the tuning device carries little current at 0.5 V
   * - 3
     - A spread of 25% cannot hold at code 15 at the fast corners
     - critical
     - Spread budgeted apart for codes 0 and 15, supply removed from the fixed leg
     - Bench ``band`` prints S0 and S15 (``f0_hi_ghz``, ``f15_lo_ghz``) at every corner
     - Not closed. S0 = 2.77 / 1.47 = 1.88 and S15 = 2.05 / 0.93 = 2.21 (``f0_hi_ghz`` at ff_hot
       over ss_cold, ``f15_lo_ghz`` likewise). Coverage fails at ss and ff and stays pending
   * - 4
     - Top and gain budget closes at one point only
     - major
     - The tuning budget is a set of inequalities. The model checks them from block runs
     - Bench ``band`` rows ``kvco_max`` and coverage at ff. The model bench prints the margins of
       the inequalities at every corner
     - ``kvco_max`` met, 271 MHz/V at ff_cold. The top at ff_hot is 2.77 GHz, inside the 3.6 GHz
       count limit. The model bench's margins of the overlap inequality are printed at every
       corner
   * - 5
     - VBP cannot settle within the start-up time, and its pole is low
     - major
     - Ring source at L = 0.5 um (250 um wide, about 1.2 pF on VBP), VBP driven by the follower
     - Bench ``startup`` prints VBP, VR and buffer settling apart. Bench ``v2i_ac``, row
       ``v2i_bandwidth`` (above 20 MHz)
     - VBP settles within 1% in 2.8 to 6.8 ns and VR within 5% in 2.8 to 5.6 ns, and the buffer
       output is steady after 3.5 to 6.9 ns (ss_cold). Bandwidth at least 458 MHz (ss_hot)
   * - 6
     - FDIV4 at 1.0 GHz fails timing at slow corners
     - major
     - FDIV4 timed at each corner's own highest VCO/4, one toggle flop, Gray counter
     - Bench ``cal_flow``: slow and fast Liberty corners, FDIV4 at 0.424 and 0.762 GHz, 5% derate
     - Setup slack 0.811 ns and hold slack 0.148 ns, no routing violation
   * - 7
     - Successive approximation never counts code 0, and the range flag fires wrongly
     - major
     - Counts of both sides kept, code 0 counted, ``out_of_range`` against the fine reach
     - Bench ``cal_bench``: every code's count, midpoints and ties, both ends at ``reach`` and
       ``reach`` plus one, targets beyond either end, at the model's ss_cold, tt and ff_hot tables
     - No failed check. The planted fault ``cal_compare_reversed`` gives 145
   * - 8
     - A dead or late FDIV4 hangs the logic or gives a stale count
     - major
     - Free-running Gray counter sampled at window start and end, ``error`` below 256 counts
     - Bench ``cal_bench``: FDIV4 stopped before and during a search, counts of 255 and 256,
       jittered FDIV4, reset during a search, and the reset test
     - No failed check, and no output bit unknown after reset
   * - 9
     - CI budget leaves out runs
     - minor
     - Power at tt only, every bench listed, each run logs its CPU time
     - Every deck ends with ``rusage time``, and ``make signoff`` logs the CPU time of each
       configuration
     - The whole CI run of this revision, on a clean clone, took 5427 s of user and 43 s of system
       CPU time (91 CPU-minutes) and 15.0 minutes on 8 cores, with the extracted core, the model,
       the calibration bench and the flow, and with the internal step of the band, quad and chain
       benches held to 10 ps. Before quad and chain were held, a run took 146 CPU-minutes. The
       first cut took 167 CPU-minutes
   * - 10
     - Chain bench switches MODE too early for a slow start
     - minor
     - MODE switches at 40 ns, windows open 25 ns and 55 ns after the start
     - Bench ``chain`` at ss_cold and ss_hot
     - ``function`` met at every corner, 7 ordered cycles at ss_cold and 6 at ss_hot

Second review of the band plan
------------------------------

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
     - The band ratio B and the step r0 move with the capacitor corner, so one B and r0 for all
       corners does not close the plan
     - critical
     - Inequalities taken per corner, r0 at the slow corner with capacitors high, B at the fast
       corner with capacitors low
     - Bench ``band`` prints ``r0``, ``band_ratio`` (B at 0.9 V), ``span0_pct`` and
       ``span15_pct`` at every corner
     - At the slow corners r0 is 1.036 (ss_cold) and 1.034 (ss_hot). B at 0.9 V is 1.28 (ff_cold
       and ff_hot) against 1.38 at tt, lower than on the schematic because the drawn wiring adds
       to C0. The fine span at code 0 is 4.2% at ss_cold and 5.0% at ss_hot against r0 - 1 + 0.5%
       of 4.1% and 3.9%, so the overlap inequality closes there by 0.1 and 1.1 points, and the
       plan fails on coverage instead
   * - 12
     - A source follower cannot put a copy of the ring rail across its resistor
     - critical
     - A copy of the ring source held at VR across res_high_po by a loop, or a replica with
       partial tracking
     - Bench ``v2i_dc`` prints the fixed leg's gate, X, the mirror's Vds margin, the fixed
       current and the stand-in rail at 0.9 V at every corner. Attempts in the design failures
       document
     - Not fixed in the landed circuit, which keeps the first cut's V2I. At 1.62 V and -40 C
       (ss_cold) the fixed leg's gate sits at 1.36 V, X at 1.11 V, and the mirror input has
       215 mV of Vds above its Vdsat. The fixed current falls from 0.285 mA (tt) to 0.251 mA
       there, while the ring's rail in the band bench stays at 1.44 V (1.46 V at tt), so the
       fixed current follows none of the rail's shift and moves with the supply instead. Seven
       attempts are recorded, the best (an integrating tracking loop) reached S0 = 1.57 in a
       study run but failed start-up and bandwidth
   * - 13
     - The fine span goes as 1/VR and cannot stay in its window
     - major
     - Tuning step as a fixed share of the fixed current
     - Bench ``band`` prints ``span0_pct`` at every corner
     - Not fixed. The fine span at code 0 is 6.6% at tt, 4.2% at ss_cold, 5.0% at ss_hot, 8.0% at
       ff_cold and 5.4% at ff_hot. s at ff_cold over s at ss_cold is 1.9, against 1.2 in the plan
   * - 14
     - The passive floor left out the resistor's temperature coefficient
     - minor
     - Floor recomputed, ss_hot and ff_cold named as the extreme corners for coverage
     - ``make spread`` (table below), before the redesign and for the tracking attempt
     - The resistor corner moves the frequency by -6% and +6% and temperature by less than 0.6% on
       this revision (-8% and +9%, -2% and +6% on the previous one). With the tracking loop,
       temperature turned the right way (hot slower)
   * - 15
     - Above S0 of 1.89 no tuning shape can help
     - minor
     - S0 below 1.89 as a hard ceiling
     - Bench ``band``, ``f0_hi_ghz`` at every corner
     - ``f0_hi_ghz`` is 2.77 GHz at ff_hot over 1.47 GHz at ss_cold, S0 = 1.88, just below the
       1.89 ceiling, and 2.76 GHz at ff_cold over 1.54 GHz at ss_hot (1.79). On the previous
       revision's schematic S0 was 1.85. The faster ring needs its rail near 1.45 V, so at
       1.62 V the source is in triode and the slow corners lose the most. The highest top is
       inside the 3.6 GHz limit of the counter

Cases from design work
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 20 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 16
     - Capacitor units switched on while the ring runs float near VDD, so the unit adds almost
       no capacitance and calibration picks a wrong code
     - major
     - Each unit's plates are pulled to VSS by two small nfets when the unit is on, and to VDD
       by two long pfets when it is off, so the switch nodes are biased in both states
     - Bench ``band_step``, row ``band_step``: codes 7 and 8 reached while running, against a
       start at that code
     - Error at most 0.003% (ff_hot), against one code step of about 2%
   * - 17
     - Nothing holds VTUNE at band centre during calibration, so the chosen band may not reach
       the target
     - major
     - The PLL must open its loop and hold VTUNE at 0.9 V, settled before ``start``, until
       ``done``. ``target`` and ``reach`` are defined at that voltage. The rule stands in the
       datasheet's port table
     - Bench ``cal_bench`` counts with FDIV4 at the model's 0.9 V frequencies, and the datasheet's
       calibration section gives the rule
     - No failed check
   * - 18
     - A master-slave divider with symmetric keepers can hold I = IB and Q = QB from power-up
       (seen at ss_hot after a supply ramp from all nodes at 0), although the plan's review
       found the start-up order sound
     - major
     - Each latch keeper is skewed, the same way in master and slave
     - Scratch runs of ``lo_div2`` from every start state at every corner, and bench ``chain``
       at every corner, rows ``function`` and ``function_typical``
     - Started correctly at every corner from every state tried. ``function`` met at every
       corner
   * - 19
     - The V2I's mirror loop has no unity crossing at ff_hot. The follower's resistor load draws
       current in proportion to VBP, so its Vgs grows at ff and puts the mirror input in triode
     - major
     - The follower's load is a sink biased from the fixed leg's reference g, with a smaller
       resistor kept for the start-up. The follower is 24 um and the mirror input 31 um. Six
       attempts are in the design failures
     - Bench ``v2i_loop`` at every corner, row ``v2i_stability``
     - ``v2i_stability`` met at every corner, 57.6 degrees (ff_cold) to 100.3 degrees (ff_hot).
       ``kvco_min`` at ff_hot rose from 46 to 131 MHz/V

Third review: a lean core on a sink and a flat bias
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 24 20 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 20
     - A wiring budget alone leaves the sink no headroom at ss_cold: with 12 fF of wiring a node
       and larger off units the ring needs 1.83 to 1.91 mA at 1.48 V, and the sink is left 0.08
       to 0.14 V against a Vdsat of 0.126 V
     - critical
     - The slow top was closed on the schematic first, with 8 fF on each ring node and 1.0 fF on
       each switch node as wire estimates: a lean core (7/14 um ring, 0.42/0.84 um latch, no
       buffer copies) reached 1.95 GHz at ss_cold at 1.22 mA with the sink 0.16 V into
       saturation. The drawing did not meet the budget (node table below), so the ring was
       widened to 10/20 um and the V2I scaled to feed it about 2.8 mA at tt
     - Bench ``band`` prints VDD - VS (``rail0_top_v``), the sink current (``i0_top_ma``) and the
       sink's Vds and Vdsat (``sink_margin_mv``) at code 0 and 1.3 V at every corner
     - Coverage met at every corner: the band holding 1.80 GHz spans 1.185 to 2.375 GHz at tt, 0.856
       to 1.940 GHz at ss_cold, 0.896 to 1.979 GHz at ss_hot, 1.605 to 2.945 GHz at ff_cold, 1.647
       to 2.949 GHz at ff_hot. KVCO stays within 99 to 320 MHz/V; the 320 at ff_cold comes from code 2
       at 0.5 V, read 1.9% low while the bias still settles, and with the first code 10 ns later the
       same corner gives 282 MHz/V at most (scratch run). At code 0 and 1.3 V the sink is
       226 mV, 26 mV, 49 mV, 391 mV, 393 mV into saturation (tt, ss_cold, ss_hot, ff_cold, ff_hot),
       with VDD - VS of 1.482 V, 1.520 V, 1.462 V, 1.516 V, 1.476 V at 2.94 mA, 2.46 mA, 2.50 mA,
       3.55 mA, 3.63 mA. The 0.1 V aim is missed at ss_cold and ss_hot
   * - 21
     - A hold that pulls P1 to VSS powers the ring through stage 1 while EN is low
     - major
     - With EN low the V2I holds VBN at VSS, and the hold pulls P1 and N to VDD and ties N1 to
       the floating VS, so no device connects a ring node to VSS. The hold is released by
       NOR(ENB, VS), once the sink has pulled VS down
     - Bench ``startup`` at every corner: 100 ns of EN low with no initial conditions, supply
       current of the blocks while EN is low (``idle_low_ua``), P1 - N1 at its end
       (``p1_n1_v``) and ``t_start_ns``; row ``idle_current``
     - Supply current of the blocks with EN low 0.00915 uA, 0.00067 uA, 0.025 uA, 0.00304 uA, 2.7 uA
       (tt, ss_cold, ss_hot, ff_cold, ff_hot), P1 - N1 at the end of it 0.28 V, 0.43 V, 0.30 V, 0.32
       V, 0.17 V, start-up 11.5 ns, 15.4 ns, 14.4 ns, 12.9 ns, 11.6 ns. ``idle_current`` met, at
       most 6.82 uA (ff_hot)
   * - 22
     - A fine span of 8.0% at the slow corners leaves a gap at 1.80 GHz, because r0 at
       capacitors high is 1.077 to 1.082 when B at the fast corner is 1.75
     - minor
     - s of 8.7% or more at the slow corners. The tuning step is a fixed 12% of the fixed
       current, steered by a degenerated lvt pair
     - Bench ``band`` prints ``r0`` and ``span0_pct`` at every corner. The model's inequality
       check is tested with s(slow) = 8.0% and B(fast) = 1.75
       (``tests/test_model.py``, the slow-gap cases)
     - r0 is 1.070 at ss_cold and 1.068 at ss_hot, and the fine span at code 0 is 7.59%, 9.20%,
       8.40%, 8.58%, 7.21% (tt, ss_cold, ss_hot, ff_cold, ff_hot), so the slow gap closes: the
       smallest overlap of adjacent bands is 24.3% of a fine span at ss_cold and 17.8% at ss_hot.
       s(fast)/s(slow) at code 0 is 1.02. The model's check reports the
       slow-gap row failed for s(slow) = 8.0% and B(fast) = 1.75, and met for 8.8%
   * - 23
     - The model's band curve makes the fine span equal to the current step, where the rail's
       slope cuts it to about three quarters, so the model passes a slow-gap row that the
       transistors miss
     - minor
     - The model takes f = I/(k C V(I)), with V(I) from the ring held at two voltages in the same
       block runs, and bends the charge per period through a run at code 7
     - The model bench prints ``span0_pct`` and ``span15_pct`` at every corner, beside the band
       bench's figures of the same names
     - Model against band bench, fine span: tt 8.42 against 7.59% at code 0 (+11%) and 8.65 against
       8.71% at code 15 (-1%); ss_cold 9.40 against 9.20% at code 0 (+2%) and 9.78 against 9.85% at
       code 15 (-1%); ss_hot 8.52 against 8.40% at code 0 (+1%) and 8.84 against 8.88% at code 15
       (-0%); ff_cold 8.33 against 8.58% at code 0 (-3%) and 8.55 against 8.53% at code 15 (+0%);
       ff_hot 7.26 against 7.21% at code 0 (+1%) and 7.44 against 7.41% at code 15 (+0%). They agree
       within 10% except at code 0 at tt, where the band bench reads code 0 first after its enable
       kick while the bias still settles (its code 0 at 0.9 V reads 0.45% above a run read at 24 ns,
       scratch run at tt)
   * - 24
     - I/Q error -2.45 degrees in mismatch sample 9: the drawn ring lines let N lag P by 5.6 ps
     - major
     - Ring lines in an order that mirrors P and N
     - Row ``iq_error_16``, bench ``quad`` over 16 samples at tt
     - Worst 1.77 degrees (sample 9)

CPU time of the sign-off run
----------------------------

The whole CI run of this revision on a clean clone (``bash .ci/run`` with an empty HOME, the
machine's 8 cores under the run's own load) took 25,110 s of user and 173 s of system CPU time,
421 CPU-minutes, and 68 minutes on the wall, against a budget of 160 CPU-minutes. ``signoff run
signoff/lo_core.toml`` took 836 s of it and ``signoff run signoff/ringlo.toml`` 24,129 s, of which
the three planted faults took 876 s on the wall. The band bench is most of it: 13 runs (five
corners and eight samples), each three kicked runs of 67 to 86 ns on the extracted core, which
took 11 to 16 minutes a run on the wall under that load. The quad bench now runs 16 samples for
the row ``iq_error_16``, eight more than before, at 160 to 190 s a sample. The CI run of the previous
drawing, with eight quad samples, took 16,676 s of user CPU time and 46 minutes on another
machine of the same kind. The eight added samples account for about 1,400 s of the rise of
8,434 s; the rest was not traced, and no bench other than quad changed its runs. The budget is
not met, and it stands in ``signoff/pending``.

The band bench was cut where its figures allowed. Holding each fine-tune point for a whole run
and stepping the codes while the ring runs replaced 16 kicked runs of 24.5 ns with three of 67 to
86 ns, and two periods a code replaced three. A step limit that grew with the code (10 ps at code
0, 0.045 more a code) saved 8% and moved KVCO at code 7 by 1.08%, and a flat 15 ps limit saved 30%
and moved KVCO by up to 2.4% at code 14, against 1% allowed, so both were dropped. Start-up,
band_step and power take the looser limits whose figures moved by 0.01 ns, 0.001% and 0.06%.

Node capacitance of the drawn core
----------------------------------

``layout/node_caps.py`` reads the netlist that ``signoff extract signoff/lo_core.toml lo_core``
writes (``build/extracted/lo_core.spice``) and sums each node's capacitance. The budget sum counts
the coupling to the node's partner (P1 to N1) twice. The coupling to the node's own unit plates is
listed apart, because it sits in parallel with the MIMs. Figures from the extraction of this
revision's drawing:

.. list-table::
   :header-rows: 1

   * - Node
     - To ground (fF)
     - To partner (fF)
     - To other nets (fF)
     - To own plates (fF)
     - Budget sum (fF)
   * - P1
     - 9.42
     - 1.75
     - 15.28
     - 10.44
     - 28.21
   * - N1
     - 9.50
     - 1.75
     - 17.28
     - 10.44
     - 30.29
   * - P2
     - 8.87
     - 1.29
     - 13.50
     - 10.44
     - 24.95
   * - N2
     - 7.84
     - 1.29
     - 12.85
     - 10.44
     - 23.27
   * - P
     - 11.56
     - 2.43
     - 15.76
     - 10.44
     - 32.17
   * - N
     - 10.54
     - 2.43
     - 16.06
     - 10.44
     - 31.46

A node and its partner differ by up to 2.1 fF (P1 and N1), but the ring lines run in an order
that mirrors P and N, so the switched wiring of the three N nets and of the three P nets, each
coupling weighted by the phase between its two nets, differs by 0.9 fF in sum (4.7 fF in the
earlier order, see the design failures).

The 90 switch nodes carry 2.92 to 3.36 fF (mean 3.11 fF), not counting the 0.62 to 0.69 fF that
each couples to its own ring node. The budget of the plan was 8 fF a ring node and 1.0 fF a switch
node, and neither is met. Each stage output carries about 9 fF inside its own stage (the contact
strips of the wide devices, 3.2 fF to VDD and 1.4 fF to VS), each bank bus about 3.7 fF, and the
ring lines with their jogs 6 to 10 fF. Each switch node couples about 0.7 fF to VDD, 0.6 fF to VSS
(0.45 fF of it the MIM's bottom plate) and 0.4 fF to its own band line. A compact unit cell with
the switch under the plate and lighter guard rings would be needed to reach the budget. The ring
was widened instead (10/20 um against the schematic study's 7/14 um), so the extracted core reaches
1.95 GHz at ss_cold at 2.44 mA, with the sink 24 mV into saturation, where the schematic with the
budget as wire loads needed 1.22 mA with 160 mV to spare.

Spread breakdown
----------------

``make spread`` moves one factor at a time away from tt and runs bench ``spread`` (V2I, core,
buffer and a divider as load, code 0 at 1.3 V and code 15 at 0.5 V, each from its own enable).
The kit moves its resistor and capacitor corners together in the sign-off's corners, so the study
script builds its model header itself from the kit's parameter files, with the sign-off's own
simulator settings. The first table is the ring on its sink with the flat bias (run of ``make spread`` on the lean
core's first drawing, before its ring lines took their mirrored order, extracted core, other
blocks schematic; not run again on this revision). The bench reads each figure 17 to 22 ns
after its enable edge.

.. list-table:: One factor at a time, sink and flat bias (extracted core of the first drawing)
   :header-rows: 1

   * - Factor
     - f(0, 1.3 V) GHz
     - f(15, 0.5 V) GHz
     - Sink current at code 0, mA
     - VDD - VS at code 0, V
   * - tt
     - 2.372
     - 1.185
     - 2.926
     - 1.480
   * - ss devices
     - 2.229
     - 1.116
     - 2.917
     - 1.563
   * - ff devices
     - 2.546
     - 1.269
     - 2.938
     - 1.395
   * - res high
     - 2.125
     - 1.059
     - 2.500
     - 1.414
   * - res low
     - 2.699
     - 1.358
     - 3.562
     - 1.572
   * - cap high
     - 2.330
     - 1.051
     - 2.926
     - 1.480
   * - cap low
     - 2.420
     - 1.333
     - 2.926
     - 1.480
   * - 1.62 V
     - 2.384
     - 1.193
     - 2.938
     - 1.476
   * - 1.98 V
     - 2.376
     - 1.183
     - 2.941
     - 1.487
   * - -40 C
     - 2.344
     - 1.155
     - 2.882
     - 1.509
   * - 85 C
     - 2.373
     - 1.201
     - 2.939
     - 1.457

The resistor corner is now the largest term, as the flat bias intends: it moves the sink current
by -15% and +22% and the top by -10% and +14%. The transistors move the top by -6% and +7%, the
supply by less than 0.5% and temperature by -1.2% and 0%. The capacitor corner moves code 15 by
-11% and +12% and code 0 by 2%. The previous revision's supply term (-13% and +8%) is gone.

The second table is the previous revision, the faster ring on a pfet source on the drawn core's
extracted netlist with the V2I follower of case 19 (run of ``make spread`` on that revision,
extracted core, other blocks schematic).

.. list-table:: One factor at a time, previous revision (pfet source, extracted core)
   :header-rows: 1

   * - Factor
     - f(0, 1.3 V) GHz
     - f(15, 0.5 V) GHz
     - Ring current at code 0, mA
     - VR at code 0, V
   * - typical
     - 2.097
     - 1.433
     - 2.484
     - 1.476
   * - process ss
     - 1.901
     - 1.320
     - 2.329
     - 1.530
   * - process ff
     - 2.284
     - 1.534
     - 2.566
     - 1.403
   * - resistor high
     - 1.965
     - 1.331
     - 2.275
     - 1.439
   * - resistor low
     - 2.223
     - 1.537
     - 2.694
     - 1.513
   * - capacitor high
     - 2.043
     - 1.282
     - 2.486
     - 1.475
   * - capacitor low
     - 2.164
     - 1.593
     - 2.481
     - 1.478
   * - supply 1.62 V
     - 1.831
     - 1.263
     - 2.009
     - 1.390
   * - supply 1.98 V
     - 2.274
     - 1.553
     - 2.844
     - 1.538
   * - -40 C
     - 2.102
     - 1.425
     - 2.486
     - 1.516
   * - 85 C
     - 2.108
     - 1.459
     - 2.515
     - 1.454

On that revision the supply was the largest term (-13% and +8% at code 0), then the process (-9%
and +9%) and the resistor (-6% and +6%). The ring's rail sat near 1.48 V at tt, so at 1.62 V the
source had little headroom left.

The third table is the revision before, with the first cut's ring, on its schematic with wire
estimates (run of ``make spread`` on that revision, schematic).

.. list-table:: One factor at a time, first cut's ring (schematic)
   :header-rows: 1

   * - Factor
     - f(0, 1.3 V) GHz
     - f(15, 0.5 V) GHz
     - Ring current at code 0, mA
     - VR at code 0, V
   * - typical
     - 2.249
     - 1.364
     - 2.042
     - 1.422
   * - process ss
     - 2.105
     - 1.278
     - 1.962
     - 1.476
   * - process ff
     - 2.354
     - 1.433
     - 2.081
     - 1.363
   * - resistor high
     - 2.060
     - 1.264
     - 1.844
     - 1.383
   * - resistor low
     - 2.445
     - 1.475
     - 2.261
     - 1.462
   * - capacitor high
     - 2.234
     - 1.198
     - 2.043
     - 1.421
   * - capacitor low
     - 2.284
     - 1.547
     - 2.040
     - 1.424
   * - supply 1.62 V
     - 1.991
     - 1.188
     - 1.664
     - 1.348
   * - supply 1.98 V
     - 2.519
     - 1.558
     - 2.454
     - 1.496
   * - -40 C
     - 2.210
     - 1.308
     - 1.992
     - 1.453
   * - 85 C
     - 2.386
     - 1.477
     - 2.225
     - 1.428

The supply is the largest term on the first cut's bias (the frequency moves by -11% and +12%), then
the resistor (-8% and +9%) and the process (-6% and +5%). The bias follows the supply and does not
cancel the ring's own spread. The fourth table is the integrating tracking loop of the design
failures document (attempt 7, with its integrator to VSS), which is not landed. It was run with
the same script on a scratch copy of the V2I, schematic.

.. list-table:: One factor at a time, tracking V2I, not landed (schematic, scratch run)
   :header-rows: 1

   * - Factor
     - f(0, 1.3 V) GHz
     - f(15, 0.5 V) GHz
     - Ring current at code 0, mA
     - VR at code 0, V
   * - typical
     - 2.094
     - 1.277
     - 1.801
     - 1.370
   * - process ss
     - 2.074
     - 1.257
     - 1.860
     - 1.450
   * - process ff
     - 2.066
     - 1.280
     - 1.713
     - 1.291
   * - resistor high
     - 1.831
     - 1.145
     - 1.554
     - 1.321
   * - resistor low
     - 2.411
     - 1.445
     - 2.127
     - 1.432
   * - capacitor high
     - 2.078
     - 1.116
     - 1.798
     - 1.369
   * - capacitor low
     - 2.134
     - 1.455
     - 1.803
     - 1.372
   * - supply 1.62 V
     - 1.991
     - 1.194
     - 1.619
     - 1.334
   * - supply 1.98 V
     - 2.097
     - 1.319
     - 1.889
     - 1.387
   * - -40 C
     - 2.195
     - 1.309
     - 1.900
     - 1.433
   * - 85 C
     - 1.973
     - 1.222
     - 1.700
     - 1.313

With the ring current following VR over R, the process and the supply drop out to within 1% and
5%, temperature turns the way the resistor goes (hot slower), and the resistor corner is left as
the largest term, as the plan's floor predicts.

Crossed corners
---------------

``make crossed`` runs each block's shortest benches once at six corners that the specification's
ranges allow besides the locked ones (``studies/crossed.toml``). The run of the lean core's first
drawing, before its ring lines took their mirrored order (not run again on this revision), with
the drawn core's extracted netlist, the sink and the flat V2I, gives (node d stands where node X
stood, and the V2I loop is the sink loop):

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner
     - V2I loop margin (deg)
     - d at 1.3 V (V)
     - Start-up (ns)
     - Ordered cycles
     - Idle current (uA)
     - Held
   * - ss, res and cap low, 1.62 V, -40 C
     - 106.7
     - 1.224
     - 8.34
     - 10
     - 0.000708
     - yes
   * - ss, res and cap low, 1.62 V, 85 C
     - 89.4
     - 1.149
     - 8.37
     - 11
     - 0.0473
     - yes
   * - ff, res and cap high, 1.98 V, -40 C
     - 92.3
     - 1.463
     - 17.51
     - 10
     - 0.00705
     - yes
   * - ff, res and cap high, 1.98 V, 85 C
     - 87.7
     - 1.375
     - 17.63
     - 11
     - 6.82
     - yes
   * - ff, res and cap low, 1.62 V, 85 C
     - 88.3
     - 1.050
     - 10.31
     - 14
     - 3.21
     - yes
   * - ss, res and cap high, 1.98 V, -40 C
     - 90.5
     - 1.572
     - 17.43
     - 9
     - 0.00107
     - yes

Every block held at every crossed corner. The tightest figures are node d at ff with low passives
at 1.62 V and 85 C (1.050 V against the row's 1.0 V), and the start-up at ff with high passives
(17.5 and 17.6 ns against 20 ns), where the slower ring current with high resistors meets the
fast devices. The smallest saturation margins are 63 mV on the tuning pair (ss, high passives,
1.98 V, -40 C) and 176 mV on the fixed current's devices. The run took 67 CPU-minutes (4,033 s)
on 4 cores. The study does not run the V2I's amplifier and copy loops (bench ``v2i_servo``).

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
     - Previous revision (deg)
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
have taken its new sizes, so that the three stages carry equal loads again. The 50-sample figures
below were taken before that change, with stage 3 more heavily loaded than stages 1 and 2. In a
scratch run of the first three samples with the new dummy sizes, the I/Q error moved by less than
0.01 degrees and the frequency of a code fell by a further 2.3%, about 3.4% below the first cut
in all. The last line of the table below is ``make mismatch JOBS=4`` on the previous revision
(first cut's ring, schematic core with wire estimates), with the copies matched.

The spread over 50 samples at tt was measured for the first cut and for the previous revision with the
commands below, each run into its own folder, and read from each sample's log:

.. code-block:: text

   signoff sim signoff/ringlo.toml quad --corner tt --samples 50 -j 3 --out /tmp/iq_final50
   python3 -m lomeas.mismatch /tmp/iq_final50 quad iq_signed_deg:abs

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
   * - Resized, core copies not yet matched
     - -0.051
     - 0.555
     - -1.225
     - 3
     - 0
   * - Previous revision (``make mismatch``)
     - -0.051
     - 0.545
     - -1.202
     - 3
     - 0
   * - Faster ring on the extracted core, V2I follower on its resistor
     - -0.018
     - 0.542
     - 1.108
     - 1
     - 0
   * - Previous revision, final (``make mismatch``)
     - 0.157
     - 0.549
     - 1.364
     - 2
     - 0
   * - This revision, ring lines in an order that mirrors P and N (``make mismatch-quad``)
     - -0.232
     - 0.678
     - -1.769
     - 9
     - 0

The fourth and fifth lines are ``make mismatch`` on the previous revision's extracted core, before
and after the V2I follower's load was changed (case 19). The last line is ``make mismatch-quad
JOBS=8`` on this revision's extracted core (9,058 s of user CPU time on 8 cores); the worst is
sample 9.

The band part of the same target, ``band`` over 20 samples at tt, gives:

.. list-table:: Band figures over 20 samples at tt
   :header-rows: 1

   * - Revision
     - ``step_min_mhz`` mean, sigma, worst (MHz)
     - ``overlap_min_pct`` mean, sigma, worst (%)
   * - Previous revision
     - 25.81, 0.48, 24.44
     - 40.95, 1.27, 37.88
   * - Faster ring on the extracted core, V2I follower on its resistor
     - 23.07, 0.19, 22.87
     - 44.51, 1.64, 39.99
   * - Previous revision, final (``make mismatch``)
     - 22.55, 0.41, 21.95
     - 57.39, 1.44, 53.60

On the previous revision the worst step was 22 MHz against 0, and the worst overlap 54% of a fine
span against 15%. The row ``iq_error`` was met in every sample, and the 50 samples gave a sigma
of 0.55 degrees and a worst of 1.36 degrees, with two samples above 1 degree.

On this revision ``make mismatch-quad`` was run (last line of the I/Q table above); the band part
of ``make mismatch`` was not, because its 20 band benches on the extracted core take about 10
CPU-minutes each and did not fit beside the sign-off run. Over the 50 samples the I/Q error
reaches from -1.77 to 0.90 degrees, mean -0.23 and sigma 0.68 degrees, so ``iq_error`` holds in
every sample with 0.23 degrees to spare and the stretch row is missed in nine. The 16 samples of
the sign-off run, the first 16 of the same 50, give a mean of -0.31 and a sigma of 0.72 degrees,
with the worst, -1.77 degrees, in sample 9 (row ``iq_error_16``); the first eight, which the locked
rows read, give -1.10 to 0.56 degrees. The ring lines run in an order that mirrors P and N, so
with no mismatch N lags P by 0.6 ps and the I/Q error reads -0.09 degrees (scratch run, extracted
core). The earlier order gave 5.6 ps and -0.87 degrees, and sample 9 at -2.45 degrees (design
failures). Under mismatch the ring's own P to N lag has a sigma of 3.4 ps over the 16 samples,
which the buffer passes on at about half, and a fit of the I/Q error against it over the 16
samples of the earlier drawing gives 0.13 degrees a picosecond, about 0.44 degrees of the I/Q
sigma (scratch runs that also saved the buffer's and the divider's nodes). The rest was not split
by block on this revision. The band samples of the sign-off run give a smallest step of 34.9 to 37.6 MHz
and a smallest overlap of 23.1 to 30.2% of a fine span, so ``monotonic`` and ``overlap`` hold in
every sample. The overlap is smaller than on the previous revision (54% at worst over 20
samples), because the fine span is now about 8% against a code step near 5.6% at tt.

On the previous revision the aim of a 0.4 degree sigma was not reached either. The ring core was
then the largest share in the split above (0.26 degrees), ahead of the buffer's input inverters
(0.22 degrees). A further step needs better matching of the ring's P and N halves, a trim of CK's
duty, or a loop that corrects it, which sizing cannot replace.

On the resizing of the buffer and dividers that came before, the new sizes cost 1.6 mW and lower the frequency of a given code by about 1.2%, from the larger
input load on stage 3. The wider devices leak more, and the idle current at ff_hot doubles. The
other rows that the sizes bear on still hold:

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - First cut
     - Previous revision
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
