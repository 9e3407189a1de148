Design failures
===============

Each entry is a circuit that did not work on the way to the present one, with
its cause and the fix. Figures are from the schematic at tt (1.2 V, 27 C,
0.95 V tune) in hand-run ngspice decks of the whole filter unless stated.

Ring too slow with single-finger devices
----------------------------------------

The first ring (1 um NMOS and PMOS, one finger, 2 fF of wire on each tap) ran
at 2.36 GHz, and 3 um by 5 um still only reached 3.5 GHz at the fastest tune.
Most of each node's load was the drain junctions. Two fingers per device halve
the drain area and took the same 4 um by 6 um ring to 3.89 GHz. The ring now
uses 8 um by 12 um with two fingers, so that the tap buffers stay within half
an inverter input and the ring still runs near 3.5 GHz.

Pulse gate with a series PMOS rise
----------------------------------

The first pulse gate was a NOR of the inverted tap and the tap two stages
later, followed by a two-inverter driver. Its output rose through two series
PMOS and peaked at 75 mV inside the 57 ps slot, so no switch ever closed. The
pulse edge that matters has to come from an NMOS pull-down or a single PMOS,
so the gate became a NAND.

One inverter of gap is too much in this process
------------------------------------------------

A NAND of the tap (through two inverters) and the inverted tap two stages later
(through one) makes the gap one inverter delay. In SG13G2 lv devices at 1.2 V a
fan-out-of-one inverter takes 22 to 26 ps (measured on a chain of six), and the
loaded tap inverters took 25 to 38 ps. That left 27 to 35 ps at the NAND inputs
and the NAND output fell only to 0.95 V. A gap taken as twice a tap-buffer delay
less one ring stage came out at 26 ps and failed the same way.

Narrow pulses do not pass a fan-out-of-three taper
--------------------------------------------------

A clean 55 ps pulse with 25 ps edges, fed into a three-inverter taper
(1.5/2, 4/6 and 10/16 um) with the 56 fF switch load, came out at 11 mV.
A fan-out-of-three stage takes 40 to 50 ps here, longer than the pulse. The
pulse is therefore formed at most two gates before the switch gate: the pulse
gate drives one large inverter, which drives the switches.

Broad signals into a final NOR cost too much
--------------------------------------------

Forming the pulse in a final NOR from two broad (half-period) signals avoids
narrow pulses in the taper, but the rise through two series 20 um PMOS into
56 fF reached 0.48 V in a 46 ps window, and the ten broad buffer chains drew
6.9 mW before any pulse reached a switch. Dropped.

Gate overlap at 0.25 V
----------------------

The circuit that works forms pulse k as the NAND of tap k and the adjacent tap
k+1, both through two gates, and drives the switches from one inverter. The
pulse length is then the ring stage delay plus the difference of the two
paths, and the pulses come out wider than a fifth of the period, so
neighbouring switch gates are above 0.25 V together. Three attempts, each the
whole filter at tt:

1. NAND with 6 um PMOS and 12 um NMOS, driver 6 by 11 um, switches 28 and
   8 um: pulses 71 to 92 ps at half swing, gates peak at 1.12 V, rejection
   14.3 dB.
2. NAND PMOS 8 um, switches 20 and 6 um: pulses 57 to 76 ps, peak 1.15 V,
   rejection 16.0 dB.
3. NAND 16 um NMOS and 10 um PMOS, ring NAND stack 14 um: pulses 55 to 67 ps,
   but the gates peak at 1.05 V, short of full swing.

Narrower pulses lose swing because the NAND and the driver each take about one
fan-out-of-one delay, which is close to the 40 ps pulse that the non-overlap
needs. The present sizes (between 2 and 3) keep full swing at tt and accept the
overlap. The row stays unmet. What would close it is a faster pulse path: a
smaller switch load per phase, or a pulse formed in the driver's last stage
from a ring with faster edges.

Switches below their budget
---------------------------

The input switch was planned at 20 to 30 ohm (28 um) and the output switch
under 100 ohm (8 um). With that gate load the driver did not reach full swing
within the pulse. The switches are 20 um (about 35 ohm) and 6 um (about
120 ohm). In the hand runs this cost no centre gain at tt (the loss went from
1.2 to 0.4 dB, because the gates swing further), and the present design gives
a loss of 0.69 dB and 15.1 dB of rejection at tt in the filter bench.

Bench parameter named sgn
-------------------------

A tone amplitude written as ``{sgn*amp}`` simulated as zero, because ``sgn``
is a built-in function of ngspice. The sign parameter is called
``polarity``.

Measured vectors lost between runs
----------------------------------

In the tuning bench each ``tran`` makes a new plot, so a ``meas`` result of
the first run was no longer visible after the third, and the span evaluated to
nothing. The periods are copied into control variables after each run.

No full-swing pulse at the slow corners
---------------------------------------

At ss_cold and ss_hot (1.08 V) the switch gates peak at 0.84 V and 0.95 V,
under the 0.97 V (0.9 vdd) that counts as a full swing, so the ring start-up
row has no figure there. The pulses are 111 to 122 ps wide at half swing, but
their edges take 70 to 80 ps, so each pulse is a triangle. Three attempts,
each a hand-run deck of the whole filter schematic at ss_hot and tt, outside
the repository:

