Design failures
===============

Each failure met while the first cut was built, with its cause and the fix. Figures come from
scratch runs of the schematic at the corner named.

Capacitor unit plate shorted to its own switch gate
---------------------------------------------------

The first bank unit named its plate nodes ``a`` and ``b`` beside the port ``B``. SPICE names are
not case sensitive, so one plate was the switch gate, every BAND source drew 70 uA and the rail
never rose. The plates are now ``PA`` and ``PB``.

Ring current source too narrow for the supply
---------------------------------------------

With a 96 um, 0.5 um pfet the ring needed VBP near 0.3 V at tt and 0 V at ss_cold, because
pfet_01v8 at L = 0.5 um has a threshold near 1 V and passes only about 12 uA/um at 1.4 V of
gate drive. The V2I follower then ran out of current and node X fell to 0.83 V at ss_cold.
The source is now 192 um wide (gate load near 0.9 pF) and the V2I mirror input 32 um, which
keeps the ratio of six.

P and N lines oscillating apart
-------------------------------

With latches at a sixteenth of the inverter drive, code 0 at ss_cold ran at 0.6 GHz, below
code 15. P swung fully while N swung only between 0.44 and 0.88 V at another rate: the two
lines ran as separate rings. The latches are now a quarter of the drive (nfet 2 um, pfet 4 um),
and code 0 at ss_cold runs at 1.66 to 1.77 GHz. The weak latch had been tried after a run at
low ring current seemed to stall. That run was only slow: its frequency window held fewer
periods than the measure asked for.

Divider held with I equal to IB
-------------------------------

With a symmetric keeper, the divider at ss_hot stayed with I = IB = 0 and Q = QB high after a
supply ramp from every node at 0. A weak cross-coupled pair cannot resolve equal inputs within
half a clock period. Each keeper now has one pull-down and one pull-up of twice the width,
skewed the same way in master and slave. The divider then started correctly from every state
tried, at every corner.

Buffer duty cycle following the input edge shape
------------------------------------------------

Without a link between its two halves, the buffer's CK duty cycle moved by about 11 ps as the
ring's edges changed shape, because each half switched on its own input alone. A weak
cross-coupled inverter pair between the second stages makes the crossings follow P minus N.

Buffer drawing current with EN low
----------------------------------

The buffer's self-biased input inverters, and their copies on stages 1 and 2, draw class-A
current whenever VDD is up, so the macro took 0.45 mA at tt with EN low, against leakage only.
Cutting the inverters off with footers alone made it worse, 2.3 mA: both halves rested at the
same level, CK and CKB both sat at VDD, and with both latches open the divider ran as a ring.
The inverters now have a header and a footer, and with EN low their outputs are parked apart,
so CK rests low and CKB high. The macro then draws 12 nA at tt and 3.1 uA at ff_hot (bench
``idle``, row ``idle_current``).

I/Q spread barely moved by the divider and the mux
--------------------------------------------------

Doubling every device of the dividers and the mux, and giving the buffer's latch four times its
area, halved those blocks' share of the I/Q spread. Over the first 16 mismatch samples at tt the
sigma of ``iq_signed_deg`` still fell only from 0.98 to 0.88 degrees, because the buffer's input
inverters set most of it. The input inverters were then doubled as well, with the blocks copied
from them.

Buffer front end at a longer channel
------------------------------------

The buffer's input and second inverters were first given twice the gate area at the same W/L
(1.41 times the width and a length of 0.21 um), with twice the coupling capacitance. The front
end's share of the I/Q error grew by about half instead of falling by 1.41 in the same eight
seeds, and the sigma rose from 0.74 to 0.85 degrees. The longer devices drive ``first_p`` and
``first_n`` more slowly, so every offset after them moves the edge further. The inverters are
now twice as wide at 0.15 um, which gave 0.51 degrees in the same seeds.

Band plan not closed by the bias, first attempts
------------------------------------------------

