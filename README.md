# Zamlo

Zamlo is a low-noise, non-inverting gain-of-10 amplifier channel for the analog front end of a sensor interface chip, in IHP SG13G2 with sg13_hv devices. It lifts a single-ended sensor signal before the chip's converter, runs from 3.0 V to 3.6 V and from -40 C to 85 C, and drives 10 kOhm in parallel with 5 pF. The input, the output, the divider's return and the load's return sit at 0.9 V (vcm), which the bench supplies. ref, the divider's return, must be driven from 8 Ohm or less, since its source impedance adds to the divider's lower 1 kOhm unit (datasheet, section 4).

The op-amp is the classic two-stage CMOS op-amp with a source-follower buffer, carried from its 1 um original to SG13G2. A PMOS pair in moderate inversion, sized for low 1/f noise, drives an NMOS mirror. An NMOS common-source stage with a PMOS load follows, compensated by a 2.65 pF cap_cmim in series with a rppd nulling resistor at 1.16 times the bias resistor. An NMOS follower with its bulk at ground drives the output. Ten matched 1 kOhm rsil units close the loop with a feedback factor of 0.1, and a constant-gm beta multiplier in the same rppd as the nulling resistor biases every stage, so the zero tracks 1/gm of the second stage.

A pin pd, rail to rail (held at vss to run, driven to vdd to stop), turns every current off, to a few nA of leakage, and out then rests at ref through the divider. pd drives NMOS pull-downs directly, so the channel starts to turn off once pd passes an NMOS threshold, far below half the supply. When pd falls the channel wakes within about 4 us, with out kept within 0.4 V to 1.4 V.

The channel is delivered as one drawn macro, zamlo, of 296.5 um by 161.0 um (47,736 um2) with its pins vdd, vss, inp, out, ref and pd on metal at its edges, and a LEF abstract.

