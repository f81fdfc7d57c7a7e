Design failures
===============

Each failure met in design work, with its cause and the fix. Figures come from scratch runs at the
corner named, of the schematic unless a note names the extracted core.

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

Hold on P1 alone leaves stage 1 balanced
----------------------------------------

The first hold for the sink pulled P1 to VDD with a pfet while EN was low. With the sink off,
VS floated to 1.53 V at tt, the N loop was held by nothing, and N1 sat at 1.80 V with P1, so
P1 - N1 was 0 at the end of EN low. A second hold on N broke the N loop, but at ff_hot N1 still
sat 0.2 V above the floating VS, because the off pfets' leakage beat the ring nfets, whose
threshold the body effect raises by some 0.3 V with VS near VDD: P1 - N1 was 0.05 V. N1 is now
tied to VS by a pfet while held, which conducts whatever VS is. P1 - N1 is 0.19 V at ff_hot,
0.25 V at tt and 0.36 V at ss_cold (schematic with lo_v2i, 100 ns of EN low).

Narrower ring devices did not raise the band ratio
--------------------------------------------------

With the latch cut to 0.42/0.84 um and the buffer copies on stages 1 and 2 removed, B at
ff_hot was 1.44 to 1.46 (1.38 with the copies), against 1.88 at ss_cold. Narrowing the ring
inverters from 8/16 um to 6/12 um or 5/10 um left B at ff_hot at 1.43 to 1.47. The ratio is
held down at the fast corners by the MIM unit, which the capacitor corner moves from 6.8 fF
(high) to 4.3 fF (low) for the 1.5 um unit, because the width offset of the kit's model weighs
most on a small square. A 1.8 um unit gave B = 1.73 at ff_hot and 2.33 at ss_cold (schematic
with the wire estimates, stand-in bias, 1.9 to 2.3 mA and 1.2 to 1.4 mA).

Plate pull-ups that were fully on made the off unit look half on
----------------------------------------------------------------

At 1 GHz and tt an off 1.8 um unit showed 4.0 fF against 7.6 fF on (an AC run of one unit, 1 fF
of wire on each switch node), half the on unit where a quarter was wanted. The 0.42/0.5 um
pull-up, gated by the band line, is fully on in an off unit and ties the plate to VDD through a
few kOhm, far below the plate's own reactance. A longer pull-up made it worse (5.0 fF at
L = 8 um), as its channel then adds gate capacitance. A pull-up biased as a weak current source
(0.6 uA from a shared bias line) gave 1.8 fF, but needed a bias line to all 90 plates. Each plate
now has a diode-connected pfet in series with a pfet gated by the band line, which costs 2 to 3%
at code 0 against the biased pull-up and needs no line.

Band ratio too high once the off units shrank
---------------------------------------------

With the weak pull-ups, the 1.8 um unit gave B = 1.90 at ff_hot and 2.47 at ss_cold, and r0 at
ss_cold rose to 1.097, which would need a fine span of 10.2% at the slow corners. A 1.6 um unit
gives B = 1.69 at ff_hot and 2.16 at ss_cold, with r0 = 1.077 (schematic with the wire
estimates, stand-in bias).

First redraw of the lean core far over the node budget
------------------------------------------------------