The band plan needs S0, the ratio of the fastest to the slowest corner's frequency at code 0 and
1.3 V, at 1.75 or less with a flat fine span. The first cut has 1.86. Every attempt below was
simulated on the schematic with the study script ``studies/spread.py`` (bench ``spread``, code 0
at 1.3 V and code 15 at 0.5 V) at the five locked corners, unless another run is named. None of
them is in the landed circuit, which keeps the first cut's V2I.

1. Fixed leg driven by the ring rail. An lvt follower with its gate on VR put VR less one Vgs
   across its resistor. The ring, its source and the follower form a positive loop whose gain,
   VR/(beta (VR - Vgs)), came close to one, so every corner shift was multiplied. At ff and 85 C
   the ring drew 3.1 mA with VR at 1.52 V. S0 was 1.96 (3.25 GHz at ff_hot over 1.65 GHz at
   ss_hot).
2. Amplifier forcing half of VR across the fixed leg's resistor. With inputs near 0.5 to 0.65 V
   the lvt input pair left its tail under 0.1 V, and the amplifier's output had moved only
   0.27 V after 40 ns at tt. It was dropped before a corner run.
3. Pfet-diode replica of the rail, fed by a copy of the ring source, with an lvt follower. Process
   moved the frequency by 3% only, but supply moved it from 1.97 to 2.63 GHz (tt, 1.62 to
   1.98 V) and 85 C raised it by 10%. The ring source and its copies sit near triode at 1.62 V
   with unequal drain voltages, so their ratio follows the supply, and the replica's loop
   multiplies that. S0 was about 2.0.
4. A copy of the ring source held at VR across res_high_po by a trim pair, beside the first cut's
   fixed leg. Stable, but its trim range ran out at both supply ends, and the supply still moved
   the frequency by 9% (1.92 to 2.29 GHz at tt, 1.62 to 1.98 V).
5. The same copy with a balanced tracking pair and no fixed leg. The loop oscillated with a
   period near 8 ns. Degenerating the pair (attempt 6) made it stable, but the copy's ratio error
   then stayed at up to 12% over supply.
7. An integrating tracking loop. A degenerated pair compares the copy's drain with VR and
   integrates the correction on the fixed leg's gate. In steady state it works. With the
   integrator capacitor to VSS, the one-factor breakdown gave process within 0.5%, supply within
   5% and temperature within 6%, leaving the resistor corner (-13% to +15%) as the largest term,
   and S0 fell to 1.57. With the capacitor floating on the reference g, so that the gate starts
   at g at enable, and with a 28 fF wiring estimate on each ring node, S0 was 1.41. It was not
   landed, because
   the start-up bench gave 18 to 22 ns at tt and ss_hot and no steady output by 30 ns at three
   corners, its loop crossed unity at only 2 to 4 MHz at the ss corners in a loop-gain run
   (below the 20 MHz tuning bandwidth of the plan), and its offset reached -67 mV at ss_cold and
   +89 mV at ff_hot.

A loop-gain run of attempt 7 on the first cut's core, with VR held at its corner's level,
showed why its loop is slow at the ss corners: there the source copy that is held at VR sits deep
in triode while the mirror input, whose drain is at X, is saturated, so the gain from the mirror
to the copy falls by a factor of 10 (the loop crossed unity at 1.7 MHz at ss_cold against 21 MHz
at tt). Holding the mirror input's drain at VR as well, with a pfet cascode biased from the rail,
would keep that ratio at the ratio of widths. It has not been tried.

The cause common to all of them is the supply at 1.62 V. The ring's rail sits one pfet threshold
(1.15 V at ss and -40 C) plus its overdrive below it, which leaves the ring source 0.15 to 0.25 V
and puts it in triode. A current that tracks VR over R must then come from a copy whose drain is
held at VR, through a loop whose output drives the source's gate, 0.9 to 1.8 pF. That loop is
what still needs to be made fast and accurate at every corner.

