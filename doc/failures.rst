========================
Zamlo design failures
========================

Each design failure met while building the channel is kept here with its cause
and fix.

1 Divider unit sized from the rsil symbol
-----------------------------------------

The 1 kOhm unit of the divider was first sized from the value expression of
the rsil symbol in the PDK. With w = 1 um and b = 0 that expression gives
1.000 kOhm at l = 143.0 um. An operating point of one unit in ngspice, with
the typical resistor models at 27 C, gave 990.4 Ohm. That is 0.96% low, and
the unit must be within 0.2% of 1 kOhm.

The model adds its own width offset (xw = 0.01 um) to the effective width
that the symbol already uses, so the body of a 1 um unit is computed at
1.02 um instead of 1.01 um. The end resistance of 4.5e-6 Ohm m per end over w
agrees with the symbol. The expression 9 Ohm + 7 Ohm x l / 1.02 um reproduces
every simulated value below to within 0.01 Ohm.

The unit length was set from a sweep of l in the same deck. The following
table gives the resistance that ngspice returned for each length.

======== ===========
l (um)   R (Ohm)
======== ===========
143.0     990.37
144.0     997.24
144.4     999.98
144.5    1000.67
145.0    1004.10
======== ===========

The divider uses l = 144.4 um. The R label that the symbol draws in the
schematic still reads 1.010 kOhm and must not be used to check the unit.

2 Input pair in strong inversion at the planned size
----------------------------------------------------

The first pair was sized from the plan's estimate of 240 uA in the tail and
gm1 of 1.8 mS, with 96 um by 4 um a side. An operating point at tt, 27 C gave
gm/ID of 2.4 /V in the pair, because the sg13_hv_pmos carries only about
0.1 uA/um at gm/ID of 10 and L of 4 um (build/gmid tables). The thick-oxide
PMOS is about four times weaker than the plan assumed.

The pair was made 720 um by 2 um a side, four units of 180 um, at 150 uA a
side. It now works near gm/ID of 10, which gives gm1 of about 1.5 mS.

3 Supply power over the limit with the first bias
-------------------------------------------------

The first beta multiplier had NMOS devices of 4 um and 16 um at 1 um and a
5 kOhm rppd, and gave 34 uA in each branch. With the first mirror ratios the
channel drew 2.18 mA at tt, which is 7.2 mW against the specification's
6 mW.

The bias NMOS were made 10 um and 40 um wide at 1 um, the ratios were set
to 15 (tail), 18 (second stage) and 30 (follower sink), and the bias
resistor was set to 4.98 kOhm for 21 uA. The channel now draws 1.41 mA at
tt, 4.65 mW.

4 Mirror flicker noise near the 1 kHz limit
-------------------------------------------

With the NMOS mirror at 15 um by 4 um a unit, .noise at tt, 27 C gave
37.7 nV/rtHz at 1 kHz, against 40 nV/rtHz. The device-by-device summary of
the same run showed the four mirror devices ahead of the eight pair units.

The mirror units were made 30 um by 8 um, four times the area at the same
W/L, so its gm and the o1 level stay where they were. The 1 kHz figure fell
to 25.9 nV/rtHz at tt. The larger gate area brings the mirror's pole-zero
pair down by about four times (an estimate from gm3 and the gate
capacitance), and the loop bench still reads over 80 degrees of phase
margin at every corner.

5 Start-up pull-up above 1 uA
-----------------------------

The first weak pull-up of the start-up branch, 0.5 um by 40 um, carried
1.15 uA once the bias ran at tt, above the 1 uA allowed for the start-up
branch. It was lengthened to 100 um, and now carries 0.46 uA.

6 Input pair out of headroom at the skew corner
-----------------------------------------------

A grid of every process, passive, supply and temperature corner on the
first circuit read -47.2 dBc of THD at sf, bcs, 3.6 V, 85 C, against the
specification's -60 dBc, nearly all second harmonic. The pair had its bulk
at the tail. Slow NMOS raise the mirror's Vgs, fast PMOS and hot, fast
passives lower the pair's Vsg, so the pair kept only about 0.24 V of Vsd
at the input's low peak and left saturation. The same bench with the
common mode 0.1 V higher read -68.6 dBc, so loop gain was not the cause.

