=====================
Zamlo design review
=====================

1 Review of the plan
--------------------

The plan of the channel was reviewed against the specification before any
design work. Concrete cases were worked through it by hand, once for ordinary
operation, once for the limits and mode changes and once for the budgets. No
circuit was simulated in this review. A finding was accepted only with a case
that fails, and the plan was corrected for every accepted finding before the
circuits were designed.

2 Accepted findings
-------------------

The following table gives each accepted finding with its failing case, its
severity, the correction made to the plan and the row or run that covers it.
Row names are those of the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 5 37 12 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A bias stuck in its zero-current state still settles, at its leakage
       current. The start time (last entry into ±5% of the final value) then
       reads about 10 us, and the startup row passes on a dead bias. The
       planted start-up fault goes uncaught, and a mismatch sample with a
       dead bias reads an offset of 0 mV, which lowers the sigma.
     - Serious, blocks the check of the planted faults
     - The startup and offset benches require the final reference current to
       lie in a band around its design value, fixed in the deck and the post
       script (10 uA to 40 uA). The current is read as the voltage across the
       bias resistor on an inner net. Outside the band the offset bench prints
       no figure, so the sample's run fails, and the startup post prints the
       record's length (40 us) as the start time, a lower bound that fails
       the row.
     - startup at every corner at -40 C and 85 C, the planted start-up fault
       (must fail startup), offset_sigma
   * - R2
     - Under the constant-gm bias the overdrives double from -40 C to 85 C,
       while the threshold of the follower falls by only 0.1 V. At ss, 3.0 V
       and 85 C a design sized from the -40 C figures stacks
       1.40 V + 1.04 V + 0.20 V + 0.31 V, which is 2.95 V to 3.09 V on a
       3.0 V supply. The PMOS load of the second stage enters triode at the
       positive peak. The bottom of the swing binds at ff, 85 C and bcs.
     - Serious, THD at the slow corner at 85 C
     - The top of the swing is budgeted at ss and 3.0 V at both temperature
       ends, where 85 C binds, and the bottom at ff, 85 C and bcs. Each
       overdrive is taken at the current that the bias gives at that point.
     - thd and thd_stretch at -40 C and 85 C, the crossing ff, 3.0 V, 85 C
       run outside CI and recorded
   * - R3
     - A rule that puts every non-dominant pole above four times the
       crossover gives 90° - 3 atan(0.25) = 48° at its minimum, 43° to 51°
       at the fast corner, and a step overshoot near 17%.
     - Serious as a rule, although the real poles are likely about ten times
       higher
     - A phase budget replaces the rule. All non-dominant poles and the pole
       of Rz, net of the nulling zero, take at most 28° at fc at the fast
       corner at both temperature ends, with fc = 0.08 GBW from the gain of
       the follower.
     - phase_margin at -40 C and 85 C, step_overshoot
   * - R4
     - The planted stage2 fault with Cc returned to out needs a port that
       neither stage2 nor the core has. The model bench also refits the
       faulted circuit, so model and transistors move together and model_bw
       stays below 10%. No row fails, and the check of the planted faults
       fails.
     - Serious, blocks the check of the planted faults
     - The fault that must move a figure of the model is a slip inside
       stage2 (Cc built from one of its units). GBW rises about four times
       and the phase margin falls to about 45° to 52°, which a transistor
       row catches and the fitted GBW of the model shows.
     - the planted fault cc_tenth, chosen by simulation under R9 (fails
       phase_margin), and its model twin cc_tenth_model (fails the model
       bench's GBW and zero windows)
   * - R5
     - HD2 is suppressed by the loop gain at 200 kHz and not at 100 kHz. An
       open-loop HD2 of -44 dBc less 27 dB gives -71 dBc at tt and -69 dBc
       at the slow corner instead of -79 dBc, and the -70 dBc stretch target
       does not close.
     - Minor, thd_stretch
     - Each harmonic is budgeted at its own frequency. The -60 dBc limit
       keeps about 9 dB of margin, and thd_stretch may print unmet at the
       slow corner.
     - thd, thd_stretch
   * - R6
     - At ss, wcs and 85 C the Thevenin resistance of the divider is
       900 Ohm x 1.14 x 1.18 = 1212 Ohm, which gives 4.9 nV/rtHz instead of
       the 4.2 nV/rtHz of 900 Ohm. The total target of 7.5 nV/rtHz does not
       close.
     - Minor, noise targets
     - The divider is budgeted at 4.9 nV/rtHz and the total target is
       8.0 nV/rtHz, with the 1/f corner of the channel below 8 kHz.
     - noise_100k and noise_1k at -40 C and 85 C
   * - R7
     - GBW spreads from about 44 MHz (ss, -40 C, wcs) to 74 MHz (ff, 85 C,
       bcs), so no value of Cc fits a window of 40 MHz to 60 MHz.
     - Minor, design target
     - The window is widened to 40 MHz to 75 MHz, and the poles are
       budgeted at the fast crossover of about 6 MHz.
     - phase_margin
   * - R8
     - The tail has 1.1 V at the slow corner and not 0.9 V. The DC gain
       estimate sums to 99 dB and not 95 dB. The input assignment must be
       stated for negative feedback (inp on the output side of the pair, inn
       on its diode side).
     - Minor
     - Corrected in the plan.
     - gain_1k, function_tt and function, since a reversed polarity fails
       both the closed-loop and the function benches

The planted compensation fault (R4) was chosen by simulation under R9 and
is listed in signoff/zamlo.toml as cc_tenth, with its model twin
cc_tenth_model.

3 Later reviews: model, layout, faults and the crossing grid
------------------------------------------------------------

Two further reviews read the plan's sections on the model, the layout, the
faults and the crossings against the first circuit's figures, and the second
of them also read a crossing grid of the first circuit (21 corners, 42
points). No circuit was simulated in those reviews. The following table gives
each accepted finding, its fix and the test or run that covers it in this
project.

.. list-table::
   :header-rows: 1
   :widths: 5 37 12 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R9
     - With Rz tracking 1/gm7, leaving Rz out costs about 10° of the 82°
       margin, and whether a quarter of Cc fails depends on where the lag at
       crossover comes from. A compensation fault picked by estimate may
       fail no row.
     - Serious, blocks the check of the planted faults
     - The compensation slip is chosen by simulation at the fast corner at
       85 C and kept only if its row misses by at least 5° (or 5 points of
       overshoot), with the margin recorded.
     - The fault cc_tenth (Cc's width typed as 5.8e-6, a tenth of its
       area) fails phase_margin at every locked corner and both
       temperatures, at worst 3.5° at skew and 85 C, 51.5° below the
       limit. Its drc and lvs in signoff/core.toml stay clean. The slips
       that were tried are given below the table.
   * - R10
     - Once the core has a layout key every row simulates the netlist
       extracted from the GDS, so a patch to a schematic alone reaches no
       simulation.
     - Blocking at the layout landing
     - layout/core.py reads every size, net and bulk of stage1 and stage2
       from their netlisted schematics. Each circuit fault's build is
       ``make cells layout``, so it remakes the cells and the GDS.
     - Every [[fault]] of signoff/zamlo.toml and signoff/core.toml, rerun
       in the sign-off of the commit that drew the core
   * - R11
     - A fault on the phase_margin row alone shows nothing of the model,
       and model_bw cannot fail because the model is refitted.
     - Serious
     - A second named fault with the same patch runs the model bench as a
       command and judges the fitted GBW and zero.
     - The fault cc_tenth_model runs ``make model-twin`` (the model bench at
       tt with ZAMLO_MODEL_TWIN=1). Under cc_tenth its fitted GBW reads
       373 MHz, 9.7 times the clean 38.4 MHz, and its zero moves into the
       right half plane, so it fails; on the clean copy it passes.
   * - R12
     - The pair's flicker noise falls more slowly than 1/f, so a 1/f model
       fitted at 1 kHz and 100 kHz reads 7 dB high at 1 Hz.
     - Serious for the datasheet
     - The flicker exponent is a third noise parameter, fitted from a third
       .noise point at 10 Hz, and the model bench prints the ratio of model
       to transistors at 10 kHz.
     - The model bench fits af (1.10 at every locked corner) and prints
       noise_ratio_10k, 0.990 to 0.991 at the four corners
   * - R13
     - The model's only nonlinearities are odd, while the channel's THD is
       HD2 from the follower's body effect.
     - Serious for the model's THD record
     - Second- and third-order output terms fitted from a DC sweep of the
       follower into the rated load and the divider, and compared with the
       thd row at 100 kHz first.
     - The model bench fits a2 and a3 and prints the model's and the
       transistors' THD at 100 kHz, within 0.8 dB at every corner;
       ``make model-thd1k`` records the 1 kHz THD only under that
       comparison (doc/model_records.rst)
   * - R14
     - A rule script of the project's own for LU.b and the spaces beside
       wide lines would repeat what sign-off's drc item already runs, since
       that item runs the kit's whole KLayout deck.
     - Moderate, a duplicated check
     - The project writes no rule script. The specification's own
       measurement of the two rules (the largest distance of N+ active from
       a substrate tie, and the least space beside a wide line) is not
       written, because the same deck rules on the same GDS are judged by
       sign-off's drc item and the project writes no check of what that
       command checks.
     - drc of signoff/core.toml, and the layout fault core_no_ties, which
       leaves the substrate ties out and must fail drc
   * - R15
     - At 85 C with fast passives and slow NMOS the thd row missed on the
       grid (down to -47.2 dBc), because the pair kept about 0.24 V of Vsd
       at the input's low peak.
     - Serious, a binding row missed
     - The pair's bulk moved from tail to vdd, and a fourth locked corner,
       skew (sf, bcs, 3.6 V, 85 C), was added (Zamlo design failures,
       section 6).
     - thd and noise rows at skew; ``make crossings``, recorded in
       doc/crossings.rst
   * - R16
     - With the core extracted, each run's cells hold wiring capacitors,
       which the run check rejected as non-kit elements. A command bench's
       run folder has no deck or log for the run check and the timer.
     - Serious, blocks both landings
     - scripts/check_runs.py accepts the extraction's own elements (Cw,
       Rtie, Rfloat, Rsubstrate) only inside a cell that has a layout key.
       For a command bench it reads header.spice in place of the deck, and
       bench_times.py times the run from header.spice to command.log.
     - tests/test_check_runs.py (extraction elements accepted in a drawn
       cell and rejected in a schematic one, an ideal element rejected in a
       drawn cell, the drawn cells read from [library] and [[cell]], a
       command run at its corner, one with a wrong corner's header, and one
       with no header or log) and tests/test_bench_times.py
   * - R17
     - The model twin fault's window of 40 MHz to 75 MHz GBW does not hold
       the clean circuit at slow, and no window was given for the zero.
     - Serious, the model-figure fault
     - The twin runs at tt and judges GBW (0.6 to 1.6 times the clean
       figure) and the zero (within a factor of 2) first.
     - The windows and the clean tt values (GBW 38.4 MHz, zero 67.0 MHz)
       are stated at the top of scripts/model_bench.py, and the twin judges
       them before the fit's own error check. Under cc_tenth the fit over
       five loop crossings gave no positive DC gain, so the fit band is
       narrowed to three and then two crossings before it is refused
       (tests/test_model_fit.py)
   * - R18
     - With cell = "core" the model bench's netlist holds the core alone,
       and a deck built on opamp.spice stops with an unknown subcircuit.
     - Serious, model_bw cannot run
     - The bench's cell lists bias, core, follower and divider, and the
       command includes nothing from build/cells.
     - model_bw met at every locked corner (2.0 % to 3.0 % against at most
       10 %); scripts/check_runs.py reads the bench's header and finds no
       deck that includes build/cells
   * - R19
     - The noise figure includes the divider's own noise, so a model that
       closes its loop with the kit's divider again reads 16% high at
       100 kHz.
     - Moderate, datasheet figures
     - The model's noise is fitted to the channel's input noise less the
       divider's contribution, which is said beside the bench.
     - The model bench simulates .noise of the divider cell alone and
       subtracts it; noise_ratio_10k reads 0.990 to 0.991