The first drawing of the lean core (the earlier floorplan with the new stage sizes, the sink in
place of the pfet source, one two-finger pfet per plate for the diode pull-up and its switch,
and separate switch and pull-down devices) passed LVS with 22 to 31 fF of wiring on each ring
node (the coupling to the node's own unit plates left out, partner coupling counted twice) and
3.8 to 4.1 fF on each switch node, against 8 and 1.0 fF. The extracted ring ran 1.29 GHz at
ss_cold and 1.25 mA (schematic 1.95 GHz), and B at ff_hot was 1.43. Each switch node coupled
about 0.7 fF to VDD, 0.9 fF to VSS, 0.8 fF to its own band line and 0.5 fF to the neighbouring
rows' plates. Merging the switch and both pull-downs into one three-finger nfet, tying sources
to the guard rings in local interconnect instead of metal 1 under the plate lines, and lifting
the band line's gate bar away from the plate lines brought the switch nodes to 3.4 fF.

Lean core too slow once drawn
-----------------------------

With the lean sizes (7/14 um ring, 1.65 um units), the drawing at its best carried 20 to 28 fF
of wiring on each ring node and 3.4 fF on each switch node. Extracted, it ran 1.58 GHz at ss_cold
and 1.53 mA, 1.75 GHz at 1.78 mA with VS at 0.08 V, and B at ff_hot was 1.46, so neither the slow
top with the sink saturated nor the band ratio row could be met. Narrowing the ring had traded
device load against wiring that stayed. The ring was widened to 10/20 um, which gives more
current at the same VDD - VS, and the unit to 2.0 um, which raises B because the off unit is held
near its switch node's own capacitance. Extracted, 1.93 GHz at 2.37 mA at ss_cold (VS 0.11 V)
and B = 1.60 at ff_hot. The unit went to 2.1 um for margin on B.

Series pull-up fingers with their gate contacts side by side
------------------------------------------------------------

The two-finger pfet that holds a plate's diode and its band-line switch was generated with both
gate contacts on top, as the other devices are. With the gates kept apart (one is the plate,
one the band line), the two contact heads sat closer than the poly and local interconnect
spacing (poly.2, li.3: 90 places each). The pair is now generated with alternating contacts,
the diode's at the bottom and the switch's at the top, and the B side's pair is placed mirrored
so that its switch contact also faces the gate bar.

Band lines at the metal 3 pitch
-------------------------------

Packing the 15 band lines at 0.6 um let the via pads of one line come within 0.26 um of the
next (m3.2, m4.2 on the lines under the banks). The lines are back at 0.7 um, and the row is
widened to keep them 1.34 um clear of the caps.

Hold drops moved far along the ring-net tracks
----------------------------------------------

The first rule that kept each hold's drop clear of every riser of the enable row pushed the N1
drop 10 um along its track and raised P1 and N1 by 4 to 6 fF, most of it beside the NOR's
internal nets and the other ring nets' tracks. Only the risers of the ring-net tracks below a
drop's own track can meet it, and the drop may not half overlap its own riser's via, so the
search now avoids just those: the hold drops add 1 to 2 fF.

Flat bias: current set by the threshold difference alone
--------------------------------------------------------

The first flat bias copied the reference current of an nfet_01v8 against nfet_01v8_lvt cell
(about 0.13 V over res_high_po) straight into the replica. The ring current at 0.9 V then ran
from 1.18 mA (ss_hot) to 1.64 mA (ff_cold), a spread of 1.48 to 1.54, because the threshold
difference itself is 8 to 13% larger at ff than at ss and adds to the resistor corner. The
current is now set by a flat voltage, the Vgs of an lvt diode in strong inversion plus the
reference current times a resistor, divided by a resistor through an amplifier. The spread is
1.35 against 1.29 for the resistor alone.

Threshold-referenced cell with two stable states
------------------------------------------------

A second self-biased cell, I R = Vgs(I), was tried as the falling part of the flat voltage. With
the gate of the sensing nfet on the resistor and a pfet mirror, its loop gain is above one at
the wanted point, so the DC solution sat at the other state (gate near 1.5 V, pfet line at
0.03 V) at every corner. The falling part now comes from a diode at a current of the first
cell, which needs no loop of its own.

Fold gate on VS latched the sink off
------------------------------------

The pfet fold into VBN first had its gate on VS, to hold the summing node above 1.0 V. With the
sink off, VS floats near VDD, the fold turns off and VBN stays at 0: the DC solution at tt gave
VBN = 0 and VS = 1.39 V. The fold gate is now on the pg line, so the summing node sits a fixed
step below VDD and the fixed source keeps its drain voltage over the supply.

Break resistor in the replica's gate
------------------------------------

A 0.7 kOhm loop-break resistor between VBN and the replica's gate put its thermal noise straight
on the sink: 71 pA/rtHz at 1 MHz of 218 pA in total at tt. The break is now between the fold's
drain and VBN, inside the loop, and 50 Ohm.

Start-up kick overshoot
-----------------------

A 1 um kick on the reference's pfet line pulled it to 0.27 V at tt. The amplifier followed the
overshoot, the sink drew 3.4 mA, VS fell to 0.09 V and the sink current settled 22 ns after EN.
The kick is now 0.42 um and ends when node a reaches about 0.4 V. A second small device lifts
node a, which otherwise dipped 0.2 V below VSS as the pfet line fell and cost 4 ns at ss_cold.

Amplifier offset against supply
-------------------------------

With the amplifier's nfet mirror at L = 0.5 um, its offset moved by 8 mV over 1.62 to 1.98 V
because the output follows VDD and the mirror's input does not. The ring current changed by
3.6 to 3.9% at tt. A 0.15 um pfet pair had offsets from -41 to +22 mV over the corners. The pair
and mirror are now at L = 1 um, and a 92 kOhm resistor from VDD into node x takes back a current
in proportion to VDD. The change at tt is now 0.13%, and 0.31% at most elsewhere.

Amplifier phase margin
----------------------

With the pass pfet undegenerated the amplifier's loop crossed at 173 MHz with 37 degrees of
margin, because the mirror pole of the pfet pair's load sits near 200 MHz. A 650 Ohm source
resistor on the pass pfet halves its gain, and every copy on the same line gets a resistor in
inverse proportion to its current. Margin now 57 to 61 degrees at every corner.

Idle current from the new paths
-------------------------------

The supply-compensation resistor drew 18 uA with EN low, and a pull-down on the tuning tail drew
31 uA through the VTUNE-side device. Both now have a pfet switch from VDD, and the idle current
is 1 nA at tt and 0.18 uA at ff_hot.

Second operating point with VS collapsed
----------------------------------------

In the signoff setup (ngbehavior=hsa) the DC sweep at ss_cold jumped at VTUNE = 1.2 V to VBN =
1.14 V, VS = 4 mV and the sink current at the stand-in ring's limit. With VS near 0 the replica's
drain followed it into triode, the loop raised VBN, and the sink held VS down. A floor now holds
the cascode's gate a Vgs above a replica of the level shift's Vgs, so that the replica's drain
cannot fall below about 30 mV. The sweep is smooth at every corner, and the floor draws under 2%
of the level shift's current at ss_cold's lowest VS.

Tuning tail left high while disabled
------------------------------------

The pair's common source floated near 1.5 V with EN low and took 10 ns to fall at enable, while
the pair passed no current and the replica carried the whole fixed current. It is now held at
VSS while disabled.

Tuning curve not monotonic at 0.4 V
-----------------------------------

With 8 kOhm of degeneration the pair was fully steered below 0.45 V, and the VTUNE-side device's
drain leakage into the shared well made the sink current fall by 16 nA from 0.40 to 0.41 V at tt.
The degeneration is now 11 kOhm, and the smallest slope from 0.4 to 1.4 V is 2 uA/V (ss_cold).

Amplifier mirror noise
----------------------

At tt the sink current's noise at 1 MHz was 303 pA/rtHz at 1.37 mA, of which the amplifier's
nfet_01v8 mirror gave 201 and 141 pA, mostly flicker. Larger or longer mirror devices lowered it
by less than 10% and pulled the mirror pole, and the amplifier's margin, down to 45 degrees;
smaller ones raised it to 449 pA. The mirror is now nfet_01v8_lvt of the same size, and the
total is 214 pA/rtHz with the margin unchanged.

Tuning path too noisy for the phase-noise row
---------------------------------------------

The first flat bias gave the sink current 214 pA/rtHz of noise at 1 MHz at tt (1.37 mA), about
-83 dBc/Hz at the divide-by-2 output in the model's estimate against the -86 of the row. Most of it
was thermal noise of the amplifier that holds x at vlo, of the vlo divider, of the reference and
of the 16-finger replica, each a current of tens of microamps in weak inversion. Raising single
parts did not fit the start-up time or the headroom at ss_cold: a wider amplifier and larger copies
on pg cut the noise to 77 pA/mA but slewed pg for 15 ns, vlo at 0.6 V left the pfet pair's tail
at 2 mV of Vds at ss_cold, and a larger replica alone pulled the copy's floor out of its range, so
VS latched at 0 V with VBN at 1.4 V. The block is now scaled as a whole by four, so every node
voltage and time constant inside it stays, and the noise falls by half: 80 pA/mA at tt and 95 at
ss_hot (stand-in ring, scratch runs). The faster rise of VBN made it overshoot to 0.76 V at
ss_hot and pulled VS down to 40 mV. A 2.3 pF MIM on VBN slows its first rise, and start-up on the
schematic core is 12 to 19.9 ns (bench ``startup``, scratch runs at five corners).

Sink grid from a foot of 0 V
----------------------------

The first sink run of the model held the ring foot VS from 0 to 0.9 V. At VS = 0 the sink has
no drain voltage and carries no current (1e-30 A in the log), so the reader refused the grid as
having a current that is not positive, and the run stopped (tt, schematic core, provisional
V2I). The grid now starts at 0.05 V, where the sink is in deep triode but conducts (0.97 mA at
0.9 V of tune), and the search for the operating current keeps the foot inside the grid.

Band curve straight in code between codes 0 and 15
--------------------------------------------------

With the ring held at two voltages at codes 0 and 15 only, and the charge per period taken
straight in code between them, the model ran 2.0% high at code 7 and 2.0% low at code 0 against
the whole core at tt (schematic core with the provisional V2I: 1.913 against 1.875 GHz, and
2.556 against 2.608 GHz). An AC run of the core's node at codes 0, 3, 7, 11 and 15 showed the
node capacitance straight in code (3.34 to 3.37 fF a code), so the bend is in the large-signal
charge per period, which grows by 27 fF-equivalent a code over codes 0 to 7 and by 22 over codes
7 to 15 in the transistors. The stage ring now runs once more at code 7 at one of its two
voltages, and the charge and V(I) are bent through that run. The model then read 2.576, 1.868
and 1.485 GHz against 2.608, 1.875 and 1.485 GHz, a worst error of 1.2% at code 0.

Ring current read from the first cycles
---------------------------------------

The stage ring's window opened at the third rise after its initial condition. Read from the
10th to the 16th rise instead, the ring drew 2.0% less current at code 0 (1.645 against 1.678 mA
at 1.339 V, tt, schematic) and its delay was 0.45% longer, so the charge per period read about
1.6% high from the early window. Reading that late cost seven times the CPU time of the run, so
the window now spans the fifth to the ninth rise, with the run stopped at 11 periods.

Gray-count crossing unread by the flow's figures
------------------------------------------------

Once the Gray count's crossing was bounded by a max-delay in place of the asynchronous clock
groups, OpenROAD reported it in a path group named ``path delay``. The figure script read a
group name as one word and stopped with "the path has no single group, type and slack", so
``cal_flow`` gave no figures although every check was met. The script now reads a group name
of several words and requires the crossing's group in every setup report.

One stage as every stage, after the buffer copies went
------------------------------------------------------

The model measured the drawn core's node capacitance at P and N only and gave that load to all
three stages of its stage ring, which held while stages 1 and 2 carried copies of the buffer's
input. Once the lean core dropped those copies, stages 1 and 2 were lighter than stage 3 by the
buffer's 6.1 fF, and the model ran slow by 4.6% at code 0, 2.8% at code 7 and 1.8% at code 15
(tt, an earlier schematic core, provisional V2I: 3.230 against 3.388 GHz at code 0). The AC run
now drives each stage's output pair in the core through its flattened name (``xcore.p1``), and
each stage of the stage ring gets its own lumped load.

Stage ring pins that the model did not wire
-------------------------------------------

The lean core gave its stage two hold-gate pins and its unit a pull-up bias pin (VPU), and the
model, which wired the cells by pin name, stopped with "has pins hp, hn that the model does not
know". In the first AC run after the fix the core's nodes P1 and P2 read 2.3 to 3.0 fF lighter
than the stage ring's (tt, schematic), because the sink was off in the AC run, so the core's
VPU floated up and its pull-ups' gates followed the plates, while the stage ring held VPU at its
running level. Each pin the stage ring does not wire now takes the net it has in ``lo_core``,
nets inside the core are held at their levels from an operating point (VPU 1.045 V, HOLDB 1.8
V at tt), and the AC run holds the core's own nets at the same levels. Stages 1 and 2 then read
within 0.04 fF of the stage ring.

Sink grid with the whole core attached
--------------------------------------

With the flat-bias V2I the sink's DC sweep took 112 s of the model's 236 s at tt (schematic),
because the V2I needed gmin stepping at every point, even for 1 mV steps, and each stepping
solved the whole core. A finer or coarser sweep, more Newton iterations (itl2 = 400 cost 96 s
for 45 points) and holding the ring's outputs did not help. The sweep now drives the core's sink
alone, taken out of the netlist as the devices between VBN and VSSR, on a grid of 9 feet by 9
tunes (3.7 s).

Core window at 8 ns with the flat-bias V2I
------------------------------------------

The model bench read the whole core from 8 ns after its enable kick, which suited the old bias.
With an earlier flat-bias V2I the ring current was still rising there, and the bench stopped on
its own settling check (code 0 moved 10.3% between its two windows at tt, schematic). The window
now opens nine expected periods before the end of the 17 ns run, so that the bias has as long as
the run allows, at no extra CPU time. That V2I still moved code 15 by 2.6% between 10 and 17 ns.
Run out to 35 ns, the same core settled at 2.857, 1.759 and 1.221 GHz at codes 0, 7 and 15,
against the model's 2.858, 1.781 and 1.240 GHz (worst 1.6%), at the model's own current (1.368
against 1.367 mA), so the model holds once the bias has settled and the V2I's start-up is what
is left.

Stage ring placed from one probe by a cube law
----------------------------------------------

The model placed its two held ring voltages from one probe at VDD - 0.3 V, taking the ring's
current as the cube of its voltage. With an earlier lean core the ring drew 3.15 mA at 1.5 V at
tt, the cube law put the two voltages at 1.124 and 1.168 V (0.96 and 1.16 mA), and the operating
current of 1.37 mA lay beyond both, so the model stopped with "no current balances sink and ring"
at 1.3 V of tune. A power of V fitted through two probes (1.4 and 1.6 V) still put the voltage
40 mV low (1.171 against about 1.21 V), because the ring's current falls faster than any one
power of V near the two thresholds. The probes now run at code 0 at VDD - 0.4 and VDD - 0.2 V and
the ring is taken as (V - V0)^1.5 through them, which put the voltage at 1.196 to 1.226 V over
the fine tune.

Stage ring started from all nodes at 0
--------------------------------------

The stage ring's runs started with ``uic`` from the three stages' initial condition, every other
node at 0. At ff_cold (schematic, an earlier cells) the code-15 run stalled at 21 fs on "timestep
too small" at the body of a unit's pull-up pfet, and spent over six CPU-minutes before it gave
up, and at the slow corners the lower probe (VDD - 0.4 V, below the ring's running voltage at
ss_cold) ran too short for its window. The runs now start from an operating point with the
stage nodes set apart, which took 6.6 s for the same run, and the probe runs again three times
as long when its lower run misses its window. Starting from the operating point also put the
off units' plates at their DC level from the first cycle, and moved the model's code 0 at tt
from 2.395 to 2.450 GHz against 2.416 GHz for the settled core.

Planted buffer fault after the buffer copies went
-------------------------------------------------

The planted fault ``model_buffer_bias`` (the buffer's self-bias resistors at a tenth of their
length) used to be caught because the model spread the faulty buffer's load over all three
stages. Once each stage got its own load, the model follows the extra capacitance on the third
stage and misses only the loss through the 3 kOhm. On the schematic the model
then stood 0.7%, 4.8% and 4.2% high at codes 0, 7 and 15 at tt against the core settled in a 37
ns run, which fails ``model_agreement``, but only 1.7% off at ff_cold, which passes it. The fault
is still caught at tt, with 1.8 points to spare.

Sink current read at the sink's source pin
------------------------------------------

The sink run read the current at VSSR. An earlier V2I returns part of the sink's current into
VS through its copy of VS (xmx), 113 uA of 1.624 mA at ff_cold, so the ring carries less than the
sink. The model then took 1.624 mA for the ring and ran 3.8, 4.9 and 5.7% fast at codes 0, 7 and
15 (ff_cold, schematic), where the same model with an earlier cut of the V2I had agreed within 0.5%. The
sink run and the tuning-path noise are now read in the source that holds VS, which stands where
the ring does.

Planted buffer fault no longer caught on the extracted core
-----------------------------------------------------------

The planted fault ``model_buffer_bias`` draws the buffer's self-bias resistors at a tenth of their
length, which loads the ring's last stage through about 3 kOhm. In the sign-off run of the lean
core's first drawing it moved the model against the transistors to 2.47% at tt, 2.57% at ss_cold
and 2.64% at ss_hot, and 1.5% at the fast corners, under the 3% of ``model_agreement``, so the
sign-off found no row that went from met to missed. The wider ring of the final drawing drives that load with
more current than the schematic ring did, on which the same fault gave 4.8% at tt. Resistors at a
thirtieth of their length gave 2.4% at tt, and at ss_hot the ring started too late for the model
bench's window (scratch runs). With the ring lines in their mirrored order the sign-off run gives
2.03% at tt, 2.00% at ss_cold, 2.24% at ss_hot, 1.02% at ff_cold and 1.05% at ff_hot, still
under 3%. The fault stays in the configuration and stands in the pending list as a miss.

I/Q error from the order of the drawn ring lines
------------------------------------------------

The six ring lines above the stages ran in the order P, P2, N1, N, P1, N2 from the stages up. The
N lines then carried 4.7 fF more switched wiring than the P lines (partner couplings weighted by
their phase), so on the extracted core at tt N lagged P by 5.6 ps of a 566 ps CK period, where the
schematic core gives 0.3 ps. The buffer passes about 56% of that lag on as a CKB edge early
against CK, and the divider turns each picosecond of it into about 0.13 degrees of I/Q error. The
I/Q error read -0.87 degrees with no mismatch (0.02 degrees on the schematic core) and -1.21
degrees mean, 0.69 degrees sigma and -2.45 degrees worst (sample 9) over 16 mismatch samples, so
sample 9 missed the specification's 2 degrees (scratch runs of a copy of bench ``quad`` that also
saved the buffer's and the divider's nodes).

Attempts, each a scratch run at tt with no mismatch:

- Buffer latch at twice and at four times its width: -0.93 and -1.05 degrees. A latch follows
  whichever half switches first and does not average the two halves.
- 4 fF more on P at the macro's top: -0.11 degrees, which confirmed the cause but slows the ring.
- Every riser and hold drop drawn up to the full height of the lines, so that no line's vertical
  wiring depends on its place (extraction only): the N lines still carried 2.8 fF more.

Fix: the lines now run N2, P1, N, an empty track, P, N1, P2. The order reads the same with P and N
swapped and read from the top, every two neighbours are 60 degrees apart in phase, and the sum of
switched wiring differs by 0.9 fF between the halves. N lags P by 0.6 ps, and the I/Q error reads
-0.09 degrees with no mismatch and -0.31 degrees mean, 0.72 degrees sigma and -1.77 degrees worst
(sample 9) over the same 16 samples (scratch runs). Under mismatch the ring's own P to N lag keeps
a sigma of 3.4 ps, about 0.44 degrees of the I/Q sigma by a fit over the earlier drawing's 16
samples; the rest of the spread was not split by block.
The bench row ``iq_error_16`` reads the specification's I/Q row over these 16 samples.