The pair's bulk was moved to vdd. A source-to-bulk voltage of 0.85 V to 1.41 V
raises its Vsg by the body effect, and the pair now keeps 0.81 V to
0.97 V of Vsd at idle over tt, slow, fast, skew and fs at 3.0 V, 85 C
(operating point, schematic). THD at skew, 85 C reads -69.3 dBc. The
closed-loop offset from the mirror's Vgs against M7's stays below
0.07 mV, and the tail keeps 0.85 V at slow, -40 C.

7 Pair row too far from its well tie
------------------------------------

The first drawn core, with an ntap1 ring only round the edge of the vdd
n-well, failed the kit's LU.a rule in sign-off's drc item: the P+ areas
in the middle of the upper pair row lay more than 20 um from a well tie,
since the two pair rows and the load row make the well 48 um tall.
An ntap1 strip now crosses the well between the upper pair row and the
row of MT and M6, joined to the ring at both ends, and drc of
signoff/core.toml reads no error.

8 Model bandwidth low without the input capacitance
---------------------------------------------------

The first model, with the parts of the plan's table alone, gave a
closed-loop bandwidth about 8 % below the transistors' at the model bench.
The pair's gate capacitance (about 3.2 pF at inp, 1.3 pF of it between the
inputs) loads the divider's 900 Ohm tap and adds a pole near the loop's
crossover, which the model did not have. The model now carries cin_diff
between its inputs and cin_cm from each input to vss, both measured by the
model bench from the input current of the open-loop run around the
crossing, and the error reads 2.0 % to 3.0 % at the four locked corners.

9 Model twin stopped by its own fit
-----------------------------------

The first run of the model twin under cc_tenth stopped with "DC gain fits
as -23.68, not positive", before the GBW and zero could be judged, so the
fault was not caught. With a tenth of Cc the loop crosses near 30 MHz, and
the fit band of five crossings (150 MHz) reaches poles of higher order
that two poles and a zero can't follow. The open-loop fit now narrows its
band to three and then two crossings before it is refused. Under cc_tenth
it holds at three crossings (GBW 373 MHz, zero -313 MHz), and the twin
fails on its windows. The clean circuit still fits over five crossings at
every corner.

10 Step bench blind to a ringing loop
-------------------------------------

With Rz drawn at ten times its length (60 um on the first core), the loop
bench read a phase margin of 3.6 deg to 36.8 deg while the step bench read
0 % overshoot at every locked corner. The step bench drove its 20 mV input
with 10 ns edges, which carry almost nothing at the 70 MHz where that loop
rings, so the ringing was never excited. A finer time step did not help
(0 % at 0.2 ns), while 1 ns edges gave 37 % at tt. The step bench now uses
1 ns edges with a 0.5 ns ceiling on the time step over a 3 us record, and
the slip is kept as the planted fault rz_long on the resized core, where it
fails the step row (30 % at tt) and the phase margin row.

The loop bench had a fault of its own in the same case. On the resized core
with Rz at 220 um the return ratio's phase rose through 0 deg before its
crossing (about +105 deg there), and the crossing reader added 180 deg to
read a margin near 285 deg, which passed. The reader now refuses a phase
above 0 deg at the crossing as undecided (scripts/zamlo/loop.py,
tests/test_loop.py), so the row fails.

11 Model fit refused on the resized core
----------------------------------------

On the resized core the model bench's open-loop fit of two poles and a zero
refused every band at tt, fast and skew (a negative DC gain, a fit that did
not settle, an unstable pole), and passed at slow with a bandwidth error of
9.26 %. The mirror's larger gate area brings its pole down to about 6.4 MHz,
below the 7.6 MHz loop crossing at tt, and the nulling resistor's zero now
sits at about 10.7 MHz, so the response below three crossings holds a pole,
two zeros and a pole that no two-pole fit follows. The model now carries the
mirror's doublet (a pole at fm and a zero at 2 fm, from the half of the
pair's signal that passes the mirror), and the fit divides the doublet out
for each of 161 candidate poles about the band's top and keeps the one that
leaves the response least. The model bench at the four locked corners on
the extracted core then read a bandwidth error of 2.87 % to 3.80 %.