The compensation slips in the following table were simulated on the
extracted core, each by ``make cells layout`` and ``signoff sim
signoff/zamlo.toml loop`` and ``step`` at every locked corner. Phase margin
is given at -40 C and 85 C and overshoot at the corner's own temperature.
The limits are at least 55° and at most 15%.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - Slip in stage2
     - tt
     - slow
     - fast
     - skew
     - Overshoot (tt, slow, fast, skew)
   * - None (clean)
     - 84.7°, 82.2°
     - 85.6°, 83.4°
     - 83.5°, 80.8°
     - 83.4°, 80.6°
     - 0%, 0%, 0%, 0%
   * - Cc at 29 um square (a quarter of its area)
     - 55.5°, 50.8°
     - 58.8°, 54.5°
     - 51.7°, 46.7°
     - 51.6°, 46.5°
     - 14.7%, 8.9%, 21.8%, 22.0%
   * - Cc at 58 um by 14.5 um (a quarter of its area)
     - 55.5°, 50.9°
     - 58.8°, 54.5°
     - 51.7°, 46.7°
     - 51.6°, 46.5°
     - 14.7%, 8.9%, 21.8%, 22.0%
   * - Cc at 5.8 um by 58 um (a tenth of its area), kept as cc_tenth
     - 15.3°, 9.7°
     - 20.9°, 15.5°
     - 9.3°, 3.5°
     - 9.4°, 3.5°
     - 59.5%, 48.6%, 70.6%, 71.4%
   * - Rz at 0.5 um long in place of 6 um (near a short)
     - 74.4°, 72.7°
     - 75.5°, 74.1°
     - 73.1°, 71.2°
     - 73.0°, 71.0°
     - 0%, 0%, 0%, 0%
   * - Rz at 60 um long in place of 6 um
     - 4.3°, 32.8°
     - 5.0°, 36.8°
     - 4.5°, 30.2°
     - 3.6°, 29.5°
     - 0%, 0%, 0%, 0%