A chopped mode for the 1/f noise and the offset of a sensor front end is built as a first cut on the schematic, in the cell zamlo_chop with a clock input clk (section 2.6). It is not yet drawn or placed in the macro.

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

   pd ---> bias (vbp to vdd, vbn and the start-up branch off)
           core (o1 to vss), follower (o2 and M9's gate line vbf to vss)
```

The cells are listed in the following table. bias, stage2, follower and divider are xschem sheets kept by hand. The stage1 sheet is typed out by xschem/gen/stage1.py (`make schematics`), since its pair, mirror and dummies are regular units; the script is committed beside its output and a test holds the committed sheet to it. core, opamp, zamlo_loop (netlist/macro.spice) and zamlo are hand-written SPICE above the leaves. Every leaf block is also drawn, by layout/bias.py, core.py, follower.py and divider.py on the shared primitives of layout/drawing.py, and layout/zamlo.py places the four drawn blocks in the macro and draws the straps between them. The macro's schematics are flat netlists typed out from netlist/macro.spice by scripts/flat_netlist.py, so that an inner node has one name in every view (xc_o1, the core's o1). Sign-off simulates the macro's flat extraction wherever the channel appears, and the four leaf extractions where a deck instantiates a block alone (the model bench).

| Cell | Source | Ports |
|---|---|---|
| bias | xschem/bias.sch, by hand; drawn by layout/bias.py | vdd vss vbp vbn pd |
| stage1 | xschem/stage1.sch, typed out by xschem/gen/stage1.py | vdd vss inp inn vbp o1 |
| stage2 | xschem/stage2.sch, by hand | vdd vss o1 vbp o2 pd |
| follower | xschem/follower.sch, by hand; drawn by layout/follower.py | vdd vss o2 vbn out pd |
| divider | xschem/divider.sch, by hand; drawn by layout/divider.py | out fb ref vss |
| core | netlist/core.spice; drawn by layout/core.py | vdd vss inp inn vbp o2 pd |
| opamp | netlist/opamp.spice | vdd vss inp inn out pd |
| zamlo_loop | netlist/macro.spice, flattened by scripts/flat_netlist.py; drawn by layout/zamlo.py | vdd vss inp inn fb out ref pd |
| zamlo | netlist/zamlo.spice (zamlo_loop with fb joined to inn), flattened likewise; drawn by layout/zamlo.py, with build/lef/zamlo.lef | vdd vss inp out ref pd |
| stage1_chop | xschem/stage1_chop.sch, typed out by xschem/gen/chop.py | vdd vss ga gb vbp x y g |
| chop1, chop2 | xschem/chop1.sch and chop2.sch (CH1 and CH2), typed out by xschem/gen/chop.py | vss inp inn ga gb p1 p2; vss x y g o1 p1 p2 |
| stage2_chop | xschem/stage2_chop.sch, by hand (stage2 with M7 at 18 um) | vdd vss o1 vbp o2 pd |
| clockgen | xschem/clockgen.sch, typed out by xschem/gen/clockgen.py | vdd vss clk pd p1 p2 |
| core_chop | netlist/core_chop.spice | vdd vss inp inn vbp o2 pd p1 p2 |
| zamlo_chop_loop, zamlo_chop | netlist/chop.spice, flattened by scripts/flat_netlist.py, which also writes the same channel with clk held at vss as build/cells/chop/zamlo_loop.spice | vdd vss inp inn fb out ref pd clk; vdd vss inp out ref pd clk |

## 2 Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every figure with its typical and worst values, the model's parameters at each corner and the typical curves. Every transistor row below runs on the flat extraction of the drawn macro (capacitance only), which holds the four drawn blocks and the wiring between them, and the model rows compare the Verilog-A model, fitted on the four leaf extractions, with the macro. The figures come from `.ci/run` on 2026-12-26 at commit fc0874d, in a clean clone with an empty HOME, whose `make check` ran `signoff run` on every configuration in signoff/. "Worst" is the worst value over the four locked corners tt (tt, 3.3 V, 27 C), slow (ss, wcs passives, 3.0 V, -40 C), fast (ff, bcs, 3.6 V, 85 C) and skew (sf, bcs, 3.6 V, 85 C), with both temperature ends at every corner where the row asks for them. The rows below the specification's are the project's own and are not locked.

| Row | Limit | Worst | Unit | Where | View | Status |
|---|---|---|---|---|---|---|
| Closed-loop gain at 1 kHz | 19.9 to 20.1 | 19.999 | dB | skew | macro | met |
| Loop phase margin, feedback factor 0.1 | at least 55 | 75.4 | deg | skew, 85 C | macro | met |
| Overshoot of a small output step | at most 15 | 2.58 | % | fast | macro | met |
| Input-referred noise at 100 kHz | at most 10 | 7.43 | nV/rtHz | slow, 85 C | macro | met |
| Input-referred noise at 1 kHz | at most 40 | 20.9 | nV/rtHz | slow, 85 C | macro | met |
| Input-referred noise at 1 kHz, stretch | at most 25 | 20.9 | nV/rtHz | slow, 85 C | macro | met (stretch) |
| THD, 1 Vpp at 100 kHz, rated load | at most -60 | -73.8 | dBc | slow, 85 C | macro | met |
| THD, stretch | at most -70 | -73.8 | dBc | slow, 85 C | macro | met (stretch) |
| Input offset sigma, untrimmed, 30 samples | at most 2 | 0.187 | mV | tt | macro | met |
| Supply power | at most 6 | 4.64 | mW | tt | macro | met |
| Bias start-up after a 10 us supply ramp | at most 20 | 10.06 | us | slow, -40 C | macro | met |
| Whole channel from a supply ramp, 10 kHz, gain at tt | 19.9 to 20.1 | 19.999 | dB | tt | macro | met |
| The same at every corner | 19.9 to 20.1 | 19.998 | dB | fast | macro | met |
| Model against transistors, closed-loop bandwidth | at most 10 | 4.12 | % | skew | model on the leaf extractions against the macro | met |
| THD at skew with the supply at 3.0 V | at most -60 | -77.2 | dBc | skew, 3.0 V | macro | met |
| Supply current with pd high (pd_current) | at most 1 | 0.0048 | uA | fast, 85 C | macro | met |
| The same against a current path left on (pd_leakage) | at most 0.1 | 0.0048 | uA | fast, 85 C | macro | met |
| Wake-up, pd's fall to out within 1 mV of its final value | at most 20 | 4.12 | us | slow, 85 C | macro | met |
| Largest distance of out from 0.9 V during a wake-up, stretch | at most 0.5 | 0.257 | V | fast, -40 C | macro | met (stretch) |
| Lowest o1 within 5 us of pd's rise | at least -0.1 | -0.044 | V | skew, 85 C | macro | met |
| Supply rejection at 1 kHz, input-referred | at least 80 | 96.9 | dB | fast | macro | met |
| Common-mode rejection of the op-amp at 1 kHz | at least 80 | 88.9 | dB | skew | macro | met |
| Model against transistors, input noise integrated from 1 kHz to 10 MHz | at most 10 | 0.94 | % | skew | model on the leaf extractions against the macro | met |

signoff/bias.toml, core.toml, divider.toml, follower.toml and macro.toml ended SIGNOFF PASS in that run, and signoff/zamlo.toml ended SIGNOFF OPEN: every row passed, and the one item that failed is the fault rz_long_margin, which stands in signoff/pending (see below). `.ci/run` at commit 0122370 on 2026-12-26 gave the same verdicts, and signoff/chopped.toml ended SIGNOFF OPEN with every row passed but model_bw, which stands in signoff/pending. The stretch rows gate nothing and are met at every locked corner. The offset sigma reads 0.187 mV on the macro where the four extracted blocks read 0.161 mV: the flat macro holds its devices in another order and under other names, so with the same seeds the 30 samples are other draws, and a 30-sample sigma has a spread of about 13 %. The planted faults and what caught them in that run are given in the following table.

| Fault | Patch | Caught by | Figure under the fault |
|---|---|---|---|
| startup_drain | tests/faults/startup_drain.patch, the start-up branch's drain on the wrong node, which the bias's drawing follows | startup, in zamlo.toml and in bias.toml | 40 us (the record's length, a dead bias) at every corner |
| startup_cut_pdb | tests/faults/startup_cut_pdb.patch, the start-up cut driven from pdb in place of pd | pd_leakage | 0.29 uA to 0.72 uA in power-down, from MS1's branch left on; the drawn bias still starts on the supply ramp, so the startup row does not see the slip (doc/failures.rst, section 21) |
| cc_tenth | tests/faults/cc_tenth.patch, Cc drawn at a tenth of its area | phase_margin | -19.1 deg to -1.0 deg |
| cc_tenth_model | the same patch | the model bench at tt (`make model-twin`) | GBW 9.58 times the clean 84.6 MHz, zero in the right half plane |
| rz_long | tests/faults/rz_long.patch, Rz at ten times its length | step_overshoot | 53.5 % at slow; 3.5 % at tt and 0.2 % at fast, and at skew the loop oscillates and reads -104 %, a figure that sign-off refuses as meeting its limit by sign alone |
| rz_long_undecided | the same patch | the loop bench at tt (an own check) | the phase at the crossing (+111.1 deg at -40 C, +108.2 deg at 85 C) refused as undecided |
| rz_long_margin | the same patch | not caught as sign-off counts a catch | phase_margin has no value at any corner, and sign-off counts a row with no value as no catch |
| core_no_ties | tests/faults/core_no_ties.patch, the substrate ties left out | drc in signoff/core.toml | 8 LU.b errors |
| macro_o2_open | tests/faults/macro_o2_open.patch, the macro's o2 strap cut short below the follower | lvs in signoff/macro.toml | 21 nets in the layout against 20 in the schematic, o2 split in two |
| chop_ch1_phase | tests/faults/chop_ch1_phase.patch, CH1's gates tied to the held clock's levels, so the signal is inverted in every p2 phase | gain_chop in signoff/chopped.toml | 14.04 dB to 14.26 dB at the four corners |

signoff/pending, the list of unmet figures and parts not built, holds the fault rz_long_margin, with a reason that starts with 'tool:' (doc/failures.rst, section 13), the row model_bw of signoff/chopped.toml, three rows of the chopped mode (section 2.6: its mismatch rows at slow, fast and skew, which sign-off runs at tt only, its parts not yet drawn, and the whole 20 ms record of its noise cross-check), and the time of `.ci/run` (section 4).

### 2.1 Drawn blocks

Each leaf block is drawn by its own script in layout/ from the kit's PCells, reading every size and every terminal's net from its netlisted schematic, and is signed off alone in a configuration of kind analog: DRC on the kit's whole deck (density and antenna rules not run), LVS, capacitance extraction, and one row on its extraction with the other three blocks from their schematics, joined through netlist/blocks.spice with the wire loads measured on the macro. The following table gives each block's area and wiring capacitance (sign-off's figures BLOCK.area_um2 and BLOCK.wiring_fF) and its row, from the same run. The four blocks are placed in the macro of section 2.2, whose own figures close the table.

| Block | Configuration | Area (um2) | Wiring (fF) | Row | Worst | Verdict |
|---|---|---|---|---|---|---|
| core | signoff/core.toml | 26,867 | 1,738 | phase margin, at least 55 deg | 75.6 deg (skew, 85 C) | SIGNOFF PASS |
| bias | signoff/bias.toml | 4,263 | 138 | start-up, at most 20 us | 9.99 us (slow, -40 C) | SIGNOFF PASS |
| follower | signoff/follower.toml | 2,452 | 184 | THD, at most -60 dBc | -73.8 dBc (slow, 85 C) | SIGNOFF PASS |
| divider | signoff/divider.toml | 4,170 | 372 | gain at 1 kHz, 19.9 to 20.1 dB | 19.999 dB (skew) | SIGNOFF PASS |
| sum of the four | | 37,752 | 2,432 | | | |
| zamlo (macro) | signoff/macro.toml | 47,736 | 2,571 | channel from a supply ramp, gain at 10 kHz, 19.9 to 20.1 dB | 19.998 dB (fast) | SIGNOFF PASS |

The core's phase margin on its extraction, with the schematic bias, follower and divider, is given in the following table.

| Corner | Phase margin at -40 C (deg) | Phase margin at 85 C (deg) |
|---|---|---|
| tt | 84.23 | 78.35 |
| slow | 86.26 | 80.71 |
| fast | 81.88 | 75.76 |
| skew | 81.76 | 75.58 |

The matching of each block follows the plan: the pair in ABBA over BAAB and the mirror in C D D C, each with dummies; the bias's MN1 amid MN2's four units and MP1 and MP2 interleaved, with RB between two dummy resistors and the 100 um start-up PMOS apart; the follower in one ptap ring with straps sized for 1 mA at 85 C from the kit's current densities; the divider as one row of like units in one orientation with R10 at the centre and a dummy at each end. The power-down devices sit apart from the matched ones: in the bias a second substrate ring and an n-well leg under the start-up PMOS, which keep its bounding box; in the core the clamp MCL under M7 with an 11 um strap to o1, which adds 1.3 fF to o1's 250 fF; in the follower the delay's 100 um pull-up along the top in an n-well of its own, which sets the block's width and doubles its area. The datasheet's section 7 gives the details. The pictures are doc/core_layout.png, bias_layout.png, follower_layout.png and divider_layout.png, drawn from build/gds by `make layout-png`.

![Core layout](doc/core_layout.png)
![Bias layout](doc/bias_layout.png)
![Follower layout](doc/follower_layout.png)
<img src="doc/divider_layout.png" alt="Divider layout" height="450">

### 2.2 Macro

The channel is one drawn macro, zamlo, 296.5 um by 161.0 um (47,736 um2, 1.26 times its four blocks, against a limit of 55,000 um2 and a goal of 49,000 um2). layout/zamlo.py places the four block GDS as instances and draws the straps between their port shapes: the core along the bottom with its inputs on the left, the follower over the core's o2 trunk and the bias beside it, and the divider on its side above the follower with out and fb at its left end. A channel between the core and the upper row holds the straps along x on Metal4, and the drops run along y on Metal3. No strap crosses the pair, the mirror or o1, and inp and inn run side by side over equal lengths from the left edge. The script writes zamlo_loop (fb and inn as two pins) and zamlo (fb joined to inn) from one description, and the LEF abstract build/lef/zamlo.lef. signoff/macro.toml signs off zamlo alone: DRC on the kit's whole deck, LVS against the flat schematic, extraction, the LEF check, the area goals and the channel's gain from a supply ramp at every locked corner; its planted fault (tests/faults/macro_o2_open.patch, the o2 strap cut short) is caught by LVS. The supplies are sized for 2.2 mA from the kit's current densities (2 mA/um in Metal2 to Metal5 and 0.4 mA a via): every supply strap carries at least 3 mA and every via array in the supply paths at least 3.6 mA. The pins are given in the following table, with the LEF's coordinates from the lower left corner.

| Pin | Layer | Edge | Rectangle (um) |
|---|---|---|---|
| vdd | Metal4 | right | 295.5, 98.3 to 296.5, 101.3 |
| vss | Metal3 | bottom | 30.5, 0.0 to 50.5, 3.0 |
| inp | Metal3 | left | 0.0, 144.5 to 1.0, 145.5 |
| out | Metal4 | top | 8.13, 160.0 to 9.43, 161.0 |
| ref | Metal3 | top | 159.97, 160.0 to 160.97, 161.0 |
| pd | Metal4 | right | 295.5, 51.0 to 296.5, 52.0 |

Every row of the channel now runs on the flat extraction of zamlo_loop (the loop open between fb and inn), and the estimated wire loads of the netlists left that configuration; only the fb-to-inn strap of zamlo (about 10 um) stays estimated at 1 fF. The following table gives the load that the macro adds to each net between the blocks, the net's capacitance in the macro's extraction less what the leaf extractions already hold (`python3 scripts/macro_loads.py` after `signoff extract signoff/zamlo.toml`, on the layout of commit 100de23), against the old estimates. netlist/opamp.spice states these loads for the model bench, which joins the leaf extractions, and `make signoff` checks them against the macro.

| Net | Path | Estimate (fF) | Macro (fF) |
|---|---|---|---|
| vbp | bias to the core's load gates | 30 | 24.0 |
| vbn | bias to the follower's sink | 20 | 15.5 |
| o2 | core to the follower's gate | 15 | 6.1 |
| out | follower to the divider and the pin | 40 | 11.8 |
| inp | pin to the pair's gate track | 15 | 7.7 |
| inn | pin to the pair's gate track | 15 (with fb) | 7.8 |
| fb | divider to its pin | 15 (with inn) | 0.9 |

![Macro layout](doc/zamlo_layout.png)

### 2.3 Crossing grid and mismatch

Beyond the locked corners, the rows are run on a grid of every process corner (tt, ss, ff, sf, fs), both passive corners, both supply ends and both temperature ends (21 corners, 42 points), and mismatch of 30 fixed-seed samples at every locked corner. doc/crossings.rst holds every point, failures too, with the commit and date of each run. The following table gives the worst figure of each row over the grid, from `make crossings VIEW=extracted` on the macro's extraction and `make crossings` on its flat schematic, both at commit 07b91b9 on 2026-12-26 (4,608 s and 938 s, with at most two and one simulations at a time). Every row, the two stretch rows too, held at every point in both views. The power-down and rejection rows are not run on the grid.

| Row | Limit | Worst, schematic | Worst, macro | Where (macro) |
|---|---|---|---|---|
| gain_1k (dB) | 19.9 to 20.1 | 19.998 | 19.998 | ss, bcs, 3.0 V, 85 C |
| phase_margin (deg) | at least 55 | 73.96 | 74.86 | sf, bcs, 3.0 V, 85 C |
| step_overshoot (%) | at most 15 | 2.00 | 2.74 | ff, bcs, 3.0 V, 85 C |
| noise_100k (nV/rtHz) | at most 10 | 7.46 | 7.43 | ss, wcs, 3.0 V, 85 C |
| noise_1k (nV/rtHz) | at most 40 | 21.55 | 21.54 | ss, bcs, 3.6 V, 85 C |
| noise_1k_stretch (nV/rtHz) | at most 25 | 21.55 | 21.54 | ss, bcs, 3.6 V, 85 C |
| thd (dBc) | at most -60 | -72.75 | -72.85 | fs, wcs, 3.6 V, 85 C |
| thd_stretch (dBc) | at most -70 | -72.75 | -72.85 | fs, wcs, 3.6 V, 85 C |
| startup (us) | at most 20 | 9.99 | 10.06 | ss, wcs, 3.0 V, -40 C |
| function (dB) | 19.9 to 20.1 | 19.998 | 19.998 | ss, bcs, 3.0 V, 85 C |

At the worst point of the 1 kHz noise, one .noise run with every device's contribution gives the pair 19.4 nV/rtHz, the mirror 8.3 nV/rtHz and the divider 4.3 nV/rtHz, with every other group below 0.3 nV/rtHz (`make noise-groups` at commit b2eba7d on the macro's extraction, doc/noise_groups.rst).

The mismatch runs (`make mismatch VIEW=extracted` at commit 10bf3f0 and `make mismatch` at commit bfe64e5, the same circuit) gave an offset sigma of 0.187, 0.186, 0.187 and 0.185 mV on the macro's extraction and 0.148, 0.138, 0.160 and 0.160 mV on its flat schematic at tt, slow, fast and skew (limit at most 2 mV), and a closed-loop gain within its limits in every sample (worst 19.979 dB on the macro, skew). The four extracted blocks read 0.157 to 0.166 mV before the macro (commit 9202379). The seeds are the same, but the flat macro holds its devices in another order and under other names, so the samples are other draws, and a 30-sample sigma has a spread of about 13 %. A run of 100 fixed-seed samples at skew (`make offset-fingers` at commit 9dba296, doc/offset_fingers.rst) read 0.173 mV on the schematic, 0.182 mV on a copy of the schematic with every finger of the pair and the mirror an instance of its own, and 0.170 mV on the extracted macro, which differ by less than twice their standard errors.

### 2.4 Follower bulk

The follower's bulk is at ground, because an NMOS bulk at its source needs an isolated well that the kit does not offer. `make follower-whatif` runs the follower as built against a copy with its bulk on its source, on the schematic at the four locked corners and at -40 C, 27 C and 85 C, and doc/follower_whatif.rst holds every point of its run on 2026-12-25 at commit 2f2cfab. The following table gives the range of each cost over those points. The headroom is the rise of the o2 level that puts out at 1.4 V into the rated load and the divider.

| Figure | Bulk at ground | Bulk at source | Cost of the grounded bulk |
|---|---|---|---|
| o2 for out at 1.4 V, slow, 85 C (V) | 2.617 | 2.320 | 297 mV of headroom (259 mV to 297 mV over the points) |
| Follower gain at idle, tt, 27 C | 0.802 | 0.940 | 1.37 dB (1.29 dB to 1.46 dB) |
| Loop crossover, tt, 27 C (MHz) | 8.03 | 9.17 | 12% to 13% lower |
| Phase margin, tt, 27 C (deg) | 80.8 | 80.2 | 0.2 deg to 0.9 deg more margin as built |
| THD, tt, 27 C (dBc) | -75.7 | -83.3 | 6.0 dB to 7.9 dB |

The gain at 1 kHz moves by at most 0.0002 dB.

### 2.5 Curves

The curves below are drawn by `make plots` from `signoff sim sweeps/plots.toml` at tt on the four extracted blocks, on 2026-12-25 at commit 0cbf4cd (the circuit of this release, before the macro), and each names its run. They were not redrawn on the macro, whose rows at tt read within about 0.1 deg of phase margin and 0.02 % of overshoot of those blocks' in the sign-off runs. The loop, THD, rejection and wake-up curves come from the sign-off decks themselves, and the noise curve adds the model's spectrum from `make model-noise` at commit db5ac92. The rejection figures hold no mismatch, so they are the circuit's systematic rejection.

![Closed-loop response](doc/plots/closedloop.png)
![Loop gain](doc/plots/loop.png)
![Input-referred noise](doc/plots/noise.png)
![Output harmonics](doc/plots/thd.png)
![Step response](doc/plots/step.png)
![Start-up](doc/plots/startup.png)
![Supply and common-mode rejection](doc/plots/rejection.png)
![Power-down entry and wake-up](doc/plots/wake.png)

### 2.6 Chopped mode

The chopped mode is a first cut on the schematic beside the signed-off core. CH1 swaps the pair's gates between inp and inn, and CH2 swaps which of the pair's drain nodes joins the mirror's gate and which joins o1, so that the flicker noise and the offset of the pair and the mirror move to the chopping frequency fch while the signal keeps its sign. clockgen makes two non-overlapping phases from a 3.3 V clock at clk. A clock held at either level leaves one phase on, which is the unchopped mode, and pd holds both phases low. M7 is 18 um in place of 20 um, so that V(o1) meets the mirror's Vgs, because the offset that survives chopping scales with their difference. signoff/chopped.toml runs every row of the specification on the channel with clk held low, and the chopped mode's own rows with the clock running, at the four locked corners on the schematic. The following table gives the chopped mode's rows from `signoff run signoff/chopped.toml` at commit dbaf5c7 and the noise estimate from `signoff sim signoff/chopped.toml chop_noise` at commit 01562fc, at fch = 200 kHz unless stated. Sign-off takes a row's 30 samples at tt, so the offset sigma and the ripple at slow, fast and skew come from `signoff sim signoff/chopped.toml chop --corner NAME` at commit f32cf8c, outside CI, and stand in signoff/pending as not run there by the sign-off. The rows are the project's own and are not locked, and the datasheet's section 5.3 gives every corner.

| Row | Limit | tt | Worst | Unit | Where | Status |
|---|---|---|---|---|---|---|
| Noise at 10 Hz, estimate from .noise | at most 9 | 6.87 | 7.88 | nV/rtHz | skew | met on the schematic |
| Noise at 1 kHz, estimate from .noise | at most 9 | 6.48 | 7.04 | nV/rtHz | skew | met on the schematic |
| Mean offset, no mismatch, 100 kHz and 250 kHz | -60 to 60 | -22.3 | -31.9 | uV | slow, 250 kHz | met on the schematic |
| Offset sigma, 30 samples | at most 10 | 3.30 | 4.81 | uV | skew, outside CI | met on the schematic |
| Ripple at out with the swap spikes, worst sample | at most 50 | 32.7 | 33.9 | mVpp | slow, outside CI | met on the schematic |
| Gain at 10 kHz | 19.9 to 20.1 | 19.999 | 19.998 | dB | skew | met on the schematic |
| Mode change, running mean of out within 1 mV | at most 10 | 0 | 0 | us | every corner | met on the schematic |
| Supply current with pd high and clk at 250 kHz | at most 1 | 0.0008 | 0.0076 | uA | fast | met on the schematic |
| Least non-overlap of p1 and p2 | at least 2 | 6.78 | 6.78 | ns | tt | met on the schematic |
| Width error of p1 against p2 | at most 0.5 | 0.027 | 0.028 | % | slow, 250 kHz | met on the schematic |

With the clock held every row of the specification is met at every corner, the phase margin falls to 66.4 deg at worst (skew, 85 C), against 75.4 deg on the signed-off macro, and the offset sigma reads 0.203 mV against the chopped 3.30 uV of the same samples. The noise rows are estimates, because ngspice has no periodic noise analysis: one .noise run with the clock held is fitted, device group by device group, as a white floor and a flicker term, and the devices between the choppers are demodulated by the chopping square wave. `make chop-noise` holds the estimate against a 20 ms transient with a seeded source of the inside devices' spectrum (doc/chop_noise.rst). In its run at commit 0159b41 one of its eight pieces stopped 24 us short at a clock edge in clockgen, so the check failed; the first 15 ms gave 4.580 nV/rtHz against the estimate's 4.609 nV/rtHz for the inside devices at 0.5 kHz to 4 kHz, and a whole record stands in signoff/pending. `make chop-plot` draws the unchopped noise and the chopped estimate (doc/chop_noise.png). The output carries a ripple at fch and its harmonics, which the converter that follows must reject. The planted fault of this part ties CH1's gates to the held clock's levels, so that CH1 stops swapping while CH2 goes on, and gain_chop catches it. The model bench does not run in this configuration, because the Verilog-A model has no chopped first stage, so model_bw stands in signoff/pending for signoff/chopped.toml.

![Chopped noise estimate](doc/chop_noise.png)

## 3 Set-up and use

Two commands do all of the set-up on a fresh machine of this project's kind and then run the work. The first runs every bench of the channel once at the typical corner on the macro's extraction, in one `signoff sim` call on the machine's cores (the main job). It took 168 s on 8 cores at commit 44256c6, with the cells, layouts and model already built. The second builds everything, draws the four blocks and the macro, runs the tests and the sign-off on every configuration in signoff/, and prints signoff/pending.

```
bash scripts/setup.sh && make tt
bash scripts/setup.sh && make check
```

scripts/setup.sh makes a virtual environment in build/venv and installs into it the Python packages the project imports (numpy, matplotlib, pytest and docutils, from PyPI), so that it works with any python3 first on PATH, an externally managed one too; the Makefile puts build/venv/bin first on PATH. It then checks that the tools of the machine image are present: ngspice, OpenVAF, xschem, make, `signoff`, the IHP SG13G2 kit under $PDK_ROOT, and KLayout's Python module in $PYTHON_EXE. CI runs it with an empty HOME. CI runs `.ci/run`, which calls `bash scripts/setup.sh` and `make check`.

`signoff` is the project's sign-off tool and is needed to sign off. Its last line is the verdict, and only SIGNOFF PASS is signed off. After each configuration, scripts/check_runs.py checks what sign-off leaves to the project: that each row ran at each of its corners with that corner's models, supply and temperature, that every block is kit devices only (the extraction's own Cw, Rtie, Rfloat and Rsubstrate elements are accepted only in a cell with a layout key), and that each post script read a raw file written by its own run.

The other make targets are:

| Target | What it does |
|---|---|
| `cells` | xschem netlists and the cell files that sign-off reads, in build/cells |
| `schematics` | types out xschem/stage1.sch, clockgen.sch and the chopped first stage's sheets from their scripts in xschem/gen |
| `layout` | draws the bias, core, follower and divider into build/gds with KLayout ($PYTHON_EXE) from the kit's PCells, reading every size and net from the netlisted schematics, then the macro (zamlo_loop.gds, zamlo.gds) and its LEF (build/lef/zamlo.lef) |
| `layout-png` | redraws doc/BLOCK_layout.png of each block and doc/zamlo_layout.png of the macro from their GDS (outside CI) |
| `model` | compiles model/zamlo_opamp.va with OpenVAF into build/model/zamlo_opamp.osdi |
| `model-twin` | the model bench at tt with `ZAMLO_MODEL_TWIN=1`, which fails when the fitted GBW or zero leaves its window about the clean circuit's (the twin of the model-figure fault) |
| `model-noise`, `model-thd1k` | the model-only noise spectrum from 1 Hz to 10 MHz and THD at 1 kHz at every locked corner (outside CI), written to build/model/*.csv and doc/model_records.rst |
| `gmid` | gm/ID tables and the follower's threshold at 1.4 V source-to-bulk, in build/gmid |
| `test` | pytest |
| `signoff`, `pending` | sign-off of every configuration in signoff/, and the pending list |
| `crossings`, `mismatch` | the crossing grid and the mismatch runs (outside CI), written into doc/crossings.rst; `VIEW=extracted` runs them on the macro's extraction |
| `plots` | the datasheet curves on the extracted macro at tt (outside CI), drawn into doc/plots by scripts/plots.py with the model's noise from the record of `model-noise`, and the blocks' pictures by `layout-png`; `CORNER=slow` draws another locked corner |
| `noise-groups` | the input noise at 1 kHz by device group at one grid point on the macro's extraction (outside CI; `NOISE_POINT` and `NOISE_TEMP`, by default ss_bcs_3v6 and 85), written into doc/noise_groups.rst |
| `offset-fingers` | the offset sigma at skew with 100 samples on the schematic, on a copy with every pair and mirror finger an instance of its own, and on the macro's extraction (outside CI), written into doc/offset_fingers.rst |
| `follower-whatif` | the follower with its bulk at ground and at its source on the schematic at the four locked corners (outside CI), written into doc/follower_whatif.rst |
| `chop-noise` | the transient cross-check of the chopped noise estimate at tt on the flat schematic of zamlo_chop (outside CI): a 20 ms record in eight pieces of 2.5 ms, one ngspice thread each, written into doc/chop_noise.rst |
| `chop-plot` | the chopped noise estimate against the unchopped noise from 1 Hz to 100 kHz at tt (outside CI), drawn into doc/chop_noise.png |

## 4 Benches

Every bench is a plain ngspice deck in benches/ that includes netlist/opamp.spice and netlist/zamlo.spice, and sign-off supplies zamlo_loop, the macro's extraction. The input is fed from a source through 100 Ohm, and the output is loaded with 10 kOhm in parallel with 5 pF to vcm (benches/fixture.spice). The source and load are noiseless, so the noise figure is the channel's own. Each drawn block's configuration supplies that block alone, so its deck includes the other three from their schematics in build/cells and joins the four through netlist/blocks.spice, with the wire loads measured on the macro: benches/core_loop.sp (the core's loop gain), bias_startup.sp, follower_thd.sp and divider_gain.sp. These share their bodies with the channel's decks (loop_inject.spice, startup_run.spice, thd_run.spice and closedloop_run.spice), so a block's row runs the channel's bench. Only the start-up decks save the bias's nodes each under its own path, the flat macro's (xdut.xl.xb_nr) and the leaf bias's (xdut.xl.xo.xb.nr). The following table gives each bench's analysis and its wall time per run in the sign-off of section 2, measured from the write of the deck to the last write of its log with the other runs in parallel on 8 cores (`python3 scripts/bench_times.py`).

| Bench | Analysis | Runs | Time per run (s) | Total (s) |
|---|---|---|---|---|
| closedloop | .ac, gain of out over inp at 1 kHz | 4 corners | 1.53 to 2.18 | 7.8 |
| loop | .ac twice, voltage and current injection between fb and inn, return ratio in scripts/post_loop.py | 4 corners x 2 temperatures | 2.14 to 4.82 | 26.6 |
| step | .tran, 20 mV input step with 1 ns edges, time step at most 0.5 ns over a 3 us record | 4 corners | 31.32 to 37.22 | 133.4 |
| noise | .noise at 1 kHz and 100 kHz | 4 corners x 2 temperatures | 1.21 to 2.39 | 15.9 |
| thd | .tran, 7 periods at 5 ns steps, reltol 1e-4, harmonic fit in scripts/post_thd.py | 4 corners x 2 temperatures, and skew at 3.0 V | 62.59 to 67.96 | 592.0 |
| offset | .tran at idle, 30 mismatch samples at tt | 30 | 3.69 to 7.21 | 139.1 |
| power | .tran at idle, supply current averaged | tt | 4.07 | 4.1 |
| startup | .tran from 0 V with uic, 10 us supply ramp | 4 corners x 2 temperatures | 20.18 to 23.17 | 171.0 |
| wake | .tran over 165 us from a supply ramp with pd held high: three wake-ups (after the ramp, and with o1 forced to vdd and then to vss in power-down) and two entries, power-down current 20 us after each rise of pd, in scripts/post_wake.py | 4 corners x 2 temperatures | 86.47 to 93.76 | 720.3 |
| psrr | .ac twice, input and supply driven in turn, 100 Hz to 10 MHz | 4 corners | 2.14 to 3.49 | 11.8 |
| cmrr | .ac twice on the macro with the loop opened between fb and inn and closed for DC through 1 GH, inp alone and both inputs together | 4 corners | 2.40 to 3.31 | 12.0 |
| function | .tran from a supply ramp, 10 kHz sine, fundamentals in scripts/post_function.py | 4 corners | 50.07 to 52.44 | 203.9 |
| model | command bench scripts/model_bench.py: open loop, step, follower sweep, .noise from 10 Hz to 10 MHz and THD of the transistors, fits, then the model closed loop | 4 corners | 69.29 to 81.11 | 296.6 |

The model bench is a command bench: its decks include sign-off's header and netlist (the macro and the four leaf extractions) and nothing from build/cells, and it exits non-zero when a simulation or a fit fails. scripts/check_runs.py reads its header in place of a deck. The simulations of zamlo.toml's rows add up to 2,335 s of one core. The macro's extraction holds every finger as a device of its own and 2,571 fF of wiring capacitance, so each transient takes several times as long as on the schematic. In that run the rows of zamlo.toml took 330 s on 8 cores and its seven planted faults 683 s. The whole of `.ci/run` took 19 min 30 s (1,170 s) on 8 cores in a clean clone with an empty HOME, at commit fc0874d, with 364 tests passed. At commit 0122370, with the chopped configuration added, it took 54 min 19 s (3,259 s) in the same way, with 468 tests passed, which is over the 30 minutes that CI aims at, and signoff/pending lists it. In that run every bench run of zamlo.toml took 2.2 to 2.4 times as long as in the table above (thd 139.6 s to 154.8 s, wake 204.7 s to 226.9 s, step 66.1 s to 74.8 s, model 161.1 s to 163.1 s a run), though neither the channel nor its benches had changed. One step run at tt alone on the machine after that run, with nothing beside it, took 65.5 s (`signoff sim signoff/zamlo.toml step --corner tt` in the same clone), against 31.3 s to 37.2 s with seven runs beside it at fc0874d, so the machine ran each simulation at about half the earlier speed. Its rows took 770 s and its seven faults 1,638 s, against 330 s and 683 s before. signoff/chopped.toml took 350 s for its rows and 113 s for its fault. Later commits changed only documents and signoff/pending.

The divider's rsil units make noise in .noise: a single 1 kOhm unit gave 4.07 nV/rtHz at 27 C, which is 4kTR, in a deck outside sign-off. The start-up branch carries 0.42 uA to 0.50 uA once the bias runs, from an operating point at the three corners outside sign-off with the same device sizes, below the 1 uA that the plan allows. The wake bench holds each wake-up's final reference current to the same band and gives a wake-up outside it the window's length (25 us) as its wake time, which fails the row. The startup and offset benches read the reference current across the bias resistor and hold it to a band of 10 uA to 40 uA around its designed 21 uA. A sample with a dead bias prints no offset, so its run fails. A dead bias in the startup bench gets the record's length (40 us) as its start time, which fails the row.

## 5 Files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics, and in xschem/gen the scripts that type out stage1, clockgen and the chopped first stage's sheets |
| netlist/ | hand-written SPICE above the leaves |
| layout/ | drawing.py, the primitives that the block scripts share; bias.py, core.py, follower.py and divider.py, which draw the four blocks; zamlo.py, which draws the macro and its LEF; png.py, which draws their pictures |
| benches/ | ngspice decks, one for each bench of the sign-off, the bodies that they share, the drawn blocks' own decks, the decks of the datasheet curves (benches/plots) and the follower what-if deck (benches/whatif) |
| model/ | the Verilog-A model of the op-amp, zamlo_opamp.va |
| scripts/ | netlisting, gm/ID tables, post scripts, run checks, the crossing runs, the model bench and its records, and the measurement package scripts/zamlo |
| signoff/ | the sign-off configurations (zamlo.toml for the channel, macro.toml for the drawn macro, bias.toml, core.toml, follower.toml and divider.toml for the drawn blocks, and chopped.toml for the chopped mode on the schematic), the locked limits (byte-for-byte copies of all six) and the pending list |
| sweeps/ | the crossing grid, mismatch, finger-split offset, noise-group, plot and follower what-if configurations, outside signoff/ so that CI doesn't run them |
| tests/ | pytest cases, the decks and files that make their inputs (tests/cases) and the planted faults (tests/faults) |
| doc/ | the datasheet (datasheet.rst), the review of the plan (design_review.rst), the design failures met (failures.rst), the crossing and mismatch records (crossings.rst, generated by scripts/crossings.py), the model-only records (model_records.rst, generated by scripts/model_records.py), the follower what-if (follower_whatif.rst, generated by scripts/follower_whatif.py), the noise by device group (noise_groups.rst, generated by scripts/noise_groups.py), the offset by finger split (offset_fingers.rst, generated by scripts/offset_fingers.py), the datasheet curves (plots/, generated by scripts/plots.py) and the pictures of the drawn blocks (BLOCK_layout.png, generated by layout/png.py) |

Raw files, netlists, GDS, extraction output and sign-off logs are written under build/ and are never committed.