12 Fault builds lost to the kit's temporary files
-------------------------------------------------

The first full sign-off of the resized core failed its faults item. The
builds of cc_tenth and rz_long stopped in layout/core.py, because the kit's
PCell library could not find its own via_stack_code.py. The library writes
each preprocessed PCell module to the temporary folder under a fixed name,
loads it and deletes it, and sign-off builds its fault copies at the same
time, so one copy deleted a file that another was loading. The Makefile now
gives every layout run a temporary folder inside its own copy of the
project (build/tmp/layout).

13 Phase margin fault not counted as a catch
--------------------------------------------

In the same run the fault rz_long_margin (Rz at ten times its length,
planted to fail phase_margin) was not counted as caught. The loop bench
refuses the ringing loop's phase at the crossing (+107.9 deg at tt) as
undecided at every corner, so the row has no value, and sign-off counts a
row with no value as no catch, only a value that fails its limit. The fault
stays in signoff/zamlo.toml and stands in signoff/pending with a reason
that starts with 'tool:'. The slip is still caught twice: rz_long fails
step_overshoot, and the own check rz_long_undecided runs the loop bench at
tt on the faulted copy and looks for its refusal.

14 Layout fault patch out of place
----------------------------------

The first sign-off of the core after its drawing primitives moved into
layout/drawing.py failed its faults item, because the patch of the planted
fault core_no_ties did not apply to layout/core.py. Its one hunk removes
the call that draws the substrate ties, and that call had moved and taken
a new form (canvas.draw_ties). The patch was written again on the moved
call, and ``signoff run signoff/core.toml --only faults`` then caught the
fault by drc. The same happened once more when the ring and trunk code
moved, and was mended the same way. A patch that does not apply fails the
faults item, so such a move can't pass unseen.

15 Via arrays stacked on one spot in the bias
---------------------------------------------

The first drawing of the compacted bias (the NMOS ring under the start-up
PMOS, beside the matched PMOS row) failed DRC on V1.a, V1.b, V2.a and V2.b.
Where two tracks of one net overlapped in height, each dropped its own via
array at the same place (the vss lanes of the matched NMOS row and of MS2
and MS3 at the ring's right side and under MS1's gate trunk, and the vbp
lane with MS3's drain lane under the vbp trunk), and the arrays overlapped.
The lanes of MS2 and MS3 now run below the matched row's vbp and vbn lanes,
the matched row's vss lane is tied to the ring's left side only, and MS1's
gate trunk is fed from the start-up vss lane alone. DRC then passed.

16 Output pulled to ground at wake-up
-------------------------------------

The first power-down circuit held vbp at vdd, vbn, nsu and o2 at vss and o1
at vss, and left M9's gate on vbn. On the schematic at tt, out fell to
0.014 V for about 0.3 us after each fall of pd, although the channel woke
in 0.36 us. vbn is the bias's own gate line, so the follower's sink came up
with the bias, while M8 waited for o2, and the divider and the load could
not hold out against 600 uA. M9's gate was given a line of its own, vbf,
joined to vbn by a pass NMOS whose gate en charges slowly after pd falls
and held at vss in power-down.

17 A wake-up gate that latched the channel off
----------------------------------------------

The first line of its own for M9's gate was a pass NMOS from vbn with its
gate on o2, so that the sink would follow the follower's gate. On the
schematic at tt the channel then woke into a second stable state. o2 sat at
0.51 V with M8 and M9 both off, out rested at ref, which is also its final
value, and the channel drew 0.76 mA in place of 1.41 mA. With both output
devices off the loop has no gain, so nothing pulls it out of that state.
The pass gate's gate was moved to en, a node that charges by time alone.

18 Wake-up delay too short
--------------------------

With en charged through a 0.5 um by 50 um PMOS into a 10 um by 10 um gate,
out still fell to 0.43 V at wake-up on the schematic at tt, because M9
came up before o2 had risen. A 100 um long pull-up into a 20 um by 10 um
gate delays en by about 2 us, and out then stayed within 0.67 V to 1.36 V
at every locked corner and both temperature ends on the schematic, with a
wake time of at most 4 us.

19 Ideal switch in the wake bench
---------------------------------

The wake bench first forced o1 to a rail through an ideal switch (an
ngspice sw element with 10 Ohm on). At fast, 85 C and at tt, -40 C the
transient stopped with 'timestep too small' at the instant the switch
closed onto the clamped o1. The switch was replaced by a behavioural
conductance of 0.1 S whose control ramps over 10 ns, and every corner then
ran to its end.

20 Model bench stalled at the slow corner
-----------------------------------------

With the bias drawn with its power-down devices, the model bench's
open-loop deck stalled at slow: its transient ran for more than 20 minutes
without passing its first 20 ns, while the same deck finished in seconds
with the bias's schematic, and every sign-off deck ran at every corner. The
extracted bias holds three floating pieces of its resistors' poly (Rfloat
to ground through 1e15 Ohm), and with those pieces tied to vss the deck
finished, as it did with reltol 1e-3 or with a shunt of 1 TOhm from every
node. The open-loop deck now sets rshunt=1e12, which loads o1's 50 MOhm by
0.005 %, and the bench runs at every locked corner in about a minute.

