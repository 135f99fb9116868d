=====================================================
Zamlo low-noise gain-of-10 amplifier channel
=====================================================

1 Description
-------------

Zamlo is a low-noise, non-inverting amplifier channel with a closed-loop gain
of 10 (20 dB) for the analog front end of a sensor interface in IHP SG13G2.
It is built from sg13_hv devices, runs from a 3.0 V to 3.6 V supply between
-40 C and 85 C, and drives 10 kOhm in parallel with 5 pF. The input, the
output, the divider's return (ref) and the load's return idle at 0.9 V.

The op-amp is the classic two-stage CMOS op-amp with a source-follower
buffer, carried from its 1 um original to SG13G2. A PMOS pair in moderate
inversion, sized for low 1/f noise, drives an NMOS mirror. An NMOS
common-source stage with a PMOS load follows, compensated by a 2.65 pF
cap_cmim in series with a rppd nulling resistor at 1.16 times the bias
resistor. An NMOS follower with its bulk at
ground drives the output. Ten matched 1 kOhm rsil units close the loop with
a feedback factor of 0.1. A constant-gm beta multiplier, whose resistor is
the same rppd as the nulling resistor, biases every stage, so the zero tracks
1/gm of the second stage over process and temperature.

A power-down pin pd stops every current of the channel, down to a few nA of
leakage, and the channel wakes within about 4 us of pd's fall with its
output kept near 0.9 V.

The IP is delivered as one drawn macro, zamlo, with its LEF abstract, built
from four drawn leaf blocks (bias, core, follower and divider), together
with xschem schematics and SPICE netlists and a Verilog-A model of the
op-amp compiled with OpenVAF.

2 Block diagram
---------------

The following diagram shows the blocks and the nets between them.

