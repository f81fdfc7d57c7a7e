Model
=====

The ring VCO has a Python model, ``lomodel``, that gives its band curves from short block runs
at one corner. The model bench checks that model against the whole core in transistors, prints
the tuning margins of the band plan and gives the phase-noise estimate. It is a command bench
of the sign-off and runs once for each corner:

.. code-block:: text

   [[bench]]
   name = "model"
   command = "python3 -m lomodel.bench"
   cell = ["lo_v2i", "lo_core", "lo_buffer", "lo_div2", "sky130_fd_sc_hd__buf_2"]
   minutes = 20


With that entry in a configuration, ``signoff sim CONFIG model --corner tt --samples 0`` runs one
corner. The bench writes its decks into ``$SIGNOFF_DIR``, includes ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, and runs each deck with ``ngspice -b`` on one thread with the sign-off's own
simulator settings (``ngbehavior=hsa``). It exits with 1 when a run fails or its output cannot be
read. One corner takes 1.5 to 2.5 CPU-minutes on one core, the slow corners the longest.

The model
---------

The band curve of code n (0 to 15) at fine tune v is

.. code-block:: text

   f(n, v) = I / (k (C0 + n Cu) V(I)),   I = Is(v, VDD - V(I))


.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
     - Taken from
   * - Is(v, VS)
     - Current the sink takes from the ring at tune v with the ring's foot at VS, which is the sink's current less what the V2I's copy of VS returns into VS
     - DC run of ``lo_v2i`` into the core's sink alone, with VS held by a source, on a grid of VTUNE (0.5 to 1.3 V in 0.2 V steps) and VS (0.02 to 1.1 V, finer below 0.2 V)
   * - V(I)
     - The ring's own voltage VDD - VS at a ring current I
     - Stage ring held at two voltages, straight through the two points
   * - I
     - Operating ring current, where the sink meets the ring
     - Is(v, VDD - V(I)) = I, solved for I
   * - Cu
     - Capacitance one unit adds to a ring node
     - AC run of each stage's output pair in the drawn core (ring off, buffer attached) at codes 0 and 15, mean over 1.5 to 7 GHz and the three stages
   * - C0
     - Node capacitance at code 0, device capacitance included
     - 15 Cu q0 / (q15 - q0), with q = I T / V from the stage ring
   * - k
     - Charge per period over C0 V, about six swings
     - q0 / C0


Because the ring's voltage climbs with its current, f rises more slowly than I, so the fine span
s = f(n, 1.3 V)/f(n, 0.5 V) - 1 is smaller than the sink's current step (at tt on the schematic,
8.3% for a step of 12.3%). The sink is servoed to VS, so Is hardly depends on VS while the sink
is saturated, and I is close to Is(v).

The sink's sweep uses the sink alone, taken out of the netlist as every device of ``lo_core``
with terminals on both VBN and VSSR, because the V2I needs gmin stepping at every point of a DC
sweep, which cost 0.7 s a point with the whole core attached.

The ring runs close three schematic stages (``lo_core_stage``) into a ring with their feet held
at VDD - V. Two probes at code 0, at VDD - 0.4 V and VDD - 0.2 V, give the ring's current as
(V - V0)^1.5, which places the guess of where sink and ring meet. The ring then runs at two
voltages about the ring's own voltage at 0.5 V and at 1.3 V of tune, at codes 0 and 15, and once
more at code 7 at the higher voltage. Each node carries 15 schematic
units, a buffer copy where the core has one, and a lumped capacitor. The units get the drawn
plates' own capacitance to ground, read from the capacitors of ``$SIGNOFF_NETLIST``. The lumped
capacitor of each stage is the difference between that stage's output in the drawn core and
the stage ring's node in the AC run, so it carries the stage's own wiring and, at the third
stage, the buffer. The AC run reaches the core's inner nodes by their flattened names
(``xcore.p1``). The stage delay is a sixth of the period, read from the third to the seventh rise
after the ring starts from an operating point with its nodes set apart, with the time step held
to a hundredth of the period.