A quarter of Cc misses both rows by 8.5° and 7 points. A tenth of Cc misses
them by 51.5° and 56 points, so it was kept. Rz at ten times its length
reads its crossover at 49 MHz to 86 MHz while the step row showed no
overshoot. The loop bench was right: the step bench's 10 ns edges did not
excite the loop's ring near 70 MHz (R20), so the slip was not kept then and
is kept now as rz_long on the resized core (section 6). Cc's plates
swapped and Rz left out were not simulated, because layout/core.py draws
neither (it joins Rz to Cc's bottom plate and stops on a schematic without
Rz).


4 Rejected findings
-------------------

Two findings were rejected. The following table gives each claim and the reason.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Finding
     - Claim
     - Reason for rejection
   * - X1
     - The configuration of kind analog for the drawn core cannot pass the
       lock check, because only the limits of the channel
       (signoff/zamlo.limits.toml) are locked and they are of kind models.
     - A configuration of kind analog that includes no locked file passes
       the lock check with the note "its limits are its own", as a run of
       ``signoff run --only lock`` on a scratch copy showed in the review. A locked file is
       required only for a configuration of the same name. The core's row
       was later locked in signoff/core.limits.toml, so its limit is the
       specification's and not the project's own.
   * - X2
     - Dropping the project's own rule script (R14) drops a requirement. A
       script that only prints the largest tie distance and the least space
       beside a wide line would meet it without judging.
     - Sign-off's drc item runs the kit's deck with both rules on the same
       GDS, and the project writes no runner, parser, judge or test of what
       that command checks. A script that measures the same two rules repeats
       that check whether it prints or judges. The layout fault on drc shows
       that the rule is held.

5 Items found sound
-------------------

The following items were worked by hand in the same review and found sound.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Item
     - Result
   * - Power at tt
     - 4.24 mW
   * - Loop-gain error at 1 kHz
     - about 0.02%
   * - Slew rate
     - 48 V/us against 0.39 V/us needed
   * - Pole of the feedback node
     - 90 MHz to 130 MHz
   * - Offset sigma from the mismatch coefficients of the PDK
     - near 0.5 mV
   * - Polarity through the two inverting stages and the follower
     - negative feedback
   * - Port lists between cells
     - consistent
   * - Headroom of stage 1
     - sufficient
   * - State of the channel during the supply ramp
     - sound
   * - CI time on 8 cores
     - within budget

The CI time on 2 cores depends on the size of the extracted core and must be
measured.

6 Fourth review: the drawn core, the model and the stretch plan
---------------------------------------------------------------

The drawn core, the model and the datasheet were read against runs outside
the project (points off the grid, a long transient at 1 kHz, a wide noise
spectrum, 100 mismatch samples at skew and the slips of the table above), and
the stretch plan was read against the specification and the as-built
project. No binding row was missed at any of those points. The following
table gives each accepted finding, its fix and the test or run that covers
it in this project.