::

                       vdd
     bias ---vbp----+-------------+
    (beta mult.)    |             |
      |             |             |
      +---vbn------ | ----------- | ------------+
                    |             |             |
     inp ------> stage1 --o1--> stage2 --o2--> follower ---+--- out
     inn ------>  pair,     Cc + Rz from o2 to o1          |
      ^           mirror                                   |
      |         +------------- core ---------+             |
      |                                                    |
      +------ fb ------ divider: 9 x 1 kOhm above, 1 x 1 kOhm below
                             |
                            ref

     pd ---> bias (vbp to vdd, vbn and the start-up branch off)
             core (o1 to vss), follower (o2 and M9's gate line vbf to vss)

3 Pins
------

The following table lists the pins of the channel, the drawn macro zamlo
(section 7.1 gives their places) and the subcircuit of the same name in
netlist/zamlo.spice.

======  =========  ===========================================================
Pin     Direction  Function
======  =========  ===========================================================
vdd     supply     3.0 V to 3.6 V
vss     supply     ground, also the bulk of every NMOS and of the substrate
inp     input      signal input, at 0.9 V common mode
out     output     amplified output, 0.9 V at idle, 1 Vpp into the rated load
ref     input      return of the feedback divider, 0.9 V from 8 Ohm or less
pd      input      power-down, rail to rail: vss runs, vdd stops the channel
======  =========  ===========================================================

The op-amp alone (subcircuit opamp, and the Verilog-A model) has the pins
vdd, vss, inp, inn, out and pd. pd drives the bias inverter (MIP, MIN),
whose output pdb drives MPU alone, and the gates of the other power-down
devices of section 5.1 directly. The NMOS pull-downs among them conduct
once pd passes an NMOS threshold, far below half the supply, so the channel
starts to turn off there. A chip whose logic runs at 1.2 V drives pd
through a level shifter outside the channel.

4 Operating conditions
----------------------

The following table gives the conditions under which the figures of
section 5 hold.

==============================  =================================  =======
Condition                       Value                              Unit
==============================  =================================  =======
Supply                          3.0 to 3.6                         V
Temperature                     -40 to 85                          C
Input and ref common mode       0.9                                V
Source impedance at inp         100                                Ohm
Source impedance at ref         at most 8                          Ohm
Rated load                      10 kOhm in parallel with 5 pF, to
                                0.9 V
Output swing                    1                                  Vpp
Supply ramp at power-up         10 us from 0 V, or slower
pd, to run and to stop          vss and vdd
==============================  =================================  =======

ref is the bottom of the feedback divider, so the impedance Zref of its
source adds to the lower unit R, and the gain is 1 + 9R / (R + Zref).
With ref ideal the gain reads 19.998 dB at worst (section 5), so Zref may
cost 0.098 dB before the gain row's 19.9 dB. Zref reaches that at 1.26 %
of R, which is 12.6 Ohm with R at its typical 1 kOhm. The kit's rsil model
puts R at 0.68 kOhm at bcs passives and -40 C (a sheet resistance 14 %
below typical and 3100 ppm/K), where the limit falls to 8.6 Ohm, so ref
must be driven from 8 Ohm or less. A shared reference buffer of some tens
of ohms, or a resistive divider, misses the gain row.

The locked corners of sign-off are tt (tt, typical passives, 3.3 V, 27 C),
slow (ss, wcs passives, 3.0 V, -40 C), fast (ff, bcs passives, 3.6 V, 85 C)
and skew (sf, bcs passives, 3.6 V, 85 C). Rows that ask for both ends of the
temperature range run at -40 C and 85 C at every corner. The crossing grid
adds every combination of process (tt, ss, ff, sf, fs), passive corner (wcs,
bcs) and supply (3.0 V, 3.6 V) at both temperature ends.

5 Electrical characteristics
----------------------------

Every row of the specification, the two stretch rows too, holds at the four
locked corners, and every row that the crossing grid runs holds at all of
its 42 points. The figures of the following table come from two kinds of
run. The locked corners are from ``.ci/run`` (``make check``, which runs
``signoff run signoff/zamlo.toml``) on 2026-12-26 at commit fc0874d, and the
grid from ``make crossings VIEW=extracted`` at commit 07b91b9 and ``make
mismatch VIEW=extracted`` at commit 10bf3f0, on the same macro (SHA-256 of
its GDS f398d844955d). Every transistor figure is from the flat extraction
of the drawn macro, which holds the four blocks and the wiring between them
(view "macro"), and the model rows compare the Verilog-A model, fitted on
the four leaf extractions, with the macro (view "model"). Typical is the tt
corner at 3.3 V, at 27 C or, for a row that runs at both ends of the
temperature range, at -40 C and 85 C. The grid has no power, offset,
model, rejection or power-down row, and the mismatch runs give the offset
at the four locked corners. Rows marked as own are the project's and are
not locked. Sections 5.1 and 5.2 give the power-down and rejection rows in
full.

==========================  ============  =========  ===============  =====================  =======================  =========
Row                         Limit         Unit       Typical (tt)     Worst, locked          Worst, grid              View
==========================  ============  =========  ===============  =====================  =======================  =========
Gain at 1 kHz               19.9 to 20.1  dB         19.999           19.999 (skew)          19.998 (ss, bcs,         macro
                                                                                             3.0 V, 85 C)
Phase margin, feedback      at least 55   deg        84.1 / 78.2      75.4 (skew, 85 C)      74.9 (sf, bcs, 3.0 V,    macro
factor 0.1                                                                                   85 C)
Overshoot, 20 mV step       at most 15    %          1.10             2.58 (fast)            2.74 (ff, bcs, 3.0 V,    macro
with 1 ns edges                                                                              85 C)
Noise at 100 kHz            at most 10    nV/rtHz    5.00 / 6.97      7.43 (slow, 85 C)      7.43 (ss, wcs, 3.0 V,    macro
                                                                                             85 C)
Noise at 1 kHz              at most 40    nV/rtHz    15.4 / 20.5      20.9 (slow, 85 C)      21.5 (ss, bcs, 3.6 V,    macro
                                                                                             85 C)
Noise at 1 kHz, stretch     at most 25    nV/rtHz    15.4 / 20.5      20.9 (slow, 85 C)      21.5 (ss, bcs, 3.6 V,    macro
                                                                                             85 C)
THD, 1 Vpp at 100 kHz       at most -60   dBc        -76.6 / -74.5    -73.8 (slow, 85 C)     -72.9 (fs, wcs, 3.6 V,   macro
                                                                                             85 C)
THD, stretch                at most -70   dBc        -76.6 / -74.5    -73.8 (slow, 85 C)     -72.9 (fs, wcs, 3.6 V,   macro
                                                                                             85 C)
THD at skew, 3.0 V          at most -60   dBc        --               -77.2 (skew, 3.0 V)    --                       macro
(own row)
Offset sigma, untrimmed     at most 2     mV         0.187            0.187 (tt, from        not run on the grid      macro
                                                                      the mismatch run)
Supply power                at most 6     mW         4.64             4.64 (tt only)         not run on the grid      macro
Start-up, 10 us ramp        at most 20    us         9.08 / 8.19      10.06 (slow, -40 C)    10.06 (ss, wcs, 3.0 V,   macro
                                                                                             -40 C)
Channel from a supply       19.9 to 20.1  dB         19.999           19.9985 (fast)         19.998 (ss, bcs, 3.0     macro
ramp, gain at 10 kHz                                                                         V, 85 C)
Model closed-loop           at most 10    %          3.23             4.12 (skew)            not run on the grid      model
bandwidth error
Model integrated noise      at most 10    %          0.79             0.94 (skew)            not run on the grid      model
error (own row)
Supply rejection, 1 kHz     at least 80   dB         97.0             96.9 (fast)            not run on the grid      macro
(own row)
Common-mode rejection       at least 80   dB         94.6             88.9 (skew)            not run on the grid      macro
of the op-amp, 1 kHz
Power-down current          at most 1,    nA         0.72 / 2.65      4.77 (fast, 85 C)      not run on the grid      macro
(own rows)                  0.1 uA
Wake time (own row)         at most 20    us         2.21 / 3.05      4.12 (slow, 85 C)      not run on the grid      macro
==========================  ============  =========  ===============  =====================  =======================  =========

The stretch rows gate nothing. The 1 kHz noise is set by the flicker noise
of the pair and the mirror at 85 C. At the worst grid point (ss, bcs,
3.6 V, 85 C) one .noise run with every device's contribution
(``make noise-groups`` at commit b2eba7d on the macro's extraction,
recorded in doc/noise_groups.rst) gives the groups of the following table.
The ties and dummies and the core's other devices add nothing to two
decimals and are left out.

============  =======  =========
Group         nV/rtHz  Share (%)
============  =======  =========
pair          19.39    81.1
mirror        8.34     15.0
divider       4.25     3.9
second stage  0.26     0.0
bias          0.20     0.0
tail          0.13     0.0
follower      0.00     0.0
total         21.53    100.0
============  =======  =========

The THD is set by the follower's body effect (section 8). The offset sigma
is from 30 fixed-seed mismatch samples at each locked corner, 0.185 mV to
0.187 mV on the macro's extraction and 0.138 mV to 0.160 mV on its flat
schematic (``make mismatch``, with and without ``VIEW=extracted``, at
commits 10bf3f0 and bfe64e5). The four extracted blocks read 0.157 mV to
0.166 mV before the macro (commit 9202379). The seeds are the same, but the
flat macro holds its devices in another order and under other names, so
the samples are other draws, and a 30-sample sigma has a spread of about
13 %. A run of 100 samples at skew (``make offset-fingers`` at commit
9dba296, doc/offset_fingers.rst) read 0.173 mV on the schematic, 0.182 mV on
a copy of the schematic with every finger of the pair and the mirror an
instance of its own, and 0.170 mV on the extracted macro. These differ by
less than twice their standard errors, so that run shows no effect of the
finger split. The power of 4.64 mW is drawn from the 3.3 V supply at idle.

The following table gives further figures of the channel at the locked
corners, from the model bench of the same run. The model is fitted on the
four leaf extractions, joined by the loads measured on the macro, and the
transistor closed loop is the macro's extraction.

============================================  ======  =========  =========  =========  =========
Figure                                        Unit    tt         slow       fast       skew
============================================  ======  =========  =========  =========  =========
Closed-loop -3 dB bandwidth, model            MHz     9.072      7.508      11.332     11.356
Closed-loop -3 dB bandwidth, transistors      MHz     8.788      7.279      10.885     10.907
Bandwidth error (row model_bw, at most 10)    %       3.23       3.14       4.11       4.12
GBW                                           MHz     84.54      72.91      102.01     101.66
DC open-loop gain                             dB      96.96      98.99      94.31      93.78
First pole                                    Hz      1200       819        1965       2080
Second pole                                   MHz     34.5       35.1       35.5       34.3
Zero                                          MHz     10.63      9.166      12.84      12.70
Mirror pole (its zero at twice)               MHz     6.39       6.29       6.71       6.70
Slew rate, rising                             V/us    91.2       75.5       111.9      108.9
Slew rate, falling                            V/us    110.9      76.4       155.3      151.7
Noise, model over transistors, 10 kHz                 0.998      0.998      0.997      0.997
Noise from 1 kHz to 10 MHz, model             uV rms  35.32      30.82      38.28      38.22
Noise from 1 kHz to 10 MHz, transistors       uV rms  35.04      30.68      37.93      37.86
Integrated noise error (row model_noise,      %       0.79       0.48       0.92       0.94
at most 10)
THD at 100 kHz, model                         dBc     -76.23     -75.04     -77.00     -76.91
THD at 100 kHz, transistors                   dBc     -75.72     -75.00     -75.94     -76.05
============================================  ======  =========  =========  =========  =========

5.1 Power-down
~~~~~~~~~~~~~~

With pd high, the devices of the following table stop every current. pd
drives the gates of MIP, MIN, MSC, MPN, MPS, MCL, MPO, MPF, MEN and MEP
directly, and MPU from the inverter's output pdb. vbp at vdd turns off
every PMOS source, vbn at vss every NMOS sink, and the start-up branch is
cut. o2 at vss turns M8 off, and out rests at ref through the divider. o1
is held at vss, so that o2's fall, coupled through Cc, does not drive it
below the rail.

==========  =========  ============================  ==============================================
Device      Block      Type, W / L (um)              Job in power-down
==========  =========  ============================  ==============================================
MIP, MIN    bias       PMOS 2 / 0.5, NMOS 1 / 0.5    inverter, pd to pdb
MPU         bias       PMOS 2 / 0.5                  vbp to vdd
MPN         bias       NMOS 1 / 0.5                  vbn to vss
MSC         bias       PMOS 2 / 0.5                  opens the start-up branch, in series with MS1
MPS         bias       NMOS 1 / 0.5                  nsu to vss, start-up kick off
MCL         stage2     NMOS 2 / 0.5                  o1 to vss
MPO         follower   NMOS 1 / 2                    o2 to vss, slowly enough for MCL to hold o1
MPF         follower   NMOS 1 / 0.5                  vbf (M9's gate line) to vss
MEN         follower   NMOS 1 / 0.5                  en to vss
MEP, MEC    follower   PMOS 0.5 / 100, NMOS 20 / 10  charge en in about 2 us after pd falls
MSW         follower   NMOS 2 / 0.5                  joins vbf to vbn once en is up
==========  =========  ============================  ==============================================

When pd falls, the start-up branch restarts the bias as after a supply
ramp, and the loop recovers. M9's gate waits on en, because a sink that
came up with the bias while M8 waited for o2 pulled out to 0.014 V on the
schematic (Zamlo design failures, section 16). The wake bench
(benches/wake.sp) runs one record of 165 us at each corner and both
temperature ends: a supply ramp with pd held high, then three wake-ups,
the second and third after o1 was forced to vdd and to vss in power-down,
and two entries. The power-down current is read 20 us after each rise of
pd, the wake time from pd's fall until out stays within 1 mV of its final
value, printed only when the final reference current lies in 10 uA to
40 uA. The following table gives the worst of each record, from the same
``.ci/run`` on the macro, at -40 C and 85 C.

=========================================  ======  ============  ===============  ===============  ===============  ===============
Row                                        Unit    Limit         tt               slow             fast             skew
=========================================  ======  ============  ===============  ===============  ===============  ===============
Supply current, pd high (pd_current,       nA      1000, 100     0.72 / 2.65      0.78 / 2.16      0.86 / 4.77      0.72 / 3.42
pd_leakage)
Wake time (wake)                           us      20            2.21 / 3.05      3.01 / 4.12      1.71 / 2.35      1.88 / 2.61
Largest distance of out from 0.9 V         V       0.5           0.250 / 0.151    0.246 / 0.146    0.257 / 0.147    0.246 / 0.143
during a wake-up (wake_excursion,
stretch)
Lowest o1 within 5 us of pd's rise         V       -0.1          -0.035 / -0.042  -0.035 / -0.042  -0.035 / -0.042  -0.037 / -0.044
(entry_o1)
=========================================  ======  ============  ===============  ===============  ===============  ===============

The power-down current is junction and subthreshold leakage. At entry out
rises for a moment, because vbf falls at once while o2 falls through MPO's
long channel. On the schematic, in runs of the wake bench outside sign-off,
it peaked at 1.27 V to 1.61 V over the locked corners and both temperature
ends, and returned to ref within about 1 us. The wake-up curve of section 9
shows one record at tt.

5.2 Supply and common-mode rejection
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The supply rejection is the closed-loop gain over the gain from vdd to out,
so it refers the supply's share of out to the input (benches/psrr.sp). The
common-mode rejection is the op-amp's differential gain over its gain from
inp and inn driven together, with the loop closed for DC through 1 GH and
the divider and the rated load on out (benches/cmrr.sp). The following table
gives both from the same ``.ci/run`` on the macro. Neither
bench holds mismatch, so the figures are the circuit's systematic
rejection. The common-mode rejection of a sample with mismatch is lower.

=======================  =========  ============  ======  ======  ======  ======
Figure (dB)              Frequency  Row limit     tt      slow    fast    skew
=======================  =========  ============  ======  ======  ======  ======
Supply rejection         1 kHz      at least 80   97.05   97.78   96.88   96.88
Supply rejection         100 kHz                  57.08   57.93   56.89   56.93
Supply rejection         1 MHz                    36.91   37.71   36.75   36.79
Common-mode rejection    1 kHz      at least 80   94.59   95.55   92.14   88.95
Common-mode rejection    100 kHz                  76.24   76.16   76.27   76.18
Common-mode rejection    1 MHz                    56.57   56.49   56.63   56.66
=======================  =========  ============  ======  ======  ======  ======

Both curves from 100 Hz to 10 MHz are in section 9.

5.3 Chopped mode
~~~~~~~~~~~~~~~~

A chopped mode moves the flicker noise and the offset of the pair and the
mirror to the chopping frequency fch. It is a first cut on the schematic,
in the cell zamlo_chop, beside the signed-off core, and is not yet drawn
or placed in the macro. CH1 swaps the pair's gates between inp and inn,
and CH2 swaps which of the pair's drain nodes (x and y) joins the mirror's
gate and which joins o1, so the pair's and the mirror's errors change sign
at each swap while the signal keeps its own. clockgen makes the two
non-overlapping phases p1 and p2 from a 3.3 V clock at clk. With clk held
at either level one phase stays on and the channel runs unchopped, and pd
holds both phases low. A chip whose logic runs at 1.2 V drives clk through
a level shifter outside the channel. The following table gives the parts
that chopping adds.

===========  ================================  ==================================================
Part         Type, W / L (um)                  Reason
===========  ================================  ==================================================
CH1          four NMOS, 11 / 0.45              285 Ohm at 0.95 V and ss, 3.0 V, 85 C, so the two
                                               switches in the input path add about 3.5 nV/rtHz
CH2          four NMOS, 2 / 0.45               its channel charge lands on o1 at each swap, so it
                                               is kept small; it carries no DC current
M7           NMOS 18 / 1 (20 / 1 unchopped)    V(o1) meets the mirror's Vgs, since the surviving
                                               offset and the swap spikes scale with the difference
clockgen     hv NOR gates, limited drivers     non-overlap of 6.8 ns to 7.1 ns, edges of 13 ns to
                                               19 ns into 80 fF a phase
===========  ================================  ==================================================

The following table gives the chopped mode's rows at fch = 200 kHz unless
stated, from ``signoff run signoff/chopped.toml`` on the schematic. The
offset and the ripple are read over whole clock periods after the loop
has settled. The mode change is read from a running mean of out over one
clock period, after the clock starts and after it stops. The noise rows
are estimates (see below). These rows are the project's own and are not
locked.

==========================================  ========  ===============  ========  ========  ========  ========
Row                                         Unit      Limit            tt        slow      fast      skew
==========================================  ========  ===============  ========  ========  ========  ========
Noise at 10 Hz, estimate (noise_10_chop)    nV/rtHz   at most 9        6.87      5.91      7.66      7.88
Noise at 1 kHz, estimate (noise_1k_chop)    nV/rtHz   at most 9        6.48      5.65      6.98      7.04
Mean offset at 100 kHz, no mismatch         uV        -60 to 60        -9.9      -20.3     3.2       0.7
Mean offset at 250 kHz, no mismatch         uV        -60 to 60        -22.3     -31.9     -9.9      -11.7
Offset sigma, 30 samples                    uV        at most 10       3.30      2.66      4.44      4.81
Ripple at out, worst of 30 samples          mVpp      at most 50       32.7      33.9      33.4      30.0
Gain at 10 kHz (gain_chop)                  dB        19.9 to 20.1     19.999    19.999    19.998    19.998
Mode change (mode_change)                   us        at most 10       0         0         0         0
Supply current, pd high, clk at 250 kHz     uA        at most 1        0.0008    0.0006    0.0076    0.0044
Least non-overlap of p1 and p2              ns        at least 2       6.78      6.88      7.09      6.86
Width error of p1 against p2                %         at most 0.5      0.027     0.028     0.027     0.022
==========================================  ========  ===============  ========  ========  ========  ========

Sign-off takes a row's 30 samples at the typical corner, so the offset
sigma and the ripple run at tt in ``signoff run signoff/chopped.toml``.
Their figures at slow, fast and skew come from ``signoff sim
signoff/chopped.toml chop --corner NAME`` at commit f32cf8c on the
schematic, outside CI, and signoff/pending lists them as not run there by
the sign-off.

When the clock starts or stops, out steps by ten times the difference of
the unchopped and the chopped offsets, and its running mean settles within
the 1 mV band of its new level (mode_change). With mismatch the unchopped
offset dominates, so the step is about 2 mV for an offset of one sigma.
With the clock held, every row of the specification holds at every locked
corner with the switches in the path. The phase margin falls to 66.4 deg at
worst (skew, 85 C), the noise at 100 kHz reads 8.16 nV/rtHz at worst
(slow, 85 C) and the unchopped offset sigma 0.203 mV. The chopped offset
sigma is 61 times lower than the unchopped one in the same 30 samples.

Two offsets survive chopping, and both scale with dV = V(o1) - V(g),
which reads -15.7 mV to +9.9 mV over the corners. The output side of CH2
sits at V(o1) and the diode side at V(g) in both phases, so dV/A1 keeps
its sign, and each swap moves the drains' charge C_x dV through o1. The
injected charge of CH1, which flows in the unequal source resistances of
inp (100 Ohm) and inn (the divider's 900 Ohm), adds a part that grows with
fch. The mean offset is therefore largest at slow and 250 kHz.

The output carries a ripple at fch and its harmonics, spikes at each swap
from CH2's charge on o1 and the chopped residue of the mismatch offset,
22.8 mVpp to 32.7 mVpp over 30 samples at tt and at most 33.9 mVpp at
slow. The converter that follows
the channel must reject fch and its odd harmonics, for example with fch
at a null of its decimation filter. The chopped mode's signal band is DC
to about fch/20, 10 kHz at 200 kHz, and the 100 kHz THD row belongs to
the unchopped mode.

ngspice has no periodic noise analysis, so the chopped noise is an
estimate from one ``.noise`` run of zamlo_chop with its clock held, at
10 Hz, 100 Hz, 1 kHz, 10 kHz and 100 kHz (benches/chop_noise.sp). The
devices between the choppers (the pair, the mirror and CH2) and the rest
are each fitted as a white floor W plus K/f^af. The inside group is
demodulated by the chopping square wave, whose odd harmonics k carry a
weight of 8/(pi k)^2, so its white floor passes unchanged and its flicker
term lands at baseband at about 0.85 K/fch for af = 1. The rest keeps its
own spectrum. The estimate holds no noise folded by the switches' sampling,
no settling of the swaps and no noise of the clock, and it refers
the outside flicker of the bias, the tail and the second stage at their
unchopped level. At tt the inside group fits W = 4.54 nV/rtHz and a flicker
term of 854 nV/rtHz at 1 Hz (af = 1.13), and the outside group
W = 4.57 nV/rtHz (CH1 2.41, the divider 3.86) with 9.0 nV/rtHz at 1 Hz.
A transient cross-check outside CI (``make chop-noise``, doc/chop_noise.rst)
plays the inside group's fitted spectrum as a seeded source after CH1 in
a 20 ms record, run as eight pieces of 2.5 ms. In its run at commit
0159b41 on the schematic, piece 6 stopped 24 us before its end, where
ngspice's time step collapsed at a clock edge in clockgen (node clkd), so
the check failed. The first six pieces, 15 ms of the 20 ms asked, gave
4.580 nV/rtHz from 0.5 kHz to 4 kHz against the estimate's 4.609 nV/rtHz
for the inside part, -0.6 % against a tolerance of 20 %. A whole 20 ms
record stands in signoff/pending.

The following plot gives the unchopped noise and the chopped estimate at
tt from 1 Hz to 100 kHz (``make chop-plot``, schematic).

.. image:: chop_noise.png
   :width: 600

6 Behavioural model
-------------------

model/zamlo_opamp.va is a Verilog-A model of the op-amp with the pins vdd,
vss, inp, inn, out and pd, compiled by OpenVAF (``make model``) into
build/model/zamlo_opamp.osdi, which ngspice loads with ``pre_osdi``. It can
replace the subcircuit opamp in a system simulation and closes the loop with
the kit's divider and the load as the transistors do. Its input stage is
itail tanh(gm1 (vinp - vinn - vos) / itail) into a first pole (r1, c1).
Half of that signal passes a pole at fm, for the mirror, which leaves a
doublet with its zero at 2 fm. A second transconductance gm2 into r2 and c2
with a feedforward zero fz follows. The output follows through gout, with
the second- and third-order terms a2 and a3 of the follower into the rated
load and the divider, softly limited between vol and voh, behind rout. The input noise is white noise
en_white with flicker noise en_flicker_1k at 1 kHz falling as 1/f^af. A
white noise en_stage2 at the second stage's input, with a pole of its own
at fc_stage2, carries the rise of the input-referred noise above the loop's
crossover, which comes from the bias's noise on vbp and vbn reaching out
through M6 and the follower's sink and rolls off with the bias lines near
3 MHz. With V(pd) above half of V(vdd) the input stage and the output drive
turn off through a smooth switch of width pd_width, and out is left to the
load through roff. The model switches at half the supply, unlike the
channel, which starts to turn off once pd passes an NMOS threshold
(section 3). The pair's gate capacitance (cin_diff and cin_cm) is kept,
because it loads the divider's tap and sets about 8 % of the closed-loop
bandwidth.

The model bench (scripts/model_bench.py, the command bench model of
signoff/zamlo.toml) fits every parameter at each locked corner from
transistor runs on the four leaf extractions, joined by the loads measured
on the macro: the open-loop response for the poles,
the zero and the mirror's doublet, a large step for the slew rate, a DC sweep of the follower for
the output terms, and .noise from 10 Hz to 10 MHz less the divider's own
noise, since the model's deck adds the kit's divider again. The white and
flicker terms are fitted at 10 Hz, 1 kHz and 100 kHz, the second-stage
term between 100 kHz and 10 MHz. The following table gives every parameter
at each corner, from ``.ci/run`` on 2026-12-26 at commit fc0874d. c1 and r2
are fixed scaling values, and pd_width (0.05 V) and roff (1 GOhm) are fixed
too. The model's file holds as defaults the tt values of an earlier fit
(the core alone extracted, and en_stage2 and fc_stage2 on the schematic),
which differ from the tt column by at most 5 % (fc_stage2).

===============  =========  =========  =========  =========  =========  ============================================
Parameter        Unit       tt         slow       fast       skew       Meaning
===============  =========  =========  =========  =========  =========  ============================================
gm1              mS         1.408      1.214      1.699      1.693      input pair transconductance, 2 pi GBW Cc
itail            uA         267.8      201.2      354.1      345.3      input stage current limit, slew rate times Cc
vos              mV         0.031      0.031      0.036      0.045      systematic input offset
cin_diff         pF         1.613      1.544      1.716      1.688      capacitance between inp and inn
cin_cm           pF         3.000      3.001      3.021      3.021      capacitance of each input to vss
r1               MOhm       50.06      73.35      30.56      28.88      first-pole resistance
c1               pF         2.65       2.65       2.65       2.65       first-pole capacitance (fixed, Cc)
fm               MHz        6.386      6.286      6.710      6.699      mirror pole, its zero at 2 fm
gm2              mS         1.246      1.252      1.242      1.251      second-stage transconductance
r2               kOhm       1          1          1          1          second-pole resistance (fixed)
c2               pF         4.610      4.530      4.480      4.646      second-pole capacitance
fz               MHz        10.63      9.166      12.84      12.70      zero, left half plane when positive
gout                        0.8276     0.8274     0.8278     0.8220     output stage gain
rout             Ohm        157.7      172.7      144.0      147.5      output resistance
a2               1/V        0.02024    0.02000    0.02213    0.02206    second-order output term
a3               1/V2       -0.00754   -0.00670   -0.01004   -0.01027   third-order output term
vout_idle        V          0.8997     0.8997     0.8996     0.8996     output at idle
vol              V          -0.0311    -0.0277    -0.0371    -0.0382    low limit of the internal output
voh              V          2.034      1.744      2.328      2.232      high limit of the internal output
en_white         nV/rtHz    4.506      4.069      4.714      4.705      white input noise
en_flicker_1k    nV/rtHz    17.10      14.77      19.10      19.54      flicker input noise at 1 kHz
af                          1.133      1.134      1.134      1.134      flicker exponent, noise power as 1/f^af
en_stage2        nV/rtHz    318.2      244.9      412.2      410.8      white noise at the second stage's input
fc_stage2        MHz        2.95       3.02       2.88       2.88       pole of the second-stage noise
===============  =========  =========  =========  =========  =========  ============================================

At every corner the fit over five loop crossings does not stay within 1 dB
and 6 deg of the response, so the band ends at three crossings (21 MHz to 26 MHz),
where the fit stays within 0.33 dB and 1.8 deg. The second pole (about
35 MHz) lies above that band, so it is the pole that best continues the
response rather than one read inside the band. A designer who moves the
model to another corner must refit it with the model bench.

The following records run on the model alone, outside CI, and are kept in
doc/model_records.rst with the run that made them (``make model-noise`` at
commit db5ac92 on the four extracted blocks with the power-down devices,
and ``make model-thd1k`` at commit 288d4f9 with the core alone extracted,
both on 2026-12-25). The model's input noise from 1 Hz to 10 MHz at tt
reads 857.5 nV/rtHz at 1 Hz, 18.1 nV/rtHz at 1 kHz, 6.94 nV/rtHz at 1 MHz
and 13.04 nV/rtHz at 10 MHz, against the transistors' 6.93 nV/rtHz and
12.84 nV/rtHz at the same two points of the same run.

The model's THD at 1 kHz for 1 Vpp into the rated load is -113.9 dBc at tt
and -112.6 dBc at worst (skew), recorded because its THD at 100 kHz lies
within 1.1 dB of the transistors' at every corner. The transistors' own THD
at 1 kHz at tt, from a transient of 7 periods at a 500 ns step and again at
250 ns, is -105.3 dBc (HD2 -105.9 dBc, HD3 -114.2 dBc), so the model reads
about 8.6 dB low there. The same record repeats the run with the divider,
the follower or both made ideal and with the channel turned inverting. Most
of the HD2 comes from the core itself, from its response to the input's
common mode (-116.2 dBc) and the curvature of the gain from the pair to o2
(-114.6 dBc). The model has neither term, while the parts that it holds
(the follower and the kit's divider) add to -113.8 dBc. A designer who uses
the model for distortion below about 10 kHz should allow for that
difference.

7 Layout
--------

Every leaf block is drawn by a short KLayout script of its own in layout/
from the kit's PCells, on the drawing primitives of layout/drawing.py. Each
script reads every device size and every terminal's net from the block's
netlisted schematic, so a slip in a schematic reaches its GDS, and stops
where the schematic and its floorplan disagree. Each block is signed off on
its own in a configuration of kind analog (signoff/BLOCK.toml) with DRC on
the kit's whole KLayout deck, LVS, capacitance extraction and one row on
that block's extraction, and ended SIGNOFF PASS in ``.ci/run`` on
2026-12-26 at commit fc0874d. The following table gives each block's area
and wiring capacitance (sign-off's figures BLOCK.area_um2 and
BLOCK.wiring_fF) and its row from that run. The four blocks are placed in
the macro of section 7.1, which the last line gives.

==========  ===================  ==========  ===========  ============================  =====================
Block       Script               Area (um2)  Wiring (fF)  Row on the extracted block    Worst
==========  ===================  ==========  ===========  ============================  =====================
core        layout/core.py       26,867      1,738        phase margin, at least 55     75.6 deg (skew, 85 C)
bias        layout/bias.py       4,263       138          start-up, at most 20 us       9.99 us (slow, -40 C)
follower    layout/follower.py   2,452       184          THD, at most -60 dBc          -73.8 dBc (slow, 85 C)
divider     layout/divider.py    4,170       372          gain at 1 kHz, 19.9 to 20.1   19.999 dB (skew)
blocks      sum of the four      37,752      2,432
zamlo       layout/zamlo.py      47,736      2,571        gain from a supply ramp       19.998 dB (fast)
==========  ===================  ==========  ===========  ============================  =====================

Each block's row runs with the other three from their schematics, joined
through netlist/blocks.spice with the wire loads measured on the macro, and
the channel's rows (section 5) run on the macro's extraction. DRC does not run the
density and antenna rules. Of the divider's 372 fF, about 305 fF lies on the
rsil bodies, which Magic extracts as floating nodes of their own.

The core (stage1 and stage2 with Cc and Rz) follows the signal. The pair is
two rows of ABBA over BAAB with a dummy at each end of each row, in the vdd
n-well with the tail. The mirror is one row of C D D C with dummies, with
M7 beside it. Cc's top plate is on the o2 side and Rz lies between Cc and
o1. The clamp MCL sits under M7 inside the ptap ring, its drain on an
11 um Metal3 strap to o1, which adds 1.3 fF to o1's 250 fF, and its gate on
Metal3 down the column beside the mirror to the pd pin at the bottom edge.
The inp and inn straps run side by side with equal length. The planted
layout fault (tests/faults/core_no_ties.patch, the substrate ties left out)
is caught by DRC on LU.b.

.. image:: core_layout.png
   :width: 600

The bias holds MN1 and MN2 as 10 um / 1 um units in one row, MN2A MN2B MN1
MN2C MN2D, and MP1 and MP2 as two such units each, interleaved as MP1A MP2A
MP2B MP1B, each row with a dummy at each end. RB lies under MN2's sources
between two dummy rppd bodies with both ends on the substrate ring. The
n-well is L-shaped: the start-up PMOS MS1 (0.5 um by 100 um) runs along its
top, apart from the matched devices, and sets the block's width, the matched
PMOS row sits in its leg, and the substrate ring with the NMOS rows and RB
sits under MS1 beside the leg. The power-down devices fill the corner under
MS1's band, which keeps the bounding box: MPN, MPS and MIN in a substrate
ring of their own beside the first, and MPU, MIP and MSC in a second n-well
leg that hangs from MS1's band. The start-up fault (MS3's drain on vbn) is
drawn as the schematic says and caught by the start-up row on the extracted
bias.

.. image:: bias_layout.png
   :width: 600

The follower is one row in one ptap ring, M8 (12 fingers of 10 um) beside
M9 (30 fingers of 10 um), since M8's bulk is the substrate. Its vdd, out and
vss straps are Metal2 lanes 2.83 um wide over the active. The SG13G2
process specification, section 2.15 (Maximum Current Densities, rated for
11 years at 105 C), allows 2 mA/um in Metal2, 0.36 mA in a Metal1 line of
0.16 um to 0.36 um and 0.4 mA a Via1 cut. Each lane can carry 5.7 mA, and
each PCell column carries at most 0.17 mA of the 1 mA that the straps must
carry at 85 C. The script stops if a lane, its columns or its cuts fall
short. The power-down devices lie past M9's end: MEC turned on its side, so
its 20 um width fits the row's height, with MSW and MPF beside it, MPO above
M9 next to the o2 bus, and MEN under MEP's drain. MEP's 100 um channel runs
along the top in an n-well of its own and sets the block's width, which
doubled its area.

.. image:: follower_layout.png
   :width: 600

The divider is one row of like rsil units (1 um by 144.4 um) in one
orientation at a 2 um pitch: a dummy, R1 to R5, R10, R6 to R9 and a dummy,
in a ptap ring. Ten units have no middle one, so R10 sits half a pitch from
their centroid, and a linear gradient g per pitch moves the ratio by about
4.34 g dB. A shift of 0.01 dB takes 1150 ppm/um. Metal3 straps over the gaps
join the series chain in the netlist's order.

.. image:: divider_layout.png
   :width: 200

7.1 Macro
~~~~~~~~~

The channel is delivered as one drawn macro, zamlo, of 296.5 um by
161.0 um (47,736 um2), 1.26 times the 37,752 um2 of its four blocks. A
short script, layout/zamlo.py, places the four block GDS as instances and
draws the straps between their port shapes, which it reads from each
block's GDS. It writes two top cells from one description: zamlo_loop, with
fb and inn on two pins side by side at the left edge, and zamlo, the
product, with a short Metal3 strap from fb to inn in their place. It also
writes the LEF abstract of zamlo (build/lef/zamlo.lef), with every metal
layer that the macro draws an obstruction over the whole cell apart from
0.5 um round each pin.

The core lies along the bottom with its inputs on the left. The follower
stands over the core's o2 trunk, which rises straight into the follower's
gate track, and the bias stands to its right. The divider lies on its side
above the follower, with out and fb at its left end. Between the core and
the upper row a channel holds the straps along x on Metal4 (vdd, vbp, vbn,
pd and vss), and the drops from the blocks run along y on Metal3. No strap
crosses the pair, the mirror or o1. inp and inn run side by side on Metal3
from the left edge to the pair's gate tracks, over equal lengths, and fb
leaves the divider's end beside them. pd reaches the core's clamp along its
bottom edge on Metal4 from the right edge.

The following table gives the pins of zamlo, with the LEF's coordinates
from the macro's lower left corner.

======  =========  =========  ===============================  =========
Pin     Layer      Edge       Rectangle (um)                   Use
======  =========  =========  ===============================  =========
vdd     Metal4     right      295.5, 98.3 to 296.5, 101.3      power
vss     Metal3     bottom     30.5, 0.0 to 50.5, 3.0           ground
inp     Metal3     left       0.0, 144.5 to 1.0, 145.5         input
out     Metal4     top        8.13, 160.0 to 9.43, 161.0       output
ref     Metal3     top        159.97, 160.0 to 160.97, 161.0   input
pd      Metal4     right      295.5, 51.0 to 296.5, 52.0       input
======  =========  =========  ===============================  =========

zamlo_loop adds inn at 0.0, 146.5 to 1.0, 147.5 and fb at 0.0, 148.67 to
1.0, 149.27 (um, Metal3), and has no strap between them.

The supplies are sized for 2.2 mA, the channel's current at fast and 85 C
with the load's peak, from section 2.15 of the SG13G2 process
specification (Maximum Current Densities, 2 mA/um in Metal2 to Metal5 and
0.4 mA a via, rated for 11 years at 105 C). vdd runs along the channel on
Metal4 3 um wide (6 mA) and rises to the left edge of each block on
Metal3 1.5 um wide (3 mA), through 21 Via3 and 18 or more Via2 cuts. vss is
a Metal3 rail 3 um wide along the bottom edge, tied to the core's
substrate ring in five places of six cuts at each level (2.4 mA each), and
a Metal3 line 1.5 um wide up the right edge feeds the upper row through
nine Via3 cuts (3.6 mA). The cut counts were read from the GDS. Sign-off
does not check electromigration.

Extraction gives the macro 2,571 fF of wiring capacitance (sign-off's
zamlo.wiring_fF), against 2,432 fF in the four blocks alone. The following
table gives the load that the macro adds to each net between the blocks:
the net's capacitance in the flat extraction of zamlo_loop less what the
leaf extractions already hold (scripts/macro_loads.py after ``signoff
extract signoff/zamlo.toml``, on the layout of commit 100de23), against the
estimates that the netlists held while the wiring was not drawn. The
estimates left the channel's configuration, whose rows now run on the
macro's extraction. opamp.spice states the measured loads for the model
bench, which joins the leaf extractions, and ``make signoff`` checks them
against the macro to within 1 fF or 5 %.

=====  ==================================  =========  ==============
Net    Path                                Estimate   Macro (fF)
                                           (fF)
=====  ==================================  =========  ==============
vbp    bias to the core's load gates       30         24.0
vbn    bias to the follower's sink         20         15.5
o2     core to the follower's gate         15         6.1
out    follower to the divider and pin     40         11.8
inp    pin to the pair's gate track        15         7.7
inn    pin to the pair's gate track        15 (fb)    7.8
fb     divider to its pin                  15 (inn)   0.9
=====  ==================================  =========  ==============

The fb-to-inn strap of zamlo (about 10 um of Metal3) stays estimated at
1 fF in netlist/zamlo.spice, since only zamlo_loop's extraction is
simulated.

The macro is signed off alone in signoff/macro.toml (kind analog), with DRC
on the kit's whole deck, LVS against the flat schematic that
scripts/flat_netlist.py types out from netlist/macro.spice, capacitance
extraction, the LEF check, the area and the channel's gain from a supply
ramp at every locked corner. Its planted fault (tests/faults/macro_o2_open.patch,
the o2 strap cut short) must fail LVS.

.. image:: zamlo_layout.png
   :width: 600

8 Changes from the textbook design
----------------------------------

The topology is that of the two-stage CMOS op-amp with a source-follower
output in *Two-stage CMOS op-amp, textbook excerpt with lecture captions*,
Chapter 5 (Fig. 5.2), where every length is 1.6 um in a 1 um process. The
following table gives what was changed for SG13G2 and why.

=====================  ================================  ==========================================
Part                   Textbook                          Zamlo
=====================  ================================  ==========================================
Lengths                1.6 um everywhere                 Pair 2 um, mirror 16 um, tail, M6 and M7
                                                         1 um, follower 0.6 um. The pair and
                                                         mirror are long for low 1/f noise and
                                                         matching; the follower is short to keep
                                                         its threshold low for the top of the
                                                         swing.
Pair                   strong inversion                  Moderate inversion (gm/ID about 11,
                                                         0.15 uA/um, 1040 um a side as four
                                                         common-centroid units), so gm1 is high
                                                         for the white noise at the current of
                                                         the budget, with 2080 um2 of gate a side
                                                         for the 1/f noise.
Mirror                 --                                Strong inversion at 16 um, with W/L kept
                                                         at 3.75 so that its Vgs holds and the
                                                         pair keeps its Vsd. Its 1/f noise falls
                                                         as 1/L^2 to 8.3 nV/rtHz at the worst
                                                         grid point.
Second stage and       sized for gain                    Load and sink at 1 uA/um and 2 uA/um,
follower                                                 so their saturation voltages leave
                                                         headroom at both ends of a 1 Vpp swing.
Compensation           Miller capacitor alone            Cc (2.65 pF cap_cmim) in series with Rz
                                                         (5.8 kOhm rppd at tt, 1.16 times the
                                                         bias resistor), well above 1/gm7, so
                                                         the zero lies in the left half plane
                                                         near 1.2 times the crossover and takes
                                                         back the lag of the mirror's doublet.
                                                         The bias resistor is the same rppd, so
                                                         gm7 follows 1/R and the zero keeps its
                                                         place over corners.
Pair bulk              at the pair's source              At vdd. The body effect raises Vsg, so
                                                         the pair keeps its Vsd at the input's
                                                         low peak at sf, bcs passives, 3.6 V and
                                                         85 C, where THD was -47.2 dBc with the
                                                         bulk at the source (doc/failures.rst,
                                                         section 6). The cost is a gm lower by
                                                         the body factor.
Follower bulk          at its source, in an isolated     At ground. The kit offers no isolated
                       well                              well for an NMOS, so the body effect
                                                         lowers the follower's gain and raises
                                                         its Vgs at the top of the swing.
Bias                   external                          Constant-gm beta multiplier with a
                                                         start-up branch, in the cell bias.
=====================  ================================  ==========================================

The grounded follower bulk was weighed against the textbook's bulk at the
source by ``make follower-whatif`` (scripts/follower_whatif.py) on
2026-12-25 at commit 2f2cfab, on the schematic of every cell at the four
locked corners and at -40 C, 27 C and 85 C. The variant with the bulk at
its source can be simulated but not built, and leaves out the isolated
well's junction. doc/follower_whatif.rst holds every point. The following
table gives the range of each cost over those points.

==============================================  ==============  ================  ======================
Figure                                          Bulk at ground  Bulk at source    Cost of the grounded
                                                (as built)                        bulk
==============================================  ==============  ================  ======================
o2 level for out at 1.4 V, slow, 85 C           2.617 V         2.320 V           259 to 297 mV of
                                                                                  headroom
out with o2 at vdd, skew, 85 C                  2.202 V         2.601 V           311 to 399 mV lower
                                                                                  ceiling
Follower gain at idle, tt, 27 C                 0.802           0.940             1.29 to 1.46 dB
Closed-loop bandwidth, tt, 27 C                 9.58 MHz        11.19 MHz         12 to 13 % lower
                                                                                  crossover
Phase margin, tt, 27 C                          80.8 deg        80.2 deg          0.2 to 0.9 deg more
                                                                                  margin
THD, 1 Vpp at 100 kHz, tt, 27 C                 -75.7 dBc       -83.3 dBc         6.0 to 7.9 dB
Closed-loop gain at 1 kHz                       19.9989 dB      19.9991 dB        at most 0.0002 dB
==============================================  ==============  ================  ======================

As built, o2 stays at least 0.383 V below vdd at the top of the swing (slow,
85 C), so the second stage's load keeps its headroom. As built, THD meets
its stretch value of -70 dBc at every point of this run (at worst
-73.7 dBc, slow, 85 C), and with the bulk at its source it would read
-81.6 dBc at worst.

9 Typical curves
----------------

The following curves are drawn by ``make plots`` (scripts/plots.py) at tt
(3.3 V, 27 C) on the four extracted blocks, from ``signoff sim
sweeps/plots.toml`` on 2026-12-25 at commit 0cbf4cd. Each curve's footer
names its run. The noise curve adds the model's spectrum from the record of
``make model-noise``. The rejection curves hold no mismatch. The wake-up
curve shows the first wake-up of the wake bench, after the supply ramp with
pd held high, and the entry after it.

.. image:: plots/closedloop.png
   :width: 600

.. image:: plots/loop.png
   :width: 600

.. image:: plots/noise.png
   :width: 600

.. image:: plots/thd.png
   :width: 600

.. image:: plots/step.png
   :width: 600

.. image:: plots/startup.png
   :width: 600

.. image:: plots/rejection.png
   :width: 600

.. image:: plots/wake.png
   :width: 600