Drawn core much slower than the schematic
-----------------------------------------

The first drawing of ``lo_core`` put 65 to 72 fF of wiring on each ring node, against 4 fF in
the schematic's estimates, and ran at 0.88 GHz at tt and code 0 against 1.97 GHz for the
schematic (bench ``core_free``, ``signoff run signoff/lo_core.toml``). The stage's outputs ran on
long metal-4 tracks, each bank was one row of 15 units 80 um long, and the buffer-input copies
sat far from the stages. Narrower, wider-spaced tracks brought the nodes to 47 to 58 fF
(1.07 GHz). The present drawing places each bank as two dense MIM columns with the unit
transistors between them, right under its stage, draws the stages in local metal, and puts the
copies beside the stages. Its nodes carry 32 to 35 fF and, with the larger buffer copies that came
later, it runs at 1.20 GHz. About 13 fF a
node cannot be removed by wiring: the MIM top contacts couple into their own bottom plates, and
the stage transistors' drain and source strips couple to each other.

With the drawn core in the model benches, no band reached 1.9 GHz at tt, so the power row could
not be measured. Raising the fixed leg's current to 0.65 mA gave 1.65 GHz at code 1.

A sweep of the ring nodes' wire estimate on the schematic (bench ``core_free``, tt, code 0) gave
1.76, 1.59, 1.45 and 1.26 GHz at 4, 12, 20 and 34 fF, so the period grows by about 7.7 ps for
each femtofarad against about 70 fF of the stage's own load. Wiring alone could not win back
the difference, because a third of the drawn node is fixed (see above). Three changes, each run
alone at 34 fF, gave 1.56 GHz for a source 30% wider, 1.41 GHz for lvt drive nfets and 1.44 GHz
for latches of an eighth of the drive instead of a quarter, and 1.96 GHz together. The lvt
nfets give more current at the same rail, and the weaker latch loads each node less. The
core now has all three (source 250 um, 2.4 mA at tt), and the drawn core runs at 1.55 GHz at tt
and code 0 in ``core_free`` (1.20 GHz before). In the band bench on the extracted netlist the VCO
spans 1.46 to 2.11 GHz at tt, and the power is 10.5 mW. The model configuration now simulates the
extracted core in every bench that holds it, and the core's schematic no longer carries wire
estimates. Because a latch of a sixteenth had once let P and N run as two rings (see above), P
and N of the drawn core were checked in scratch runs of ``core_free`` at ss_cold and tt, codes 0
and 15: they stay complementary, with N rising 171 to 181 degrees after P.

Idle current from a metastable latch
------------------------------------

After the divider was resized for matching, the idle bench gave 18 uA at ss_cold, against 0.4 nA
before. The operating point had rested the slave latch of the divider on Q2 at its metastable
point (both sides near 0.73 V), and a transient with EN low never moves it, so its inverters
conducted. In silicon, noise resolves such a latch at once. The idle bench now seeds every
divider latch resolved with ``.nodeset``, and gives 0.4 nA at ss_cold and 6.4 uA at ff_hot. A
power-up ramp was tried first, but the unit plates' weak pull-ups were still charging 80 ns later,
so it measured a settling current and not leakage.

Model's stage delay from a driven chain
---------------------------------------

The model's first delay run drove a chain of loaded stages from a pulse source and took k from
the middle stage. The model then ran about 6% fast against the core at tt, because the measured
stage never saw the ring's own edges, which are slower and rounder than the source's. The delay
run now closes three loaded stages into a ring with the rail held at three levels about VR, and
came within 1% of the core at the same rail. The model bench's largest error is 1.7% (tt), from
the bench ``model`` at every corner.

Mirror loop without a unity crossing at ff_hot
----------------------------------------------