.. list-table::
   :header-rows: 1
   :widths: 5 37 12 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - Rz at ten times its length read 4° to 33° of phase margin and 0%
       overshoot, because the step bench's 10 ns edges did not excite the
       loop's ring near 70 MHz (37% overshoot at tt with 1 ns edges).
     - Serious, the step row was blind to a ringing loop
     - The step bench drives 1 ns edges with a 0.5 ns ceiling on the time
       step over a 3 us record (Zamlo design failures, section 10). The
       slip is kept as the planted fault rz_long.
     - step_overshoot at every locked corner; the fault rz_long (fails
       step_overshoot)
   * - R21
     - The model's THD at 1 kHz read -108.4 dBc at tt against -102.5 dBc
       from a long transient of the transistors, so the model lacks a
       mechanism of the transistors at low frequency.
     - Moderate, a model-only record is optimistic
     - The record gives the transistors' own THD at 1 kHz at tt from a
       long transient: -105.3 dBc (HD2 -105.9 dBc, HD3 -114.2 dBc) against
       the model's -113.9 dBc. Reruns with the divider, the follower or
       both made ideal, and with the channel turned inverting, put most of
       HD2 in the core: its response to the input's common mode
       (-116.2 dBc) and the curvature from the pair to o2 (-114.6 dBc).
       The model holds neither, and the difference is stated beside the
       record rather than modelled.
     - ``make model-thd1k``, which records the transistors' own THD at
       1 kHz at tt beside the model's (doc/model_records.rst)
   * - R22
     - The datasheet put the extracted core's lower offset sigma down to
       fingers sharing one draw without a run that separated it.
     - Minor, a datasheet explanation
     - Separated on the resized core at skew with 100 samples: 0.218 mV on
       the schematic, 0.189 mV with every pair and mirror finger an
       instance of its own, 0.155 mV on the extracted core. The kit's model
       draws each instance's length once with a 3 nm sigma that does not
       scale with area, so all fingers of one unit share that draw. The
       drawn core supports 0.155 mV. The split copy and the extracted core
       differ by 1.95 standard errors, which sampling can just explain.
     - ``make offset-fingers`` at commit e24d442 (doc/offset_fingers.rst),
       seeds 1 to 100 in each view
   * - R23
     - The measurement package imported a post script for the THD
       settings.
     - Minor, structure
     - The settings (THD_FREQ, THD_PERIODS, THD_HARMONICS) live in
       scripts/zamlo/signals.py, and the THD post script, the model bench
       and the plots import them from there.
     - tests/test_posts.py and the model bench at every locked corner
   * - R24
     - The stretch plan's phase budget left out the mirror's pole-zero
       pair, which a 16 um mirror moves to about 7 MHz and 14 MHz, near the
       new crossover.
     - Serious, phase margin and overshoot
     - The budget of section 7 lists every pole and zero at the fast
       crossover. Rz is set at 1.16 times the bias resistor, which puts the
       zero near 1.2 times the crossover and cancels most of the doublet's
       lag.
     - phase_margin and step_overshoot at every locked corner and at every
       grid point (doc/crossings.rst)
   * - R25
     - A 16 um mirror at the old width raises its Vgs by about 0.29 V and
       leaves the pair about 0.30 V of Vsd at sf, bcs, 3.0 V, 85 C, where
       THD collapsed on the first circuit.
     - Serious, a binding row at a crossing
     - The mirror keeps its W/L (60 um / 16 um units), so its Vgs holds. The
       pair keeps 0.58 V there by ``op`` on the schematic.
     - the project's own row thd_skew_3v0 (thd at skew with vdd at 3.0 V)
       in signoff/zamlo.toml; the grid point sf, bcs, 3.0 V, 85 C
   * - R26
     - The resize breaks the stage2 faults, whose patches and the model
       twin's clean values belong to the old sizes.
     - Moderate, CI red
     - cc_tenth's patch is written against the 42 um Cc, and the twin's
       clean GBW and zero are measured again at tt on the resized core
       (84.6 MHz and 10.7 MHz). The model's fit refused the resized core
       until it carried the mirror's doublet (Zamlo design failures,
       section 11). Each kept slip was rerun under the rule of R9 (table
       below).
     - ``signoff run signoff/zamlo.toml`` on the resized core, faults item;
       ``make model-twin`` under cc_tenth reads a GBW 9.5 times the clean
       one, outside its window
   * - R27
     - A block script that draws its straps by hand would draw the start-up
       fault clean once the bias is drawn.
     - Moderate, CI red at the drawn blocks
     - Each block script takes every terminal's net from the netlist, as
       layout/core.py does.
     - The faults item of every configuration once the bias, follower and
       divider are drawn (their rows stand in signoff/pending until then)
   * - R28
     - The bias's, the follower's and the divider's locked rows had no
       configuration and no pending row.
     - Moderate, the pending list
     - The three rows stand in signoff/pending (bias:spec:startup,
       follower:spec:thd, divider:spec:gain_1k) until their
       configurations land.
     - ``make pending``, which CI prints
   * - R29
     - A trial with Rz at 220 um oscillated, and the crossing reader added
       180° to a phase of about +110° at the crossing and passed a margin
       of 290°.
     - Serious, the stability row could pass an unstable loop
     - scripts/zamlo/loop.py refuses a phase above 0° at the crossing as
       undecided, so the loop bench prints no figure and the row fails.
     - tests/test_loop.py (an unstable pole pair that reads about +85° at
       the crossing must be refused); the own check rz_long_undecided,
       which finds the loop bench's refusal at tt on the faulted copy. The
       fault rz_long_margin stands in signoff/pending, because sign-off
       counts a row with no value as no catch (Zamlo design failures,
       section 13).

The stage2 slips below were rerun on the resized, extracted core, each by
``make cells layout`` and ``signoff sim signoff/zamlo.toml loop step`` at every
locked corner. Phase margin is given at -40 C and 85 C and overshoot at the
corner's own temperature. The limits are at least 55° and at most 15%.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - Slip in stage2
     - tt
     - slow
     - fast
     - skew
     - Overshoot (tt, slow, fast, skew)
   * - None (clean)
     - 84.1°, 78.2°
     - 86.2°, 80.6°
     - 81.8°, 75.6°
     - 81.7°, 75.5°
     - 1.1%, 0.3%, 2.7%, 2.7%
   * - Cc at 4.2 um by 42 um (a tenth of its area), kept as cc_tenth
     - -4.4°, -11.5°
     - 0.9°, -6.2°
     - -9.8°, -16.9°
     - -9.9°, -17.1°
     - 2.6%, 107%, -519%, 46% (the loop oscillates)
   * - Rz at 220 um in place of 22 um, kept as rz_long
     - undecided at both temperatures (phase +104° to +108° at the crossing)
     - undecided (+102° to +107°)
     - undecided (+106° to +109°)
     - undecided (+105° to +109°)
     - 30%, -356%, 117%, 429% (the loop oscillates)

Both slips miss their rows by far more than the 5° or 5 points that R9 asks
for. A negative overshoot is refused by sign-off as a figure that meets its
limit only by its sign.

7 Hand budget of the stretch design
-----------------------------------

The stretch design meets noise at 1 kHz of at most 22 nV/rtHz, THD of at
most -71.5 dBc and a phase margin of at least 60° at every grid point. The
budget below was worked by hand before any run of new sizes. It starts from
the operating points of the first circuit's schematic, read with ``op`` at
the points named (gm, cgg and node voltages of each device), and scales them
to the new sizes. The candidate sizes are the pair at four 260 um / 2 um
units a side, the mirror at two 60 um / 16 um units a side, Cc at 42 um
square and every current unchanged.

7.1 Noise at 1 kHz
~~~~~~~~~~~~~~~~~~

The worst grid point of the first circuit is ss, bcs, 3.6 V, 85 C
(31.3 nV/rtHz). Its groups were read with per-device ``.noise`` at ss, wcs,
3.0 V, 85 C (30.2 nV/rtHz in all). The pair's flicker noise referred to the
input falls as 1/(W L). The mirror's falls as (gm3/gm1)^2/(W3 L3). The
mirror keeps its W/L and current, so gm3 stays, while gm1 rises by about
1.1 as the wider pair moves deeper into moderate inversion. The following
table gives the groups.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - Group
     - First circuit (nV/rtHz)
     - Budget (nV/rtHz)
     - Scaling
   * - Pair
     - 23.4
     - 19.5
     - gate area 1.44 times, so 1/1.2
   * - Mirror
     - 18.7
     - 8.5
     - W3 L3 four times (1/2) and gm1 1.1 times
   * - Divider
     - 4.9
     - 4.9
     - unchanged, 1.21 kOhm Thevenin at wcs and 85 C
   * - The rest
     - below 0.3 each
     - 1.0
     - tail, second stage, follower and bias together
   * - Total (root sum of squares)
     - 30.2
     - 21.8
     - against the target of 22 and the stretch limit of 25