1. Driver PMOS 24 um, NAND 16 um NMOS and 10 um PMOS: narrower pulses (66 to
   92 ps at ss_hot), peak 0.80 V at ss_hot and 0.97 V at tt.
2. Driver PMOS 24 um with the present NAND: peak 0.973 V at ss_hot, just over
   the threshold, with 14.6 dB of rejection at tt against 15.1 dB now.
3. NAND 18 um NMOS, driver PMOS 20 um: peak 1.06 V at ss_hot, but 86 to 95 ps
   pulses at tt, rejection at tt down to 13.8 dB and a centre gain of -2.6 dB,
   and ss_cold, which is 0.1 V lower than ss_hot, would still miss.

Every gain in swing at the slow corner comes from a wider pulse, which costs
rejection at ss_hot, already the worst corner at 11.1 dB. The present sizes
keep the rejection. What would close the row is the same as for the overlap,
a faster pulse path.

Clock path rework
-----------------

The first circuit's switch gates fell short of full swing at ss and in six of
ten tt mismatch samples, it drew 8.72 mW at tt, and the lower side gave
11.1 dB at ss_hot. The rework was judged in that order, then on overlap.
Each attempt is the whole filter on the schematic at tt and ss_hot
(``signoff sim signoff/npath.toml filter --corner CORNER --samples 0`` on a
copy of the netlists, outside the repository). Peaks are the lowest of the
five gates after 8 ns; 0.9 vdd is 1.08 V at tt and 0.97 V at ss_hot.

1. Lighter switch load. The input switch went from 20 um to 12 um and R1
   from 33 ohm to 17 ohm (6 um to 12 um wide), which takes R1 plus the switch
   from 69 ohm to 75 ohm at tt, and the output switch from 6 um to 4 um, with
   the drivers and pulse gates unchanged. The
   gates now peak at 1.19 V at tt and 1.05 V at ss_hot, so the swing closed,
   at 8.48 mW and 15.4 dB of rejection at tt. The lower side at ss_hot stayed
   at 11.2 dB and the overlap at 38 ps (tt) and 49 ps (ss_hot).
2. Pulse path rescaled to the lighter load. Scaling every stage of the pulse
   generator and the drivers by 0.8 killed the pulse (peaks of 0.66 to
   0.85 V, or no pulse at all), because the pulse width is the difference of
   the stop and start paths and the ring ran 3% faster with less tap load.
   Shrinking only the drivers (16 um and 6 um) and the pulse NAND (12 um NMOS,
   7 um PMOS) kept the swing (1.19 V at tt, 1.05 V at ss_hot) and brought the
   power to 8.02 mW at tt. Doubling the NOR's pull-down instead, to end the
   pulse earlier, also killed it. The pulse at the NAND's inputs has to be
   about 45 ps at tt to pass the NAND and the driver, and it leaves them
   80 ps wide at half swing, so there is no setting between "no pulse" and
   "overlap".