21 Start-up cut fault unseen by the startup row
-----------------------------------------------

The planted slip of the power-down work, the start-up cut MSC driven from
pdb in place of pd, was first aimed at the startup row, in
signoff/zamlo.toml and signoff/bias.toml. On the schematic at tt the bias
then took 26 us at -40 C to leave its zero state, and the row failed. The
first whole CI run failed the faults item of signoff/bias.toml instead:
on the drawn bias the reference current settled in 8.5 us to 10.5 us at
every corner, as without the slip, because the extracted bias starts on
the supply ramp's coupling alone. The wake-ups did not see it either, since
releasing pd kicks the bias as well. What the slip does change is the
power-down current: MSC is on in power-down, and MS1 draws 0.29 uA to
0.72 uA into nsu, which the 1 uA of pd_current lets pass. A row of the
project's own, pd_leakage, holds the power-down current to its goal of
0.1 uA (a few nA when clean), and the fault names it. The fault left
signoff/bias.toml, whose only row is the startup row.

22 Power-down ring of the bias tied through the substrate
---------------------------------------------------------

The first drawing of the bias with its power-down devices failed LVS with
'the device at (43.83, 5.82) reaches the rest of its net only through the
well or substrate'. MPN, MPS and MIN sit in a substrate ring of their own,
which reached vss only through the substrate. A Metal1 strap now joins the
bottom sides of the two rings. The next build of the startup_drain fault
then stopped with 'the vbp trunk joins nothing', because MPU's drain hung
on MS3's drain lane, which the fault moves to vbn. The power-down trunks
now also join the crossing tracks from the matched rows, which do not
depend on MS3, and the fault builds and is caught.

23 ref strap shorted to vss across the divider's line ends
----------------------------------------------------------

The first drawing of the macro failed the match of ``signoff extract
signoff/macro.toml zamlo`` with 'the ports vss and ref are shorted (that
net is the substrate's)'. The ref strap left the divider's pad on Metal2
by 1.6 um and rose on Metal3 over the last micrometre of the divider, where
the Metal3 lines of the series chain and of the substrate ring end, so it
touched the ring's line. The strap now runs on Metal2 past the divider's
end and rises 0.35 um beyond it, clear of every line end, and the match,
DRC and LVS then passed.

24 Model bench without the macro in its cell list
-------------------------------------------------

The first model bench on the macro stopped with 'unknown subckt ...
zamlo_loop', because sign-off supplies a command bench only the cells that
its entry lists, and the transistor closed loop now instantiates the
macro. zamlo_loop joined the model bench's cells. The model's closed loop
had kept zamlo.spice above a wrapper named opamp, which no longer makes the
loop the model's, since zamlo_loop is now the flat macro: the wrapper and
its channel were renamed zamlo_fit_opamp and zamlo_fit_channel, with the
leaf divider and the loads measured on the macro. The bench's new check of
the OSDI device in the run's listing then refused the first good run,
because ngspice prints each listed line after its number, and the pattern
now allows the number.