7.2 Phase at the crossover, fast, 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The fast corner at 85 C has the highest crossover. At that point the first
circuit's operating point gives gm1 = 1.68 mS (four units of 0.42 mS),
gm3 = 0.54 mS, 3.07 pF of mirror gate on d1, gm7 = 1.40 mS and
gm8 + gmb8 = 6.8 mS. Cc at bcs is 4.55 pF today (1.35 fF/um2). The same
method applied to the first circuit gives 82.2° against the 80.8° that
sign-off measured there, so it is trusted to a few degrees.

With the new sizes gm1 rises to about 1.95 mS (gm/ID from 7.8 to 9.0),
Cc falls to 2.39 pF at bcs, and the crossover scales from the measured
5.6 MHz by 1.16 x 1.90 to about 12.3 MHz. The mirror keeps gm3 but its
gate grows four times, so d1 holds about 12.7 pF. The pair's gate seen from
inn (half of Cgs, all of Cgb and the overlaps) grows to about 3.8 pF against
the divider's 905 Ohm at bcs and 85 C. The following table lists every pole
and zero at the new crossover. Rz is shown at two ratios to the bias
resistor RB (19 um of rppd, 4.98 kOhm at tt).

.. list-table::
   :header-rows: 1
   :widths: 30 22 16 16 16

   * - Term
     - Where
     - Rz/RB = 0.56 (11 um)
     - Rz/RB = 1.16 (22 um)
     - First circuit, 5.6 MHz
   * - Mirror pole and zero, gm3/C(d1) and twice that
     - 6.8 MHz and 13.6 MHz
     - -19.0°
     - -19.0°
     - -6.1° (25.5 and 51 MHz)
   * - Pole of inn, divider against the pair's gate
     - 46 MHz
     - -15.0°
     - -15.0°
     - -4.7° (68 MHz)
   * - Second pole, gm7 Cc / (C1 C2 + Cc (C1 + C2)), C1 0.5 pF, C2 0.4 pF
     - 227 MHz
     - -3.1°
     - -3.1°
     - -1.2° (267 MHz)
   * - Follower's output pole into 5 pF
     - 215 MHz
     - -3.3°
     - -3.3°
     - -1.5°
   * - Pole of Rz with C1
     - 122 MHz or 61 MHz
     - -5.8°
     - -11.4°
     - -1.2° (270 MHz)
   * - Zero, 1 / (Cc (Rz - 1/gm7))
     - 35 MHz or 14.7 MHz
     - +19.4°
     - +39.9°
     - +6.9° (46 MHz)
   * - Phase margin
     -
     - 63°
     - 78°
     - 82° (80.8° measured)

A zero at three times the crossover wins back only about 19°, while the
mirror's doublet and the pole of inn take 34° between them, so it leaves
about 3° above the 60° target, and less once the extraction adds to C1. The
zero near 1.2 times the crossover cancels most of that lag, and its Rz pole
stays above four times the crossover. Rz is therefore set at 1.16 times RB
(22 um of the same rppd), so Rz - 1/gm7 still scales with RB and the zero
tracks the crossover over the corners. The closed loop then holds a
doublet near the mirror's 7 MHz to 14 MHz, whose tail settles in tens of
nanoseconds.

7.3 THD at 100 kHz
~~~~~~~~~~~~~~~~~~

The HD2 of the follower's body effect is divided by the loop gain at
200 kHz, which scales with the crossover. The crossover rises about 2.0
times at fs, wcs, 3.6 V, 85 C, the first circuit's worst point
(-66.1 dBc), which gives about -72.1 dBc against the target of -71.5 dBc.

7.4 Pair headroom at sf, bcs, 3.0 V, 85 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair keeps Vsd = vin + Vsg(pair) - Vgs(mirror) on its diode side. The
first circuit's operating point there gives the tail at 2.056 V and d1 at
1.401 V, so at the input's low peak (0.85 V) the pair keeps 0.605 V. The
wider pair lowers Vsg by about n UT ln(1.44), 15 mV, and the mirror keeps
its W/L and so its Vgs. The budget is 0.59 V, well above the 0.34 V at
which the first circuit's THD recovered.

7.5 Power
~~~~~~~~~

Every current is unchanged, so power stays near 4.64 mW at tt, against the
5.4 mW allowed to the stretch design.

7.6 Budget against the runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sizes of this section were drawn and extracted, and the following
table sets the budget beside the runs on the extracted core. The grid
figures are from ``make crossings VIEW=extracted`` at commit 981dbfe
(doc/crossings.rst), the noise groups from ``make noise-groups`` at commit
640a521 (doc/noise_groups.rst), and the fitted poles and zeros from the
model bench at the fast corner at commit 50a33ee.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Figure
     - Budget
     - Run on the extracted core
   * - Noise at 1 kHz, worst grid point
     - 21.8 nV/rtHz
     - 21.5 nV/rtHz at ss, bcs, 3.6 V, 85 C (pair 19.4, mirror 8.3,
       divider 4.3, the rest below 0.3 each)
   * - Mirror pole, fast
     - 6.8 MHz
     - 6.7 MHz (fm of the model fit)
   * - Zero of Rz, fast
     - 14.7 MHz
     - 13.0 MHz (fz of the model fit)
   * - Phase margin, worst grid point
     - 78° at fast, 85 C
     - 74.9° at sf, bcs, 3.0 V, 85 C
   * - THD at 100 kHz, worst grid point
     - -72.1 dBc
     - -72.7 dBc at fs, wcs, 3.6 V, 85 C

8 The bias, the follower and the divider drawn
----------------------------------------------