A pin of the stage or the unit that the stage ring does not wire itself (a hold gate, a plate
pull-up bias) takes the net it has in ``lo_core``. A net inside the core is held by a source at
its DC level, read from an operating point of the V2I and the core with the foot at 0.3 V, and
the AC run holds the same nets of the core at the same levels.

The charge per period q = I T / V and V(I) are straight in I through the two held voltages. In
code they are straight between codes 0 and 15 and bent through the code-7 run, because the
large-signal charge per period grows faster over the first codes than the small-signal node
capacitance does.

The whole core (V2I, core, buffer and a divider as its load, enable kicked, band lines through
``sky130_fd_sc_hd__buf_2``) runs for 17 ns at codes 0, 7 and 15 at 0.9 V. Its window opens nine
of the model's periods before the end, and no earlier than 6 ns, so that the bias has as long
as the run allows to settle. The frequency is the last three of six periods of CK in the window,
and the first three must agree with them within 1%.

The model bench also checks the inequalities of the tuning plan that belong to its corner, from
its own band table. The slow rows (coverage_high, the gap between codes 0 and 1, kvco_min) are
taken where the capacitors are high, the fast rows (coverage_low, kvco_max, the counter's limit)
where they are low, and the overlap at tt, because B - 1 and r0 - 1 grow with the capacitor
corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Corners
     - Inequality
   * - ``plan_coverage_high``
     - capacitors high
     - f(0, 1.3 V) >= 1.90 GHz
   * - ``plan_coverage``
     - capacitors high
     - s(0) >= r0 - 1 + 0.5%
   * - ``plan_kvco_min``
     - capacitors high
     - f(15, 0.5 V) s(15) >= 0.048 GHz
   * - ``plan_coverage_low``
     - capacitors low
     - f(0, 1.3 V) / (B (1 + s(0))) <= 1.70 GHz
   * - ``plan_kvco_max``
     - capacitors low
     - f(0, 1.3 V) s(0) / (1 + s(0)) <= 0.288 GHz
   * - ``plan_counter``
     - capacitors low
     - f(0, 1.3 V) <= 3.6 GHz
   * - ``plan_overlap``
     - tt
     - (1 + s(0) - r0) / s(0) >= 0.15


Each row is printed with its bound and whether it is met. They are design checks of the model,
not rows of the specification.

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - Meaning
   * - ``centre_error_pct``
     - %
     - Largest |model - transistors| / transistors at 0.9 V over codes 0, 7 and 15
   * - ``f0_model_ghz``, ``f0_core_ghz`` (also 7, 15)
     - GHz
     - Model and transistors at 0.9 V
   * - ``vring0_model_v``, ``vring0_core_v`` (also 7, 15)
     - V
     - The ring's voltage VDD - VS, model and transistors
   * - ``ring_ma``, ``k``, ``c0_ff``, ``cu_ff``
     - mA, 1, fF
     - Model terms at code 7 and 0.9 V
   * - ``r0``, ``band_ratio``
     - 
     - f(0)/f(1) and f(0)/f(15) at 0.9 V
   * - ``span0_pct``, ``span15_pct``
     - %
     - Fine span of codes 0 and 15 from 0.5 to 1.3 V, under the same names as the band bench's
   * - ``overlap0_margin_pct``, ``overlap15_margin_pct``
     - %
     - Fine span less one code step less 0.5%, at codes 0 and 15. Negative means adjacent bands need more overlap than the plan allows
   * - ``plan_*``
     - GHz, %, 1
     - Inequalities of the tuning plan at this corner (above)
   * - ``pn_1mhz_dbc``
     - dBc/Hz
     - Phase-noise estimate at the divide-by-2 output, 1 MHz offset
   * - ``pn_vco_1mhz_dbc``, ``pn_tuning_dbc``, ``pn_ring_dbc``
     - dBc/Hz
     - The same at the VCO, and its two parts at the divide-by-2 output
   * - ``tuning_noise_pa``, ``node_noise_pa``, ``df_di_ghz_ma``
     - pA/rtHz, GHz/mA
     - Noise currents and the gain behind the estimate
   * - ``share_*_pct``, ``resistor_thermal_pct``
     - %
     - Parts of the tuning-path noise power


Phase-noise estimate
--------------------

ngspice has no periodic noise analysis, so the figure is an estimate from ``.noise`` at operating
points, at code 7 and 0.9 V. The tuning path (the V2I with its legs, reference and servo, and
the ring sink, with VS held at its operating level) gives a current noise S_I at 1 MHz, read in
the source that holds VS, which carries the ring's share. Through df/dI along the ring's own V(I)
it is frequency noise, and L = (df/dI)^2 S_I / (2 fm^2). The ring devices are taken at a stage's
switching point: its outputs are held at the trip point and its inputs at VDD and at VS, as they
stand when the outputs cross in the ring, so that P carries the nfet's noise and N the pfet's. They enter by the impulse sensitivity function (Hajimiri and Lee, "A general theory of
phase noise in electrical oscillators"):

.. code-block:: text

   L = Gamma_rms^2 * 6 * i_n^2/df / (2 q_max^2 (2 pi fm)^2),   Gamma_rms = sqrt(2 pi^2 / (3 eta^3)) / 3^1.5,   q_max = C_node V


with eta = 0.75 and the node noise (mean of P and N) at 100 MHz, where flicker noise has no
part. Both parts are added as powers, and divide-by-2 takes 6 dB off. The driving device is
taken fully on for the whole cycle, so the ring part is pessimistic. Flicker noise of the ring
devices is left out, because the differential stage's ISF has almost no DC part.

The tuning-path noise is shared out by part: the tuning leg, the fixed leg, the mirror and level
shift (each by its devices' names in ``lomodel/noise.py``), the ring sink (every device of the
core), and the servo and reference (every other V2I device), so that a device added to the V2I
is counted without a change to the model.

Each V2I resistor gets a probe in a copy of ``lo_v2i`` (a G source across it, driven by the
thermal voltage of a 1 Ohm resistor), which gives its gain to the output. Its thermal noise at
the output is then compared with what the kit's model reports, and any shortfall is added. In
ngspice 45 the kit's ``res_high_po`` reports its full thermal noise, so nothing is added, and
``resistor_thermal_pct`` gives the resistors' share of the tuning-path noise.

Band tables
-----------

``python3 -m lomodel.tables --out DIR`` writes ``ss_cold.tab``, ``tt.tab`` and ``ff_hot.tab`` for the
calibration testbench. It builds each corner's kit header itself from the specification's
corners, and uses the extracted core in ``build/extracted/lo_core.spice`` (written by
``signoff extract signoff/lo_core.toml lo_core``) with the schematic V2I and buffer, or the core's
schematic with ``--schematic``. After the tables it prints the tuning plan's rows over the three
corners, r0 and the slow rows at ss_cold, B and the fast rows at ff_hot. Each file
starts with ``#`` comment lines and then holds 16 lines of ``code f_0p5_hz f_0p9_hz f_1p3_hz``. The
command takes about 2 CPU-minutes and exits with 1 on any failure.

Unit mismatch
-------------

``python3 studies/unit_mismatch.py`` draws the kit's MIM and switch mismatch 10,000 times with a
fixed seed, for the 15-unit thermometer bank and for a 4-bit binary bank of the same units, on
the model's band table at tt. It prints the share of steps that do not fall, the smallest step,
the worst overlap as a share of the fine span, and the spread of the binary bank's 0111 to 1000
step. ``--table FILE`` reads a tt table instead of running the block runs.

Limits of the model
-------------------

The model takes the buffer and the wiring as the small-signal capacitance they show in the AC
run, and drops the conductance that comes with it. The planted fault ``model_buffer_bias`` draws
the buffer's self-bias resistors at a tenth of their length, which loads the third stage through
about 3 kOhm. On the schematic it put the model 4.8% high at code 7 at tt, past the 3% of
``model_agreement``. On the extracted core of this revision's sign-off run it moves the model by
2.0 to 2.2% at tt, ss_cold and ss_hot and 1.0% at the fast corners, so the fault is not caught
and stands in the pending list. The stage ring's feet are held by ideal sources, whereas the core's foot
carries the sink, its decoupling and the ripple of six edges a period, and the ring runs only at
codes 0, 7 and 15, so codes between them follow the bend through code 7.