25 Macro rails fixed while the core's edge moved
------------------------------------------------

The first whole sign-off on the macro failed the three faults of a long Rz
(rz_long, rz_long_undecided and rz_long_margin) with 'zamlo_loop can't be
extracted: the ports vss and pd are shorted'. Rz drawn at ten times its
length lowers the core's bottom edge by some 180 um, and with it the end of
the core's pd strap, while the macro's vss rail and pd line lay at fixed
heights, so the rail crossed the strap. The channel's tracks, the upper
row and the bottom rail and pd line now follow the core's drawn edges. On
the faulted copy the macro then extracted, and the loop bench at tt refused
the phase at the crossing (+111.1 deg at -40 C) while the step read 53.5 %
overshoot at slow.

26 Block decks without the channel's hierarchy
----------------------------------------------

The first local sign-off after the macro failed signoff/bias.toml with
'bench startup instantiates none of the cells bias', and the core's,
follower's and divider's decks would have failed alike. Once zamlo_loop
became the flat macro, a block's deck no longer reached its block by a
call, and zamlo.spice no longer defined the hierarchy. netlist/blocks.spice
now joins the four leaf blocks through opamp.spice with the loads measured
on the macro, and each block's deck includes it first. The bias's start-up
deck saves the bias's nodes under their own path (xdut.xl.xo.xb.nr), and
the start-up post reads whichever of the two paths the raw file holds.

27 CH1 above its resistance at ss, 3.0 V, 85 C
----------------------------------------------

CH1 was first drawn at the 10 um / 0.45 um of the plan's trial. An
operating point of one switch with its channel at 0.95 V, the input's high
peak, and its gate at 3.0 V read 314 Ohm at ss and 85 C, against the
300 Ohm that keeps the two input switches' thermal noise near
3.5 nV/rtHz. The switch was widened to 11 um, 285 Ohm there. The chopped
offset at 250 kHz and tt moved from -18.7 uV to -21.1 uV with the wider
switch's charge.

28 Phase outputs kicked past the rails
--------------------------------------

clockgen's first output stage was a plain inverter with long channels, to
slow the phases' edges. The sharp edge on its gate coupled through the
long devices' gate-to-drain capacitance into the phase, which overshot
the rails by 0.32 V before the slow edge began. The output stage is now a
pair of short switches in series with always-on long-channel limiters
(1.4 um / 5 um PMOS, 0.3 um / 5 um NMOS), whose gates never move, and the
kick stays under 25 mV while the edges keep 13 ns to 19 ns.

29 The chopped noise cross-check's transient past its time limit
----------------------------------------------------------------

``make chop-noise`` first ran the 20.2 ms record as one transient with the
record in a PWL source of 404,001 points. After 157 minutes on one ngspice
thread it had not ended, against the bench's limit of 180 minutes, and
the run was stopped. A trial of 0.7 ms had taken under 5 minutes, so the
time grew faster than the record. ngspice's PWL source searches its points
from the first at every evaluation: on a resistor alone, 40,400 points at
50 ns steps took 12.3 s and 121,200 points 98.4 s, eight times as long
for three times the record. The record is now played by XSPICE's
filesource, which reads it once in order (404,000 points on the same
resistor in 4.6 s), and runs as eight pieces of 2.5 ms in parallel, each
from 0.2 ms before its start on the record's own samples, whose outputs
are joined.

30 A piece of the chopped noise record stopped at a clock edge
--------------------------------------------------------------

In the run of ``make chop-noise`` at commit 0159b41, piece 6 of the eight
stopped at 2.67625 ms of its 2.7 ms, at a rise of clk, with ngspice's time
step cut to 6.25e-20 s at clockgen's node clkd. The other seven pieces,
the same deck with other stretches of the record, ran to their ends, and
none of the chopped rows' runs in signoff/chopped.toml has stopped so.
Its cause was not found: no run has isolated it yet. The record was
analysed over the first six pieces (15 ms), which is short of the 20 ms
asked, so the check failed and a whole record stands in signoff/pending.