The three remaining leaves are drawn by layout/bias.py, layout/follower.py
and layout/divider.py on the primitives of layout/drawing.py, which
layout/core.py shares, and each is signed off in a configuration of kind
analog of its own. The plan's care for each block (plan section 11) and the
findings R27 and R28 were checked against the drawings as follows. No
finding of this section changed the architecture, so no new review of the
plan was held.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Item
     - As drawn
     - Run or check
   * - R27, every net from the netlist
     - Each script takes every device's size and every terminal's net from
       build/xschem/BLOCK.spice and stops where the schematic and its
       floorplan disagree.
     - startup_drain, which moves MS3's drain to vbn, is caught on the drawn
       bias in signoff/bias.toml and signoff/zamlo.toml (40 us at every
       corner). The divider's script was also run on a netlist with R6 moved
       to net4 and R2 turned round, and LVS matched that netlist.
   * - R28, the pending rows
     - bias:spec:startup, follower:spec:thd and divider:spec:gain_1k stood
       in signoff/pending until their configurations passed, and left it
       then.
     - ``make pending``
   * - Bias, MN1 and MN2
     - The schematic holds MN2 as four 10 um / 1 um units (MN2A to MN2D)
       beside MN1 of the same size. They are drawn as one row, MN2A MN2B
       MN1 MN2C MN2D, with a dummy at each end.
     - lvs in signoff/bias.toml (13 devices, the dummies dropped as shorted)
   * - Bias, MP1 and MP2
     - Both are two 10 um / 1 um units in the schematic, drawn as MP1A MP2A
       MP2B MP1B with a dummy at each end.
     - lvs in signoff/bias.toml
   * - Bias, RB and start-up
     - RB lies under MN2's sources between two dummy rppd bodies, whose
       ends are both on the substrate ring. MS2 and MS3 sit 4 um beside the
       matched NMOS row and share its gate channel. MS1 (0.5 um by 100 um)
       runs along the top of an L-shaped n-well, whose leg holds the matched
       PMOS row, and the substrate ring sits under MS1 beside the leg. The
       first floorplan, with MS1 in a row of its own above both rings, left
       about 40 % of its 6,541 um2 empty, and the L-shaped one covers
       4,263 um2.
     - drc and lvs in signoff/bias.toml
   * - Follower, straps for 1 mA at 85 C
     - The limits are those of the SG13G2 process specification, section
       2.15 (Maximum Current Densities, 11 years at 105 C): Metal1 1 mA/um,
       Metal2 2 mA/um, 0.36 mA for a Metal1 line of 0.16 um to 0.36 um and
       0.4 mA a Via1 cut. The vdd, out and vss lanes are 2.83 um of Metal2
       (5.7 mA), and each PCell column carries at most 0.17 mA.
     - the script stops if a lane, its columns or its cuts fall short of
       1 mA
   * - Follower, one ring
     - M8 and M9 are one row in one ptap ring, the vss lane tied to it.
     - drc (LU.b) in signoff/follower.toml
   * - Divider, one row
     - The units are drawn in one orientation as dummy, R1 to R5, R10, R6
       to R9, dummy. Ten units have no middle one, so R10 sits half a pitch
       from their centroid, and a linear gradient g per pitch moves the
       ratio by 20 log10(1 + 0.5 g), about 4.34 g dB. 0.01 dB takes
       g = 2.3e-3 per 2 um pitch (1150 ppm/um), and a gradient of
       10 ppm/um moves the ratio by 0.0001 dB.
     - gain_1k in signoff/divider.toml; the dummies extract as rsil with
       every terminal on vss and are dropped by LVS

9 Power-down, rejection and the model's noise
---------------------------------------------

A power-down input, the supply and common-mode rejection and the model's
noise above the crossover were added to the drawn channel. The findings of
the review of that plan that bear on this step were met as the following
table gives.