3. Stop signal from the tap two stages later, gated by ``sleep`` in a NOR
   (the specification's tap AND NOT the tap two stages later). The NOR on
   the tap loads the ring, which fell to 2.86 GHz at tt, and its fall adds to
   the two stages, so the pulses widened to 109 to 133 ps at half swing, the
   overlap grew to 50 to 77 ps and the rejection fell to 12.2 to 14.7 dB at
   tt. Dropped.

The kept circuit is attempt 2, with the NAND at 12 um and 7 um and the
output switch at 4 um. Putting the output switch back to 6 um widened the
band and gave 0.3 dB more rejection at ss_hot, but the gates then peaked at
0.96 V at ss_cold, under 0.9 vdd, so it was not kept. The overlap stays
unmet. With edges that take about 9 ps from 0.25 V to half swing, no overlap
at tt needs at most 34 ps at half swing, under the 45 ps that the NAND and
driver pass, so the overlap is out of reach with a pulse formed two gates
before the switch.

Rejection at the slow corner
----------------------------

With the kept clock path the lower side at ss_hot was 11.1 dB on the
schematic, under the 12 dB budget, and the pulse could not be narrowed
(attempt 2 above). The rejection at a slow clock is set by the DC passband,
so the RC was resized for the real conduction width instead. Hand runs of
the filter bench at ss_hot and the bandwidth bench (``make bandwidth``) at tt
on the schematic, outside the repository:

========================  ===============  ================
C2 and R2                 ss_hot lower     -3 dB band, tt
========================  ===============  ================
0.8 pF, 300 ohm           11.1 dB          0.465 GHz
1.03 pF, 300 ohm          12.7 dB          0.378 GHz
0.93 pF, 260 ohm          11.6 dB          0.432 GHz
1.03 pF, 230 ohm          12.2 dB          0.407 GHz
========================  ===============  ================

Raising R2 alone did not help (11.1 dB at 400 ohm), and C1 alone gave
0.1 dB for a third more area. Keeping R2 C2 and raising C2 holds the output
charge better and gives the rejection for the least band, so C2 is 1.03 pF
and R2 230 ohm. The band at tt is narrower than the 0.5 GHz budget (the
first circuit gave 0.48 GHz on the same bench), and the slow corner's
rejection is the binding one, so the trade went to the rejection.

Pulse generator wiring on x and y
---------------------------------

The first drawing of the pulse generator placed five whole tap buffers in a
row and carried the ten x and y signals to the gates over an equal-length
crossbar. It was clean and matched, but each x and y net carried about
20 fF, and the switch gates then peaked at 0.50 to 0.69 V at tt. The
schematic's swing falls by about 1.3% for each femtofarad on x or y and
rises slightly with load on u. The drawn generator keeps the tap inverters
in a row, carries u over the crossbar (about 18 fF each, equal), and puts
each gate's x inverter, NAND and NOR in its own column, so x and y are
about 4 fF. The pulses come out 3 to 12 ps wider than on the schematic.

Power-down too slow for its row
-------------------------------

The power-down block's first sizes (3 um and 2 um, one finger) took 183 ps
from enable to the ring's enable at tt and 280 ps at ss_hot, over the
150 ps of its block row. The second inverter's pull-up now drives the
ring's NAND at 12 um, with the first inverter's pull-down at 6 um: 84 ps at
tt and 132 ps at ss_hot, extracted.

Generated device cells sharing a name
-------------------------------------

The first core assembly failed DRC inside the power-down block, which was
clean on its own. The kit's generator names each device cell with a short
time-based suffix, and the drivers and the power-down block, drawn in
separate runs, had produced cells of the same name with different sizes.
The core reads every leaf into one run, so one leaf got the other's
devices. Every leaf now names its device cells after itself.

Ring centring for the drawn core
--------------------------------

With the ring at 12 um and 8 um the extracted core ran at 3.71 GHz at tt
(``signoff run signoff/npath_core.toml``), 6% fast, because the extracted
devices carry less gate overlap than the schematic's, which more than
offsets the wiring. At 0.8 times those widths it ran at 3.44 GHz. The ring
is now at 0.85 times (10.2 um and 6.8 um), and the extracted core runs at
3.51 GHz. The ring drawn alone (``signoff sim signoff/npath_ring.toml ring``,
before the resize) ran at 3.79 GHz extracted against 3.67 GHz on its
schematic, and at 4.32 GHz with its extracted wiring capacitors taken out,
so its own wiring costs about 12% and the schematic's devices already
carry about that much more capacitance than the extracted ones.

Resistor implant lost in a single Magic run
-------------------------------------------

When every leaf and the core were first drawn in one Magic run, the core's
GDS came out without the pSD implant on the bank's resistors, so the EXTBlock
marker was not added either and the resistors would have vanished from LVS.
Magic writes an rppd's implant only the first time the cell goes into a GDS
file in a run. The script now reads every leaf back from its .mag file before
it builds the core, and an XOR of all six cells against the per-leaf runs
shows no difference.

Benches labelled as schematic
-----------------------------

With the core listed with its layout, signoff still reported every row of
the main configuration as met "on the schematic", because the kit buffer
that drives ``en`` in the benches had no layout. The netlists showed the
core extracted. The buffer is now listed with the kit's own layout, so every
cell in the benches is extracted and the rows are reported plainly.

Model clock from the leaves alone ran fast
------------------------------------------

The model's clock run first simulated the extracted ring, pulse generator,
drivers and bank wired directly together. It ran at 3.73 GHz at tt
(``signoff sim signoff/npath.toml model --corner tt``, extracted leaves), 6%
above the extracted core's 3.51 GHz (tuning bench of ``signoff run
signoff/npath.toml``), because the tap channel between the ring and
the pulse generator carries about 3 fF on each tap that no leaf holds. The
model now reads each joining net's capacitance from the core's extraction,
less what the leaves already carry, and hangs it on that net in its block
runs (15 fF in all at tt). The same run then gives 3.56 GHz, 1.3% above the
core, and the model's centre gain moved from -1.34 to -1.14 dB.

Tap couplings lumped to ground ran the model's ring fast
--------------------------------------------------------

With the wiring hung on each joining net as capacitance to ground, the
clock path's block runs still gave 3.557 GHz at tt and 0.95 V of tune
against 3.513 GHz for the whole extracted core, and the tuning law sat 1.24,
1.27 and 1.29% above the core at 0.7, 0.95 and 1.2 V. The loop locks within
+-0.3%, so its codes and locked error came from another ring. Both figures
come from ``signoff sim signoff/npath.toml model --corner tt --samples 0``
(extracted leaves, and the extracted core's ring run that the bench now
makes).

The two netlists hold the same devices, and every net inside a leaf carries
the same capacitance in the core as in the leaf, so the difference is in the
wiring between the leaves. Each candidate was measured by hand-run decks on
that run's extracted cells at tt, as the change of the core's ring at
0.95 V when the candidate is put in the form that the block runs had:

