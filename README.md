# Zamlo

Zamlo is a low-noise, non-inverting gain-of-10 amplifier channel for the analog front end of a sensor interface chip, in IHP SG13G2 with sg13_hv devices. It lifts a single-ended sensor signal before the chip's converter, runs from 3.0 V to 3.6 V and from -40 C to 85 C, and drives 10 kOhm in parallel with 5 pF. The input, the output, the divider's return and the load's return sit at 0.9 V (vcm), which the bench supplies.

The op-amp is the classic two-stage CMOS op-amp with a source-follower buffer, carried from its 1 um original to SG13G2. A PMOS pair in moderate inversion, sized for low 1/f noise, drives an NMOS mirror. An NMOS common-source stage with a PMOS load follows, compensated by a 5 pF cap_cmim in series with a rppd nulling resistor. An NMOS follower with its bulk at ground drives the output. Ten matched 1 kOhm rsil units close the loop with a feedback factor of 0.1, and a constant-gm beta multiplier in the same rppd as the nulling resistor biases every stage, so the zero tracks 1/gm of the second stage.

## 1 Block diagram

```
                     vdd
   bias ---vbp----+-------------+
  (beta mult.)    |             |
    |             |             |
    +---vbn------ | ----------- | ------------+
                  |             |             |
   inp ------> stage1 --o1--> stage2 --o2--> follower ---+--- out ---> 10 k || 5 pF to vcm
   inn ------>  pair,     Cc + Rz from o2 to o1          |
    ^           mirror                                   |
    |         +------------- core ---------+             |
    |                                                    |
    +------ fb ------ divider: 9 x 1 kOhm above, 1 x 1 kOhm below ---+
                           |
                          ref (vcm)
```

The cells are listed in the following table. Leaf cells are xschem schematics, and the levels above them are hand-written SPICE.

| Cell | Source | Ports |
|---|---|---|
| bias | xschem/bias.sch | vdd vss vbp vbn |
| stage1 | xschem/stage1.sch | vdd vss inp inn vbp o1 |
| stage2 | xschem/stage2.sch | vdd vss o1 vbp o2 |
| follower | xschem/follower.sch | vdd vss o2 vbn out |
| divider | xschem/divider.sch | out fb ref vss |
| core | netlist/core.spice | vdd vss inp inn vbp o2 |
| opamp | netlist/opamp.spice | vdd vss inp inn out |
| zamlo_loop | netlist/zamlo.spice | vdd vss inp inn fb out ref |
| zamlo | netlist/zamlo.spice | vdd vss inp out ref |

The sheets of bias, stage1, stage2 and follower are typed out by the scripts in xschem/gen (`make schematics`), and a test holds the committed sheets to them. The divider sheet is hand-written.

## 2 Results

The table below comes from `signoff run signoff/zamlo.toml` on 2026-12-25 (the run of the commit that carries this README). Every figure is from the schematic, simulated in ngspice with junction areas and estimated wire loads. Nothing is drawn or extracted yet. "Worst" is the worst value over the corners tt (3.3 V, 27 C), slow (ss, wcs, 3.0 V, -40 C) and fast (ff, bcs, 3.6 V, 85 C), with both temperature ends at every corner where the row asks for them.

| Row | Limit | Worst | Unit | Where | Status |
|---|---|---|---|---|---|
| Closed-loop gain at 1 kHz | 19.9 to 20.1 | 20.006 | dB | fast | met, schematic |
| Loop phase margin, feedback factor 0.1 | at least 55 | 82.0 | deg | fast, 85 C | met, schematic |
| Overshoot of a 200 mV output step | at most 15 | 0 | % | all | met, schematic |
| Input-referred noise at 100 kHz | at most 10 | 8.24 | nV/rtHz | slow, 85 C | met, schematic |
| Input-referred noise at 1 kHz | at most 40 | 30.2 | nV/rtHz | slow, 85 C | met, schematic |
| Input-referred noise at 1 kHz, stretch | at most 25 | 30.2 | nV/rtHz | slow, 85 C | missed (stretch, gates nothing) |
| THD, 1 Vpp at 100 kHz, rated load | at most -60 | -66.5 | dBc | slow, 85 C | met, schematic |
| THD, stretch | at most -70 | -66.5 | dBc | slow, 85 C | missed (stretch, gates nothing) |
| Input offset sigma, untrimmed, 30 samples | at most 2 | 0.30 | mV | tt | met, schematic |
| Supply power | at most 6 | 4.65 | mW | tt | met, schematic |
| Bias start-up after a 10 us supply ramp | at most 20 | 8.49 | us | fast, -40 C | met, schematic |
| Whole channel from a supply ramp, 10 kHz, gain at tt | 19.9 to 20.1 | 19.999 | dB | tt | met, schematic |
| The same at every corner | 19.9 to 20.1 | 20.006 | dB | fast | met, schematic |
| Model against transistors, closed-loop bandwidth | at most 10 | none | % | | pending, no model yet |

