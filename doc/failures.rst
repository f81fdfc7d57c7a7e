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