=================================================  ================  ===========
Candidate                                          In the core       Ring moves
=================================================  ================  ===========
tap-to-tap coupling, lumped to ground              3.3 fF in all     +1.23%
en_ring and sleep from ideal sources, not the
power-down block                                   9 and 7 fF wire   +0.037%
everything else together (tap-to-supply wiring,
the clock tap's ck and ck_en, the tune node's
wiring, the pulse generator's load on the taps)    see below         -0.002%
=================================================  ================  ===========

Neighbouring taps are joined by about 1 fF each (t1 to t2, t3 to t4 and t4
to t5) on their routes to the pulse generator. Neighbouring taps swing
against each other, so such a coupling loads both taps more than the same
capacitance to ground would. The taps' wiring to vss and vdd is a true
ground for a ring with ideal supplies (the extraction has no resistance).
``ck_en`` is held low and ``ck`` high while the filter runs, so their 1.6
and 1.3 fF are ground as well. The tune node gains only 0.06 fF in the core,
and both runs feed it through 1 kOhm. The pulse generator's own nets carry
the same capacitance in the core as in its leaf.

The block runs now keep every coupling between two joining nets as a
capacitor between them, and hang only the rest of each net to ground. The
law then sits 0.030, 0.035 and 0.037% above the core at tt, and at most
0.075% (ss_cold) over the five corners. What is left is the power-down
block's output, which is not an ideal source for the ring's NAND. The model
bench prints the law's offset from short ring runs of the extracted core at
every corner, and the ``law_offset`` row holds it within +-0.3%.

A single tone at fc measured the wrong gain
-------------------------------------------

The first agreement run (``signoff sim signoff/npath.toml agreement --corner
tt``) used one 100 mV sine at the ring's frequency and a sign pair, and gave
-1.68 dB on the extracted core at tt (33 mV gave -1.67 dB), where the filter
bench gives -1.30 dB at the same frequency on the same extracted core.
The two benches differ only in when the ring starts against the tone. A real
tone exactly at fc also reaches the output through its image at -fc and the
second clock harmonic, and that share depends on the tone's phase against the
clock. The model (same run) puts the image 27 dB under the tone at tt, from the spread
of the pulses and the spacing error, which moves the gain by up to 0.4 dB
either way. The agreement bench now adds a cosine run to the sine pair and
separates the tone's own gain (-1.38 dB) from the image, which is what the
model's centre gain is.

Group-delay variation out of reach beside the rejection
-------------------------------------------------------

The specification's stretch row asks for at most 80 ps of group-delay
variation across the -3 dB band (model, tt), and the filter gives 406 ps.
A band-pass made from low-pass paths behaves near fc like its baseband
ladder, whose delay at the band edge is about half its delay at the centre,
so the variation is about a quarter of the inverse of the band. Three sizings
were tried in the model, with every other term as fitted at tt (the tt terms
of ``signoff run signoff/npath.toml``), against the rejection they leave:

================================== ========= ========= =========== ==========
Bank                               Band      Rejection Delay at fc Variation
================================== ========= ========= =========== ==========
as built (C1 0.40 pF, C2 1.03 pF)  0.41 GHz  16.3 dB   851 ps      406 ps
C2 0.8 pF, R2 300 ohm              0.50 GHz  14.4 dB   736 ps      340 ps
C2 halved                          0.70 GHz  12.6 dB   547 ps      261 ps
C1 and C2 at 0.15 times            1.72 GHz  4.5 dB    161 ps      81 ps
================================== ========= ========= =========== ==========

Only a band near 1.7 GHz brings the variation to 80 ps, and that band leaves
4.5 dB of rejection at fc +- 1.5 GHz against the binding 10 dB. The row stays
unmet, with 406 ps as its figure.

Operating point lost at ss_cold
-------------------------------

The agreement bench first ran its ring run and its three tone runs in one
ngspice session, with a reset between them. At ss_cold the operating point of
the extracted core failed in the third run ("timestep too small", trouble at
``tune``), after gmin and source stepping, so the row had no value there
(``signoff run signoff/npath.toml``). Each run is now an ngspice run of its
own. The cosine run still failed on its own, because its tone was already at
full level at t = 0, so the cosine is now a sine delayed by three quarters of
a period, which starts from zero like the others.

Band search stopped short under the C2 fault
--------------------------------------------

With C2 at a tenth of its area, the model's -3 dB band at ff_cold grew past
the 1 GHz either side of fc that the search covered, and the model bench
exited without printing the rejection, so the planted fault was not counted
as caught (``signoff run signoff/npath.toml``, faults). The search now runs
to half of fc on each side, and a band that still cannot be found leaves the
other figures printed, with the reason on stderr. The fault now turns the
rejection from met to missed at every corner (3.0 to 7.1 dB).

Tune DAC start slower than 5 ns
-------------------------------

The tune DAC's tree of 126 PMOS switches puts roughly 1 pF of junction and
overlap capacitance on the resistor string, and at the start every node of it
falls from vdd through the string, whose Thevenin resistance is about
1.3 kohm at code 32 for 0.19 mW. The output resistance of the tree into the
ring's 0.3 pF adds to that, so widening the switches trades one term for the
other. Hand-run decks of the DAC schematic with the ring schematic stopped and
a 0.1 pF route gave these start times, from en rising at code 32 until tune
stays within half a step:

=========================== ========== ======= =======
Switch widths, code0 to 5   String     tt      ss_hot
=========================== ========== ======= =======
6, 8, 12, 16, 24, 32 um     7.8 kohm   11.7 ns 13.5 ns
3, 4, 6, 8, 12, 16 um       7.8 kohm   9.5 ns  12.5 ns
2, 2, 3, 4, 6, 8 um         7.4 kohm   10.6 ns 14.6 ns
3, 3, 4, 4, 6, 8 um         7.4 kohm   9.5 ns  13.1 ns
4 um at every level         7.4 kohm   9.4 ns  12.9 ns
1, 1.5, 2, 3, 4, 6 um       6.9 kohm   13.2 ns
3, 4, 6, 8, 12, 16 um       3.9 kohm   7.0 ns
4, 6, 8, 12, 16, 24 um      2.6 kohm   5.8 ns
=========================== ========== ======= =======

No sizing reaches 5 ns within the 0.2 mW string budget, and even 0.54 mW of
string gives 5.8 ns, because the tree's resistance then dominates. The DAC
keeps 3, 3, 4, 4, 6 and 8 um. With the extracted ring running, the tunedac
bench gives 9.25 ns at tt, 12.75 ns at ss_cold, 12.5 ns at ss_hot, 6.75 ns at
ff_cold and 7.0 ns at ff_hot (``signoff sim signoff/npath.toml tunedac``).

Tune DAC staircase not settled at 1.5 ns a code
-----------------------------------------------

At low codes the PMOS switches have little overdrive, and the DAC's output
resistance at code 0 is about 16 kohm at tt (0.3 and 1 uA forced into tune in
an operating-point deck of the schematic). Each code step then settles with a
time constant of several nanoseconds. In the tunedac bench the steps after a
change of code0 alone come out small and those after a carry large, because a
carry connects tune to a node that still holds a higher tap. At tt the steps
ran from 1.45 to 17.2 mV at 1.5 ns a code, and from 1.55 to 15.8 mV at 6 ns a
code, while the operating-point deck gives 8.56 mV for every step from code 0
to 3. The smallest step came out at -2.17 mV at ss_hot and -3.58 mV at
ff_cold, so the bench reports non-monotonic steps that the operating point
does not show. A staircase that settles to a tenth of a step at every code
would need 15 ns or more a code, about ten times the bench's CPU time.

Prescaler bench too slow for CI
-------------------------------

The prescaler bench must count at least 1024 ring cycles at each corner.
The first deck ran the ring, the pulse generator with the drivers and the
bank's switch gates, and the prescaler at reltol=1e-4 with gear steps, and
took 45 CPU seconds for 20 ns at ff_cold (``signoff sim signoff/npath.toml
prescaler --corner ff_cold --schematic --samples 0``, schematic), which
puts a count at about 7 CPU minutes. Nearly all of the time is spent
evaluating the transistor models, about 0.7 ms an iteration for some 170
devices, of which the ring and the pulse generator take about 60%. Each
attempt below is a hand run of the same bench on the schematic, outside
the repository:

1. MIM loads for the drivers and the bank saved 10% (41 s for 20 ns).
2. reltol=1e-3 with the usual step control took 111 to 128 s a corner for
   the whole count, because about 30% of the time points were rejected,
   and the ring ran 1.5% slow.
3. A fixed time line long enough for ss_hot (2.4 GHz) simulates 2.4 times
   the needed cycles at ff_cold.
4. trtol=10 with a looser vntol and abstol took 86 s at ff_cold, with the
   ring 2.8% slow (5.51 against 5.66 GHz at reltol=1e-4).

The bench now measures the ring period and the idle current in a short
first run, then counts in a second run with fixed steps of a 20th of the
ring period, which rejects no time point, and pauses every 5 ns to end as
soon as 67 ckdiv rises are in. It takes 68 to 71 CPU seconds a corner, with
the ring about 1.5% slower than at reltol=1e-4.

Prescaler first-stage keeper
----------------------------

The first stage is a TSPC divider on the inverted clock, whose output qn
floats while that clock is low, that is while ``ck`` is held high. The
first keeper was a clocked inverter of 0.3 um devices driven by the output
inverter o1. At tt qn had only reached 0.9 V when the clock fell and the
keeper turned on with o1 still high, so the keeper pulled against the
output stage and qn stalled near 0.92 V before the precharge turned the
output stage off (scratch run on the schematic at tt, 3.74 GHz). The
division held, but the keeper fought every rising edge of qn. The keeper is now a weak inverter
of 0.15 um by 0.5 um devices, about ten times weaker than the output
stage, which still holds qn against leakage (0.05 uA of idle current at
ff_hot).

Prescaler first stage sized for the wire
----------------------------------------

With 1 to 1.5 um devices in the first stage the prescaler drew 197 uW at
tt (3.74 GHz, ring at 0.7 V tune). At 0.5 to 0.8 um it draws 160 uW and
still divides at ff_cold with four times the estimated wire on every
first-stage node (0.5 fF on each internal node and 1 fF on the clock
outputs). A further step to 0.3 to 0.6 um saved another 12% at ff_cold,
but stopped dividing at ff_cold with three times the wire, so it was not
kept. Each figure is a scratch run of the ring, the pulse generator and a
copy of the prescaler over two ckdiv periods at reltol=1e-4, outside the
repository.

Prescaler drawn with routing channels
-------------------------------------

The first drawing of the prescaler put the NMOS and the PMOS in two rows
with a routing channel under, between and over them, one Metal3 track for
each net in each channel it reached, and a Metal4 link through both rows
for every net that reached more than one channel. The leaf was 55 um by
12.6 um, clean in DRC and LVS, but its extracted wire was 5 to 13 times
the schematic's estimates: 5.6 fF on ckb, 5.7 fF on qn, 7.1 fF on o1 and
12.9 fF on f2s (``signoff extract signoff/npath_prescaler.toml
npath_prescaler``, extracted), mostly from the links, which ran the whole
height of the cell, often side by side. With ck at 3.9 GHz at tt from kit
cells (the block bench), b fell too late in each high phase of ckb, qn
never rose above 0.34 V and nothing divided. The leaf is now one row of
CMOS columns (below).

Prescaler sizes against the drawn wire
--------------------------------------

The second drawing joins each column's NMOS and PMOS gates in poly across a
narrow gap and its shared drains with a Metal1 strap, and gives each net one
Metal2 track, so no net needs a link. At the schematic's sizes its wire
fell to 3.4 fF on ckb and on qn and 5.4 fF on o1, still four to seven times
the estimates, and it did not divide at tt: qn reached 0.78 V, o1 never fell
below 1.08 V and stage 2 never switched. Scratch runs of the block bench on the
extracted netlist with its widths scaled, outside the repository, gave the
following at tt. Every width times three divided, at 511 uW. The first
stage times 1.5 with the o1 inverter times 3 divided in stage 1, but stage
2 missed edges until it was widened too. The sizes now are the first stage
times 1.5 (Mp3 from 0.8 to 1.8 um and the evaluation stack from 0.6 to
1.2 um), the o1 inverter times 3 and the o1b inverter times 2, stage 2
times 2 and stage 3 times 1.5, because each
stage's last two inverters drive the next stage's clock wire. The extracted
prescaler, now 64.9 um by 8.4 um, divides exactly at tt, ss_hot and
ff_cold in its block bench (``signoff run signoff/npath_prescaler.toml``),
and draws 313 uW at tt in that bench against 147 uW for the old sizes with
no wire.

Prescaler at the slow, hot, low-supply crossing
-----------------------------------------------

At ss, 85 C and 1.08 V with fast passives the ring runs at 2.47 GHz at 0.7 V
tune (``signoff sim crossings/npath_crossings.toml ring``), and the drawn
prescaler's block bench at 2.5 GHz did not divide (``signoff sim
crossings/npath_crossings.toml prescaler_block --corner ss_hot_bcs``,
extracted). Hand runs of that deck divided at 2.3 GHz and not at 2.47 GHz.
Stage 1's qn fell only to about 0.35 V in each high phase of ckb and then
floated near 0.4 V, so o1 rose slowly and stage 2 missed edges. Once the
columns were moved 0.03 um closer to fit the core beside the ring, the
block bench failed at ss_hot too, with its limit between 2.38 and 2.41 GHz
against a ring at 2.43 GHz. Scratch runs on the extracted netlist with
widths scaled, outside the repository, failed with the qn pull-down stack
times 1.5 or 2 (qn then no longer rose past 0.75 V), with the keeper times
2 or times 0.5, with the o1 and o1b inverters times 1.3 and 1.5, and with
stage 2 times 1.3. The edges of ckb set the limit: with the input inverter
times 1.5 (1.8 and 1.2 um) the prescaler divides at 2.5 GHz at ss_hot, but
not at 2.6 GHz. That inverter is now drawn, and the prescaler divides
exactly at every crossing and every corner (block bench, and the prescaler
bench with the ring at 0.7 V tune). Its margin at ss_hot is about 3% over
the ring's fastest.

