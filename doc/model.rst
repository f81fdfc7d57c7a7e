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
read. One corner takes about 1.5 CPU-minutes, on two cores at most.

The model
---------

The band curve of code n (0 to 15) at fine tune v is

.. code-block:: text

   f(n, v) = I(v) / (k (C0 + n Cu))


.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
     - Taken from
   * - I(v)
     - Ring source current at the operating rail VR
     - DC run of ``lo_v2i`` into the drawn core with VR held by a source, on a grid of VTUNE and VR
   * - VR
     - Operating rail, where I(v, VR) equals the ring's own current at VR
     - Source grid against the ring runs
   * - Cu
     - Capacitance one unit adds to a ring node
     - AC run of the drawn core's P and N (ring off, buffer attached) at codes 0 and 15, mean over 1.5 to 7 GHz
   * - C0
     - Node capacitance at code 0, device capacitance included
     - 15 Cu T0 / (T15 - T0) from the ring runs
   * - k
     - Charge per period over C0, in volts (about six rail swings)
     - I T0 / C0


The ring runs close three schematic stages (``lo_core_stage``) into a ring with their rail held,
at three rails about VR and at codes 0 and 15. Each node carries 15 schematic units, a buffer
copy and a lumped capacitor. The units get the drawn plates' own capacitance to ground, read
from the capacitors of ``$SIGNOFF_NETLIST``. The lumped capacitor is the difference between the
drawn core's node and the stage ring's node in the AC run, plus the wiring that a mean ring
node carries beyond P and N. The stage delay is a sixth of the period, and the period goes
linearly with code between codes 0 and 15.

The whole core (V2I, core, buffer and a divider as its load, enable kicked, band lines through
``sky130_fd_sc_hd__buf_2``) runs at codes 0, 7 and 15 at 0.9 V. The frequency is three periods of
CK after 8 ns, and the three periods before them must agree within 1%.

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
   * - ``vr0_model_v``, ``vr0_core_v`` (also 7, 15)
     - V
     - Operating rail, model and transistors
   * - ``ring_ma``, ``k_v``, ``c0_ff``, ``cu_ff``
     - mA, V, fF
     - Model terms at code 7 and 0.9 V
   * - ``r0``, ``band_ratio``
     - 
     - f(0)/f(1) and f(0)/f(15) at 0.9 V
   * - ``span0_pct``, ``span15_pct``
     - %
     - Fine span of codes 0 and 15 from 0.5 to 1.3 V
   * - ``overlap0_margin_pct``, ``overlap15_margin_pct``
     - %
     - Fine span less one code step less 0.5%, at codes 0 and 15. Negative means adjacent bands need more overlap than the plan allows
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
points, at code 7 and 0.9 V. The tuning path (both V2I legs, the mirror and level shift, and
the ring source, with VR held) gives a current noise S_I at 1 MHz. Through df/dI from the model
it is frequency noise, and L = (df/dI)^2 S_I / (2 fm^2). The ring devices are taken at a stage's
switching point: its outputs are held at the trip point and its inputs at the rail and at 0,
as they stand when the outputs cross in the ring, so that P carries the nfet's noise and N the
pfet's. They enter by the impulse sensitivity function (Hajimiri and Lee, "A general theory of
phase noise in electrical oscillators"):

.. code-block:: text

   L = Gamma_rms^2 * 6 * i_n^2/df / (2 q_max^2 (2 pi fm)^2),   Gamma_rms = sqrt(2 pi^2 / (3 eta^3)) / 3^1.5,   q_max = C_node VR


with eta = 0.75 and the node noise (mean of P and N) at 100 MHz, where flicker noise has no
part. Both parts are added as powers, and divide-by-2 takes 6 dB off. The driving device is
taken fully on for the whole cycle, so the ring part is pessimistic. Flicker noise of the ring
devices is left out, because the differential stage's ISF has almost no DC part.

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
``signoff extract signoff/lo_core.toml lo_core``) with the schematic V2I and buffer. Each file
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

The model takes one stage as every stage, so it assumes the three stages carry equal loads, as
the buffer copies on stages 1 and 2 intend. A change to the buffer that its copies do not
follow is caught by ``centre_error_pct`` (planted fault ``model_buffer_bias``). The model runs about
1 to 2% fast against the transistors, because its ring draws a little less current than the
drawn core at the same rail and so settles at a rail 5 to 17 mV higher.