The verdict of that run is SIGNOFF OPEN: every check that failed stands in signoff/pending, which lists each unmet row and each part not built yet. The planted start-up fault (tests/faults/startup_drain.patch) is caught by the startup row.

## 3 Set-up and use

Two commands do all of the set-up on a fresh machine of this project's kind and then run the work. The first runs every bench of the channel once at the typical corner (the main job). The second builds everything, runs the tests and the sign-off on every configuration in signoff/, and prints signoff/pending.

```
bash scripts/setup.sh && make tt
bash scripts/setup.sh && make check
```

scripts/setup.sh installs the Python packages the project imports (numpy and pytest, from PyPI) and checks that the tools of the machine image are present: ngspice 45, xschem, make, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`. CI runs `.ci/run`, which calls the same two steps.

`signoff` is the project's sign-off tool and is needed to sign off. Its last line is the verdict, and only SIGNOFF PASS is signed off. After it, scripts/check_runs.py checks what sign-off of kind models leaves to the project: that each row ran at each of its corners with that corner's models, supply and temperature, that every block is kit devices only, and that each post script read a raw file written by its own run.

The other make targets are `cells` (xschem netlists and the cell files that sign-off reads, in build/cells), `gmid` (gm/ID tables and the follower's threshold at 1.4 V source-to-bulk, in build/gmid), `test` (pytest), `signoff` and `pending`.

## 4 Benches

Every bench is a plain ngspice deck in benches/ that includes netlist/opamp.spice and netlist/zamlo.spice. The input is fed from a source through 100 Ohm, and the output is loaded with 10 kOhm in parallel with 5 pF to vcm (benches/fixture.spice). The source and load are noiseless, so the noise figure is the channel's own. The following table gives each bench's analysis and its wall time per run in the sign-off of section 2, measured from the write of the deck to the last write of its log with the other runs in parallel on 8 cores (`python3 scripts/bench_times.py`).

| Bench | Analysis | Runs | Time per run (s) | Total (s) |
|---|---|---|---|---|
| closedloop | .ac, gain of out over inp at 1 kHz | 3 corners | 0.20 to 0.26 | 0.7 |
| loop | .ac twice, voltage and current injection between fb and inn, return ratio in scripts/post_loop.py | 3 corners x 2 temperatures | 0.22 to 0.33 | 1.6 |
| step | .tran, 20 mV input step | 3 corners | 1.93 to 2.10 | 6.0 |
| noise | .noise at 1 kHz and 100 kHz | 3 corners x 2 temperatures | 0.19 to 0.23 | 1.2 |
| thd | .tran, 7 periods at 5 ns steps, reltol 1e-4, harmonic fit in scripts/post_thd.py | 3 corners x 2 temperatures | 3.59 to 3.99 | 22.7 |
| offset | .tran at idle, 30 mismatch samples at tt | 30 | 0.31 to 0.36 | 9.7 |
| power | .tran at idle, supply current averaged | tt | 0.33 | 0.3 |
| startup | .tran from 0 V with uic, 10 us supply ramp | 3 corners x 2 temperatures | 1.25 to 1.30 | 7.6 |
| function | .tran from a supply ramp, 10 kHz sine, fundamentals in scripts/post_function.py | 3 corners | 2.68 to 2.70 | 8.1 |

The simulations add up to 58 s of one core, and the planted fault reruns the startup bench at its six corners. The whole of `.ci/run` took 26 s on 8 cores in a clean clone. On 2 cores the simulations alone would take about 30 s, so CI is expected to stay within a few minutes there.

The divider's rsil units make noise in .noise: a single 1 kOhm unit gave 4.07 nV/rtHz at 27 C, which is 4kTR, in a deck outside sign-off. The start-up branch carries 0.42 uA to 0.50 uA once the bias runs, from an operating point at the three corners outside sign-off with the same device sizes, below the 1 uA that the plan allows. The startup and offset benches read the reference current across the bias resistor and hold it to a band of 10 uA to 40 uA around its designed 21 uA. A sample with a dead bias prints no offset, so its run fails. A dead bias in the startup bench gets the record's length (40 us) as its start time, which fails the row.

## 5 Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics, and in xschem/gen the scripts that type out four of them |
| netlist/ | hand-written SPICE above the leaves |
| benches/ | ngspice decks, one for each bench of the sign-off |
| scripts/ | netlisting, gm/ID tables, post scripts, run checks and the measurement package scripts/zamlo |
| signoff/ | the sign-off configuration, the locked limits (a byte-for-byte copy) and the pending list |
| tests/ | pytest cases, the decks that make their raw inputs (tests/cases) and the planted fault (tests/faults) |
| doc/ | the review of the plan (design_review.rst) and the design failures met (failures.rst) |

Raw files, netlists and sign-off logs are written under build/ and are never committed.