Tune DAC start with a lower-resistance string
---------------------------------------------

Every unit of the string and of its bottom leg was widened from 4 to 5 um,
and the enable NMOS from 10 to 12.5 um, so the string falls to 0.8 of its
resistance and draws 242 uW at tt, inside the 0.25 mW budget. The levels
did not move. The start, from en rising at code 32 until tune stays within
half a step (``signoff sim signoff/npath.toml tunedac``, DAC schematic into
the extracted ring), went from 9.25 to 8.5 ns at tt and from 12.75 to
12.0 ns at ss_cold. The string's time constant is only part of the start.
The six series switches of the binary tree, and the charge of its 62 inner
nodes, which all fall from vdd with their taps, set the rest.

Tune DAC start with a two-level switch matrix
---------------------------------------------

The binary tree was replaced by an 8 by 8 matrix. Each tap reaches one of
eight row lines through a tap switch selected by code0 to code2, and each
row line reaches tune through a row switch selected by code3 to code5. Two
one-hot NAND3 decoders drive the gates. Tune then sees two series switches
instead of six, and only eight inner nodes fall with the string. With 3 um
tap switches, 8 um row switches and the 4 um string, the start took 5.0 ns
at tt and 6.25 ns at ss_cold (same bench). Other sizings at ss_cold, with
the 4 um string:

===================================== ===========
Tap and row switches                  ss_cold
===================================== ===========
3 um and 8 um                         6.25 ns
3 um and 16 um                        6.75 ns
2 um and 8 um                         7.0 ns
4 um in two fingers and 8 um          5.75 ns
4 um in two fingers and 6 um          5.75 ns
6 um in two fingers and 8 um          6.25 ns
===================================== ===========

Tune DAC start with the matrix and the lower-resistance string
--------------------------------------------------------------

The matrix with 4 um tap switches in two fingers and 8 um row switches, on
the 5 um string, is the design that we keep. Its start to half a step takes
4.0 ns at tt, 5.25 ns at ss_cold, 5.0 ns at ss_hot and 3.5 ns at ff_cold and
ff_hot, so it misses the 5 ns budget at ss_cold by one 0.25 ns bin of the
measure. Tune is within 100 mV of its level after 1.5 ns at tt and at
ss_cold, which is the figure that the filter's enable time rests on. The
string draws 241 uW at tt. A lower string resistance would break the
0.25 mW budget, and wider switches slowed the start in the sizing above.

Tune DAC code 63 under vdd
--------------------------

Code 63 connects tune to vdd through the on switches, so its level can
only come near vdd. In the first cut the tunedac bench read 1.199803 V at
tt from a staircase that held code 63 for 2.5 ns, and the operating point
of the same tree into the stopped ring gives 1.1999983 V, so the 0.2 mV was
the unsettled staircase. With the matrix, the operating point gives
1.1999993 V at tt (0.73 uV under vdd) and 1.319943 V at ff_hot. Without the
ring on tune it gives 0.82 uV under vdd at tt, so the ring's wells do not
set it. What is left is the subthreshold leakage of the seven off row
switches and of the off tap switches on the selected row, drawn through the
two on switches. Into the running ring, code 63 averages 1.200276 V at tt
over 1 ns, because the ring's kickback pushes tune above vdd. The
static level stays under 1.2 V whatever the switches, so the row stays
missed by less than a microvolt at tt.