The V2I's mirror loop (xmp, the follower xmfo and the MIM on X) had no unity crossing at ff_hot,
so the stability row had no value there. The loop gain at VTUNE 0.9 V was -7.6 dB. The follower's
load was a 1.4 kOhm resistor, whose current follows VBP: 0.11 mA at ss_cold and 0.39 mA at
ff_hot. The follower's Vgs was then 0.91 V at ss_cold and 1.17 V at ff_hot, X sat 0.24 V below
VDD, and xmp ran 0.26 V into triode, where its output conductance is close to its gm. Every attempt
below was run with the V2I testbenches at the five locked corners.

1. Follower widened from 8 to 24 um on the same resistor. The loop crossed at ff_hot with
   5.7 dB of gain and 96 degrees, but X at ss_cold fell to 1.012 V, and the ring current at tt
   fell by 5.6% because xmp left triode. The resistor still drew about four times as much at ff_hot
   as at ss_cold, so the width only narrowed the spread of Vgs.
2. An lvt follower. Its Vgs fell by only about 0.1 V, because the body effect at a source of 0.4 to
   0.6 V takes back most of the lower threshold. X at ss_cold fell to 0.976 V, and ff_hot still
   had no crossing.
3. A longer mirror input (64 um by 1 um). ff_hot still had no crossing, the margin at ss_cold fell
   to 38 degrees, and the ring current rose by 5% at tt, because the longer device no longer
   matches the 0.5 um ring source.
4. A sink in place of the resistor and its switch (10 um by 1 um, gate on g). g holds 1.26 to
   1.38 V over the corners, so the follower's current stays within 0.3 to 0.8 mA, and xmp stays
   within 0.1 V of saturation at ff_hot. Every margin was 55 degrees or more, the lowest at
   ff_cold with 0.2 pF on X.
5. The same with 0.29 pF on X and xmp at 31 um. The margins were 61 to 90 degrees, but the
   start-up at ss_cold took 8.66 ns against 6.75 ns. The sink waits for g, which charges
   through 10 kOhm, so VBP came down about 2 ns later than with the resistor. The band
   testbench's first window then caught the ring still starting and gave a KVCO of -12 MHz/V at
   ss_cold.

The cell now keeps the resistor, at 4.2 kOhm with its EN switch, for the first nanoseconds after
enable, and a 4 um by 0.5 um sink on g beside it carries most of the follower's current. The
follower is 24 um, X carries 0.24 pF and xmp is 31 um, which holds the ring current within about 2%
at tt and ss_cold. A cascode on xmp was not tried. X is still VBP plus the follower's Vgs, so a
cascode would need that shift to fall below the pfet threshold by its own overdrive as well.

===============================  ======  =======  ======  =======  ======
Figure                           tt      ss_cold  ss_hot  ff_cold  ff_hot
===============================  ======  =======  ======  =======  ======
Loop gain at 0.9 V (dB)          17.9    26.6     14.4    22.3     4.6
Phase margin (degrees)           64.5    66.9     72.6    57.6     100.3
X at 1.3 V (V)                   1.391   1.086    1.241   1.530    1.639
Ring current at 0.9 V (mA)       2.460   2.049    1.946   3.109    3.138
Tuning gain (uA/V)               284     248      168     405      222
===============================  ======  =======  ======  =======  ======

In the band testbench on the extracted core, the VCO spans 1.433 to 2.096 GHz at tt (1.463 to
2.114 GHz before) and 0.930 to 1.471 GHz at ss_cold (0.923 to 1.460 GHz before). KVCO rose at tt
to 107 to 161 MHz/V (85 to 126 before). In triode, xmp took part of the tuning leg's step through
its output conductance instead of its gate voltage, which the ring source copies. At ss_cold KVCO
is 40 to 73 MHz/V (42 to 71 before), and at ff_hot 131 to 179 MHz/V (46 to 63 before), so
``kvco_min`` now misses only at the ss corners. The start-up at ss_cold takes 6.94 ns against
6.75 ns. These figures come from scratch runs of the band and start-up testbenches of this
revision at those corners, before its CI run.