.. list-table::
   :header-rows: 1
   :widths: 8 34 30 28

   * - Finding
     - Failing case
     - As built
     - Run or check
   * - R30
     - The model's input noise stayed at its white level above 1 MHz,
       while the transistors' rises, so integrated to the closed loop's
       bandwidth the model read about a third less noise.
     - The rise comes from the bias's noise on vbp and vbn, which reaches
       out through M6 and the follower's sink and rolls off near 3 MHz
       with the bias lines. The model adds a white noise at the second
       stage's input (en_stage2) with a pole of its own (fc_stage2), fitted
       from 100 kHz to 10 MHz with the divider's own noise taken out.
     - The row model_noise (the model's input noise integrated from 1 kHz
       to 10 MHz within 10 % of the transistors') at every locked corner;
       tests/test_model_noise.py.
   * - R33
     - The start-up cut driven from pdb in place of pd adds only MS1's
       current in power-down, and a dead bias rests at ref, out's final
       value, so a wake time read from out alone passes on a dead channel.
     - Each wake-up's reference current must end in the band of 10 uA to
       40 uA, or the wake time reads the window's length. The planted
       fault startup_cut_pdb was run against the startup row first. On the
       schematic at tt the bias then left its zero state on leakage alone
       in 18 us to 26 us, but the drawn bias starts on the supply ramp's
       coupling in 8.6 us to 10.5 us without its start-up branch, so the
       startup row does not see the slip (Zamlo design failures, section
       21). In power-down the slip leaves MS1's branch on, 0.29 uA to
       0.72 uA, which the row pd_leakage (at most 0.1 uA, against a clean
       figure of a few nA) catches.
     - The fault startup_cut_pdb on pd_leakage in signoff/zamlo.toml;
       tests/test_wake.py (a dead bias reads the window's length).
   * - R34
     - At wake-up M9 came on with the bias while M8 waited for o2, and
       out fell towards vss. At entry o2's fall coupled through Cc and drove
       o1 below vss.
     - MCL holds o1 at vss in power-down. M9's gate is the line vbf,
       joined to vbn by MSW once en has charged through MEP's 100 um
       channel, about 2 us after pd falls. Out read 0.014 V at wake-up
       without vbf (Zamlo design failures, section 16).
     - The rows wake, wake_excursion (stretch) and entry_o1 from three
       wake-ups in one record (after a supply ramp with pd held high, and
       with o1 forced to each rail), at every locked corner and both
       temperature ends.

10 The channel as one macro
---------------------------

The four drawn blocks are placed in one macro by layout/zamlo.py, which
writes zamlo_loop (fb and inn as two pins) and zamlo (fb joined to inn)
from one description, and a LEF of zamlo. The findings of the plan's review
that bear on this step were met as the following table gives.

.. list-table::
   :header-rows: 1
   :widths: 8 34 30 28

   * - Finding
     - Failing case
     - As built
     - Run or check
   * - R31
     - With the flat macro as the channel's cell, the model bench's decks,
       which instantiate opamp, the divider and the follower, stop on an
       unknown subcircuit. The model's closed loop included zamlo.spice
       above a wrapper named opamp, so a macro cell named zamlo_loop
       would make the model's loop the transistors (R18).
     - signoff/zamlo.toml lists zamlo_loop beside the four leaves. The
       model bench fits the model on the leaf extractions, joined in
       opamp.spice by the loads measured on the macro
       (scripts/macro_loads.py), and compares its closed loop with the
       macro's. The model's wrapper and channel are named zamlo_fit_opamp
       and zamlo_fit_channel, which no cell list holds, and each model run
       lists its netlist.
     - The rows model_bw and model_noise at every locked corner; the bench
       stops unless the run's listing holds the OSDI device at
       xdut.xo.nop (tests/test_model_wrapper.py); ``make signoff``
       checks the loads that opamp.spice states against the macro's
       extraction (scripts/macro_loads.py, tests/test_macro.py).
   * - R36
     - A supply ring sized for the typical 1.4 mA would be short at fast
       and 85 C, where the channel draws about 2.1 mA, and 2.2 mA with the
       load's peak.
     - The vdd strap runs along the channel on Metal4, 3 um wide, and
       rises to each block on Metal3 1.5 um wide. vss is a Metal3 rail
       3 um wide under the core, tied to the core's substrate ring in five
       places, and a 1.5 um Metal3 line up the right edge feeds the upper
       row. Section 2.15 of the SG13G2 process specification allows 2 mA/um
       in Metal2 to Metal5 and 0.4 mA a via, so every supply strap carries
       at least 3 mA and every via array in the supply paths at least
       3.6 mA (nine cuts).
     - The datasheet's section 7.1, with the cut counts read from the GDS;
       sign-off does not check electromigration.
   * - R38
     - An area target of 1.35 times the blocks did not fit the plan's
       floorplan.
     - The limit is 55,000 um2 and the goal 49,000 um2. The divider lies on
       its side above the follower, and the follower and the bias above
       the core, which the channel's straps separate from the upper row.
       The macro is 296.5 um by 161.0 um, 47,736 um2.
     - The goals zamlo.area_um2 (at most 55,000) and zamlo_area_goal_um2
       (at most 49,000) in signoff/macro.toml.


11 Hand budget of the chopped first stage
-----------------------------------------

The chopped mode adds CH1 at the pair's gates and CH2 between the first
stage's drain nodes (x and y) and the mirror, both NMOS switches driven by
two non-overlapping phases from clockgen, and resizes M7. The budget below
was worked by hand before any run of the new circuit. Its operating points
were read with ``op`` and per-device ``.noise`` on the flat schematic of
the signed-off channel at tt (3.3 V, 27 C) and at ss, ff and sf at both
supply ends, in /tmp outside the project. Each pair unit carries 40 uA at
tt (0.448 mS, gm/ID 11.2), so gm1 is 1.79 mS a side, and each mirror unit
80 uA (0.256 mS), so gm3 is 0.51 mS a side and the mirror's gates hold
11.9 pF on g. The candidate sizes are those of the plan's trial: CH1 four
NMOS of 10 um / 0.45 um, CH2 four of 2 um / 0.45 um, fch = 200 kHz.

11.1 Noise at 10 Hz and 1 kHz, chopped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 10 Hz the signed-off channel reads 232.6 nV/rtHz at tt, of which the
pair gives 222 and the mirror 69.5, nearly all flicker. The devices
outside the choppers give 1.50 (bias), 1.59 (M7), 0.92 (M6) and
1.12 nV/rtHz (tail) at 10 Hz, and 2.0, 2.2, 1.3 and 1.6 at sf, 3.6 V,
85 C. The tail is counted outside, because its residue at o1 follows the
drain-voltage imbalance, which keeps its sign across a swap. CH2's
thermal noise reaches the input through the mirror's gate, scaled by
gm3/gm1 = 0.29. The following table gives the groups at 10 Hz.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 32

   * - Group
     - tt (nV/rtHz)
     - sf, 3.6 V, 85 C (nV/rtHz)
     - Basis
   * - White floor (pair, mirror, divider)
     - 5.5
     - 6.0
     - noise_100k less its flicker residue (16 kHz corner)
   * - CH1, two switches in the input path
     - 2.6
     - 3.2
     - 4kT x 2R, R about 200 Ohm at tt and 250 Ohm at sf
   * - CH2, diode side
     - 1.6
     - 2.2
     - 0.29 x sqrt(4kTR), R about 2 kOhm at tt and 3 kOhm at sf
   * - Folded flicker of pair and mirror
     - 1.5
     - 1.6
     - 0.85 K/fch, K = S(10 Hz) x 10 Hz
   * - Flicker outside (bias, M7, M6, tail)
     - 2.6
     - 3.7
     - read at 10 Hz, falls tenfold by 1 kHz
   * - Total at 10 Hz
     - 7.0
     - 8.2
     - against 9 nV/rtHz
   * - Total at 1 kHz
     - 6.5
     - 7.4
     - the outside flicker at a tenth

11.2 Poles and zeros at the crossover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The switches carry no DC current, so they move no bias point, and each
adds a pole with the node that it isolates. The crossover is highest at
fast, 85 C (12.3 MHz in section 7.2). The following table gives the terms
that the switches add there, with C_x about 0.3 pF (four pair drains of
31 fF junction each, two mirror drains, overlaps and the switches'
junctions).

.. list-table::
   :header-rows: 1
   :widths: 40 24 16 20

   * - Term
     - Where
     - Phase at 12.3 MHz
     - Note
   * - Pole of inn, divider plus CH1 (about 1.2 kOhm) against 3.8 pF
     - 35 MHz (46 MHz without CH1)
     - -4.4°
     - replaces the -15.0° of section 7.2 by -19.4°
   * - CH2, output side, R2 C_x
     - 265 MHz
     - -2.7°
     - R2 about 2 kOhm
   * - CH2, diode side, R2 C_y in the mirror's half of the signal
     - 265 MHz
     - -1.3°
     - the mirror pole gm3/(C_g + C_y) stays at 6.3 MHz
   * - M7 at 18 um, gm7 down by 5%
     - second pole and zero of Rz
     - about -1°
     - Rz - 1/gm7 grows by 0.04 kOhm
   * - Total added
     -
     - about -9°
     - the plan's trial read -5° at tt

The worst phase margin on the grid is 74.9° today, so about 66° remains
against 55°.

11.3 Headroom and levels
~~~~~~~~~~~~~~~~~~~~~~~~

No switch carries DC current, so the pair's headroom at its binding
crossing (sf, bcs, 3.0 V, 85 C, section 7.4) is unchanged. The switches'
own overdrive binds at the lowest gate drive: CH1's nodes sit at 0.85 V to
0.95 V, so with its gate at 3.0 V and a threshold near 0.9 V with body
effect it keeps about 1.1 V. CH2's nodes sit at V(g), 1.09 V to 1.37 V
(ff, 3.0 V, -40 C to ss, 3.0 V, 85 C), so it keeps about 0.75 V at ss,
3.0 V, 85 C, where its resistance peaks.

11.4 Offsets and ripple
~~~~~~~~~~~~~~~~~~~~~~~

dV = V(o1) - V(g) reads -26 mV to -42 mV over the six points above. M7
carries 387 uA at tt with gm/ID of 3.45, so its Vgs rises by ID/gm x
ln(W0/W), and 18 um in place of 20 um raises it by about 30 mV. dV then
lies within about +-10 mV over the corners. The following table gives the
mean offset's terms at 250 kHz.

.. list-table::
   :header-rows: 1
   :widths: 40 18 42

   * - Term
     - Budget (uV)
     - Basis
   * - Systematic, dV/A1
     - 12
     - 1 uV per mV of dV, from the model's fitted vos of 31 uV to 45 uV
   * - Switched charge, 2 fch C_x dV / gm1, doubled by the mirror
     - 2
     - C_x 0.3 pF, dV 10 mV
   * - CH1's charge split between inp (100 Ohm) and inn (900 Ohm)
     - 10
     - the trial's slope with CH1's width, 8 uV per 10 um at 200 kHz
   * - Total
     - 24
     - against 60 uV

The mismatch offset is chopped, so its sigma falls from 254 uV (schematic,
the trial's ten samples) by the factor of about 70 that the trial read, to
about 4 uV against 10 uV. The ripple is set by the swap spikes, C_x dV/Cc
and the switches' charge on o1 (R39). The trial read 40 mVpp at
dV = -32 mV, and a smaller dV can only lower it.

11.5 Clock generator
~~~~~~~~~~~~~~~~~~~~

Each phase drives two CH1 gates (4.5 um2 each at 4.66 fF/um2) and two CH2
gates (0.9 um2 each), about 60 fF with overlaps and wiring, and the plan
asks for slow edges, so a final inverter sourcing about 10 uA gives edges
near 20 ns at tt. The non-overlap must be at least 2 ns at fast, where the
gates are quickest, and the two phases' widths must agree within 0.5% of
the period (25 ns at 200 kHz), which a symmetric cross-coupled NOR pair
holds by construction. Both phases together move about 0.7 pC a period,
0.14 uA at 200 kHz.

12 The chopped mode as built
----------------------------

The chopped first stage was built on the schematic beside the signed-off
core, as netlist/core_chop.spice over the xschem leaves stage1_chop, chop1
(CH1), chop2 (CH2), stage2_chop and clockgen, and netlist/chop.spice joins
it to the bias, the follower and the divider. signoff/chopped.toml runs
the specification's rows on the channel with clk held low (p1 on) and the
chopped mode's own rows on the channel with the clock running. The
findings of the plan's review that bear on this step were met as the
following table gives. Every figure is from ``signoff run
signoff/chopped.toml`` on the schematic at commit dbaf5c7, and the noise
estimates from ``signoff sim signoff/chopped.toml chop_noise`` at commit
01562fc.

.. list-table::
   :header-rows: 1
   :widths: 8 32 32 28

   * - Finding
     - Failing case
     - As built
     - Run or check
   * - R32
     - Both sides of CH2 keep their levels, so dV/A1 passes the choppers
       and each swap draws C_x dV from o1.
     - M7 is 18 um in place of 20 um, which raises its Vgs by about
       30 mV. dV reads -15.7 mV to +9.9 mV over the locked corners and
       ss, 3.0 V, 85 C and ff, 3.0 V, -40 C (-1.7 mV at tt), against
       -26 mV to -42 mV before.
     - offset_mean_chop, -31.9 uV at worst (slow, 250 kHz), and
       ripple_chop, 32.7 mVpp at worst over 30 samples at tt.
   * - R35
     - A running clock would charge the switches' gates in power-down.
     - pd is the third input of both of clockgen's set gates and of the
       gate that clk drives first, so no node charged from vdd moves in
       power-down.
     - pd_current with clk at 250 kHz, 7.6 nA at worst (fast).
   * - R37
     - The switches' resistance peaks at ss, 3.0 V, 85 C, at their own
       node's level.
     - CH1 was read at 0.95 V and CH2 at the mirror's 1.37 V, each with
       its gate at 3.0 V: 314 Ohm for CH1 at 10 um, so it was widened to
       11 um (285 Ohm), and 2.5 kOhm for CH2 at 2 um (doc/failures.rst,
       section 27).
     - phase_margin with the clock held, 66.4° at worst (skew, 85 C),
       and the noise rows of the chopped mode.
   * - R39
     - CH2's channel charge lands on o1 at every swap.
     - CH2 stays at 2 um / 0.45 um, clockgen's phases do not overlap
       (6.8 ns to 7.1 ns) and their edges are 13 ns to 19 ns.
     - ripple_chop and clock_nonoverlap.
   * - R40
     - A CH1 wide enough for 70 Ohm injects too much charge.
     - CH1's budget is 300 Ohm, met by 11 um.
     - noise_1k_chop, offset_mean_chop and ripple_chop.

The following table sets the hand budget of section 11 beside the runs.

.. list-table::
   :header-rows: 1
   :widths: 40 24 36

   * - Figure
     - Budget
     - Run on the schematic
   * - Phase margin lost to the switches, worst
     - about 9°, leaving 66°
     - 66.4° at skew, 85 C (the signed-off extraction reads 74.9° at
       worst on the grid)
   * - Mean offset, chopped, worst
     - 24 uV at 250 kHz
     - -31.9 uV at slow, 250 kHz, where dV is -15.7 mV
   * - Offset sigma, chopped, tt
     - about 4 uV
     - 3.30 uV over 30 samples, against 203 uV unchopped
   * - Ripple, tt
     - below the trial's 40 mVpp
     - 22.8 mVpp to 32.7 mVpp over 30 samples
   * - CH2's thermal noise at the input, tt
     - 1.6 nV/rtHz, through the mirror's gate
     - 0.006 nV/rtHz. The diode loop holds V(g) at the pair's current,
       so a voltage in series with the diode side moves only y. The
       budget overstated it
   * - Noise at 10 Hz, chopped (estimate)
     - 7.0 nV/rtHz at tt, 8.2 nV/rtHz at sf, 85 C
     - 6.87 nV/rtHz at tt, 7.88 nV/rtHz at skew
   * - Noise at 1 kHz, chopped (estimate)
     - 6.5 nV/rtHz at tt, 7.4 nV/rtHz at sf, 85 C
     - 6.48 nV/rtHz at tt, 7.04 nV/rtHz at skew