Loop logic at transistor level in the locked bench
--------------------------------------------------

The first locked bench ran the loop logic's synthesised netlist (509 kit
cells, about 4,500 transistors) at transistor level beside the core. A
probe of the logic alone with a 2.5 GHz clock on ckdiv took 51 s for
317 time points (0.16 s a point, 80 s more for the operating point), and
0.074 s a point with the KLU solver, against about 4 ms a point for the whole
extracted core. A 35 ns bench at every corner would have cost more than the
whole CI, so the locked bench runs the same netlist of kit cells in Icarus
through ngspice's d_cosim, with each output reaching the analog blocks
through a kit buffer at transistor level. The locked sleep bench, where the
core is off and only the reference's edges move anything, keeps the logic at
transistor level, because its leakage and its clocking in power-down are
what that bench measures: 57 CPU seconds at ff_hot with KLU.

d_cosim after a reset
---------------------

In one ngspice run a second transient after ``reset`` hung with both threads
of ngspice and Icarus waiting on each other, with no error. The locked bench
was first a deck with the ring's frequency and the sign pair in one control
block, as the filter bench is, and it hung in its second run at tt. It is
now a command (``npath/locked.py``) that runs the three transients as three
ngspice runs of one deck.

XSPICE present halves the time step
-----------------------------------

With any XSPICE model in the circuit, even a lone adc_bridge with nothing on
its output, the first 6 ns of the locked bench took 3,624 time points with
1,007 rejected, against 1,638 and 82 with no XSPICE model, because ngspice
then sets trtol to 1 in place of 7. With ``.option xtrtol=7`` the bench takes
1,641 time points and half the CPU time (probe decks of the locked bench at
tt, outside the repository), so the locked benches set it.

Transients that end between two steps
-------------------------------------

The sweep bench's stop time, 8 ns plus 21 ring periods, fell between two
1 ps steps (13.9795 ns at tt with the clock tap), and all six of its runs
then failed with "timestep too small" on their last point, after every
earlier point had been computed. Rounding the stop up to a whole step
cleared it (a probe of the sweep deck at tt, outside the repository). The
locked bench's runs at ss failed the same way at 14 ns with d_cosim in the
circuit although 14 ns is a whole number of its 4 ps steps, so those runs
are stopped just past their end with ``stop when``, and end at 14.004 ns.

Tune DAC layout, first DRC run
------------------------------

The first drawing of the tune DAC failed four kinds of DRC rule in the kit's
deck. The gate bars of the tap and row switches are 0.16 um wide, under a
Via1, so each gate landing now sits on a Metal1 pad grown from the bar away
from the channel (V1.c, V1.c1). The tap switches half way up a column were
more than 20 um from a well tie, with ties only along the bottom rail and
in the logic row on top, so each column's well is now tied just under its
first switch (LU.a). A Metal3 stub of 0.45 um under a row decoder and the
foot switch's gate landing 0.15 um under a dummy's head (M3.d, M2.b) were
lengthened and moved. LVS matched from the first run (249 devices).

Tune DAC start on the drawn DAC
-------------------------------

