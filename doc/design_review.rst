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
     - the planted Cc fault (must fail phase_margin), landing with the model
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

The crossing ff, 3.0 V, 85 C and the planted Cc fault are not built yet.
Both stand in signoff/pending.

3 Rejected finding
------------------

One finding was rejected. The following table gives its claim and the reason.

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
       required only for a configuration of the same name. The configuration
       of the core keeps its own row, unlocked.

4 Items found sound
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