Drawn and extracted, the DAC starts more slowly than its schematic. From en
rising at code 32 until tune stays within half a step, the tunedac bench
gives 4.75 ns at tt, 5.75 ns at ss_cold and ss_hot and 4.0 ns at ff_cold
and ff_hot (``signoff sim signoff/npath.toml tunedac --samples 0`` at each
corner, extracted DAC into the extracted ring), against 4.0 and 5.25 ns on
the schematic. The layout adds 19 fF on tune (the tune line and the row
switches' drains) and about 5 fF of wiring on each tap, 12 fF on the taps
that carry a return between columns. The start decays with a time constant
of about 1.5 ns at ss_cold, and tap 32 itself decays with tune, so the
string's own charge sets it as much as the switches do.

Three attempts at ss_cold, each a copy of the same bench's transient with
the extracted DAC netlist changed in place, hand-run outside the
repository:

=============================================== ======= ==============
Change to the extracted DAC                     Start   String current
=============================================== ======= ==============
none                                            5.75 ns 167 uA
row switches 16 um                              6.0 ns  167 uA
tap switches 8 um and row switches 16 um        6.25 ns 167 uA
either doubled without its junctions            5.75 ns 167 uA
units and leg 20% shorter                       5.25 ns 200 uA
units and leg a third shorter                   5.0 ns  230 uA
=============================================== ======= ==============

Wider switches add junction capacitance on every tap and row line, which
falls from vdd with the string, and gain nothing even without it. Only the
string current helps, and 5 ns needs about 38% more of it, about 330 uW at
tt, while the loop already draws about 0.7 mW against its 0.5 mW budget.
The shorter units also move code 0 and code 32, since the heads' share of
each unit grows, so the leg would need resizing. The drawn DAC therefore
keeps the schematic's sizes and misses the 5 ns budget by 0.75 ns at ss.
Tune is within 100 mV of its level 1.75 ns after en at every corner, which
is the figure that the locked filter's enable time rests on.

Routed logic netlist in the wrong port order
--------------------------------------------

Once the locked benches took the logic from the routed netlist rather than
the synthesised one, the locked sleep bench read 738 uA at ff_hot, with
``ck_en`` at 0.60 V and the code bits between 0.69 and 0.87 V. The flow's
routed Verilog lists the module's ports in an order of its own, and the
SPICE writer kept that order, while the top level connects the logic by
position in the RTL's order, so outputs drove inputs. The writer now takes
the RTL's port order from the Makefile and refuses an order that does not
name every port bit once (``python3 -m npath.logic_netlist --ports``).

Clock tree on the free reference
--------------------------------

With the ports mended, the locked sleep bench read 19.7 uA at ff_hot
against its 7 uA row (schematic of the top, the logic as the routed kit
cells at transistor level). With the reference held the same circuit drew
4.4 uA, so 15 uA came from the reference's edges. The stock clock-tree step
had put ten buf_4 and buf_2 cells on the free reference, a tree and a chain
of delay buffers that balanced the clock gate against the two synchroniser
flops, which are all that the free reference clocks. Smaller clock buffers
(buf_1 and buf_2 only) gave 15.4 uA. Building trees only for ``ckdiv`` and
the gated reference (``-clk_nets {ckdiv gclk}``, no dummy loads, no
insertion delay) leaves the free reference on one net and gives 6.28 uA,
with the slack at 0.245 ns (slow) and 0.105 ns (fast). On the drawn top,
extracted, it is 6.56 uA.

Loop power while tracking
-------------------------

The loop's budget is 0.5 mW at tt while tracking. The first cut drew the
DAC's 0.24 mW, the prescaler's 0.17 mW and about 0.29 mW for the logic,
an OpenROAD estimate with no activity. Two readings of the logic's own
power, on the routed netlist of the first RTL, settled what that estimate
was worth:

========================================================  ===========
Run                                                        Logic power
========================================================  ===========
report_power, the Icarus activity of four windows from      0.69 mW
the lock, clocks at their SDC periods (ckdiv at 400 MHz)
transistors, one counting stretch of a window (ngspice,    0.25 mW
routed cells at tt, 52 ns)
========================================================  ===========

OpenSTA takes a clock's activity from its SDC period, not from the VCD, so
the first row prices ckdiv at 400 MHz all the time. The counter and its
synchroniser, clocked by ckdiv, are most of the transistor figure: the
routed netlist of the rested logic below gave 246 uW counting and 68 uW
with ckdiv held. With the prescaler at
0.17 mW, the loop came to about 0.66 mW with the transistor figure. The
logic's power is now estimated with each clock at its mean rate over the
record, which the bench takes from the VCD.

The fix is a rest after each counted window once the loop is locked: three
windows with the clock tap shut and no count, then a counted one. The
prescaler and the counter then run a quarter of the time while the loop
holds its lock, and the loop still steps within 54 us of the ring leaving
the band, after which it counts every window until it has locked again. The
lock time is unchanged. With the rests and the clock trees above, the
estimate gives 181 uW for the logic (``fll_flow`` bench, mean clock rates),
and the two transistor runs above weighted a quarter counting and three
quarters held give 113 uW (before the clock trees were trimmed). The prescaler was later widened for its
drawn wire and draws 325 uW while dividing at tt, 81 uW at a quarter duty.
The loop is then 0.24 + 0.08 + 0.18 = 0.50 mW by the estimate and about
0.43 mW with the transistor figure for the logic.

Top cell supplies joined only through the substrate
---------------------------------------------------

The first drawing of ``npath_tuned`` and ``npath_locked`` passed DRC and
netgen matched it uniquely, but signoff's LVS found devices of the DAC and
of the pulse generator that reached their net only through the well or
substrate. Two things had gone wrong. Magic cuts no TopVia2 into an area
under 1.9 um (a 0.5 um border round a 0.9 um cut), and the vss stacks to
TopMetal2 had 1.2 um of via area, so the vss bus on TopMetal2 reached none
of the blocks and each block's vss met the others only through its
substrate taps, which the extraction merges. And Magic reads no label back
from TopMetal2 in a GDS, so the vss port labelled there named no net. The
stacks to TopMetal2 are now 3.2 um wide with 2.0 um of via area, the
landing on the logic's ring has 2.0 um too, and vss is labelled on
TopMetal1. The DAC's decoder rails were made continuous through the gaps
between its stacked decoders at the same time. Both top cells then passed
DRC and LVS.
