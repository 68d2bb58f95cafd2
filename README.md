# Ashfir

Ashfir is a 2B1Q transmit pulse-shaping filter for a two-wire line transceiver, on IHP SG13G2. It turns 80 kbaud quaternary symbols into a smoothed trapezoidal differential waveform for the line driver. Two ping-pong switched-capacitor banks build the staircase by charge redistribution at 1280 kHz, 16 steps a symbol, and an active-RC filter sums the banks and smooths the steps. Each pulse rises in eight steps, holds for eight and falls in eight, so successive symbols overlap for eight steps and sum. The main figure is pulse-shape error.

```
                  clk ──► clockgen ──► p1, p2 (OTA CMFB)
 sel_a[15:0], sign_a, rst_a ──► bank a: unitdrive, levelshift ─► array ─► OTA ──┐
 sel_b[15:0], sign_b, rst_b ──► bank b: unitdrive, levelshift ─► array ─► OTA ──┴─► filter ─► outp, outn
 bias (beta multiplier) ──► OTAs, op-amp          refp, refn, vcm ──► arrays, OTAs, filter
```

Every device is sg13_hv on a 3.0 to 3.6 V supply, except the input inverters of the unit drivers, level shifters and clock generator, which are sg13_lv on the 1.2 V logic supply (vddd). Each select has its own level shifter inside its unit driver, and the sign and reset of each bank have one each. A +-3 plateau is 1.2 V differential at the summed bank outputs and 1.5 V at outp, outn. The whole circuit has 601 transistors.

## Results

Every figure below comes from the clean-clone run of `.ci/run` (`signoff run` on each configuration in signoff/) that started at 21:03 on 22 December 2026 and took 3,916 s (about 65 minutes) on 8 cores, on commit b6d0794, with signoff ending SIGNOFF PASS for the array and for ashfir. The leaf cells are simulated from their xschem schematics, netlisted by make with junction areas and estimated wire loads, and the array from its extracted layout (capacitance only, without its wire estimates). The noise figure is an estimate: output noise from .noise with both banks holding a symbol, plus the kT/C of every bottom-plate move and reset release, because ngspice has no periodic noise analysis. doc/datasheet.md holds the same figures with the IP's description and plots.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Simulated on |
|---|---|---|---|---|---|---|
| shape error of the summed banks (dB) | at most -60 | -74.06 | -72.73 | -71.95 | -76.82 | transistors, extracted array |
| power, load included (mW) | at most 6 at tt | 4.22 | 2.89 | 3.87 | 4.63 | transistors, extracted array |
| clock image at 1280 kHz (dB) | at most -55 (stretch) | -68.4 | -71.5 | -71.9 | -64.8 | transistors, extracted array |
| worst plateau error (%) | at most 0.15 | 0.0026 | 0.0062 | 0.0047 | 0.0026 | transistors, extracted array |
| gain error of the +-3 plateau (%) | at most 2 | 0.455 | 0.450 | 0.484 | 0.423 | transistors, extracted array |
| worst plateau over 20 mismatch seeds (%) | at most 0.15 | 0.0566 (seed 9) | | | | transistors, extracted array |
| in-band SNR (dB) | at least 70 | 76.10 | 77.37 | 75.45 | 77.02 | transistors, estimate |
| OTA phase margin, worst of 16 cases (deg) | at least 60 | 82.7 | 87.7 | 86.5 | 77.3 | transistors |
| op-amp phase margin, differential (deg) | at least 60 | 95.9 | 97.2 | 97.2 | 94.8 | transistors |
| op-amp phase margin, common mode (deg) | at least 60 | 79.0 | 80.7 | 80.3 | 77.6 | transistors |
| bias start-up after a 1 us ramp (us) | at most 10 | 0.20 | 0.24 | 0.37 | 0.00 | transistors |
| bias start-up after a 1 ms ramp (us) | at most 10 | 0.00 | 0.00 | 0.00 | 0.00 | transistors |
| OTA loop gain drop, +-0.2 to +-0.6 V (%) | at most 5 (own row) | 0.59 | 0.94 | 3.11 | 0.43 | transistors |
| op-amp loop gain drop, 0 to +-0.75 V (%) | at most 5 (own row) | 2.29 | 3.01 | 2.36 | 2.41 | transistors |
| clock non-overlap gap (ns) | at least 5 (own row) | 9.41 | 9.45 | 14.21 | 5.77 | transistors |
| unit driver and level shifter delay (ns) | at most 50 (own row) | 3.79 | 5.46 | 7.06 | 2.38 | transistors |
| switch overlap in a unit driver (ns) | 0 (own row) | 0.00 | 0.00 | 0.00 | 0.00 | transistors |
| model against transistors, worst sample (% of peak) | at most 0.3 | 0.1215 |  |  |  | model and transistors |
| sequencer bench failures, reset unknowns | 0, 0 | 0, 0 | | | | Icarus |
| sequencer setup, hold slack (ns), slow and fast corners with 5% derate | at least 0 | 18.744, 0.119 | | | | OpenROAD, routed |
| sequencer routing violations | 0 | 0 | | | | OpenROAD, routed |

The extracted array's own figures, from the same run (`signoff run signoff/array.toml`, SIGNOFF PASS): DRC clean in the kit's deck, LVS matched, 54,804 µm², and on its step bench a worst unit step charge 0.00087% from the mean unit (limit 0.05%) and a mean unit 0.033% from a twentieth of Cf (limit 0.1%), both at ff_cold.

- The 20 mismatch seeds of levels at tt read 0.0097% to 0.0566% (seed 9). Seed 13, which ngspice had stopped at 151.2 us in every run before KLU was given pivrel = 0.1, ran through and read 0.0103%.
- A start-up of 0 us means every bias output was within 1% of its final value when the ramp ended. The bench fails with no figure if an output ends more than 40% from 10 uA.
- The path bench also prints the held level of its first symbol at bank a against the next symbol of the same level on bank a (first_hold_change_mv, no row). It stays within 2.2 uV at every corner, so 8 idle steps with the CMFB charge held at the operating point leave the first symbol as settled as the later ones.
- make race (levels with every reset edge 50 ns behind the selects, run with `signoff sim` at tt before the clk source became a PWL) put its eight plateaus within 0.0005 percentage points of the levels run's, with the same gain error of 0.455%.
- The settling bench (no row, `signoff sim` at tt and ss_cold) reads a worst moving-step residual of 219 uV at tt and 261 uV at ss_cold, against 364 and 437 uV before the OTA's gm was doubled.
- make cosim (the path bench with the sequencer in d_cosim in place of the stored table, `signoff sim` at tt) read a shape error of -74.0532 dB against -74.0541 dB from the table, the same bank gain of 0.398446 V and the same power of 4.221 mW (doc/notes/sequencer.md).

## Model and records

The real-number model (model/ashfir.sv) takes its parameters from a bank and a filter block simulation made by its own bench at the same corner, and is held to the transistors on the 16-symbol path pattern (row model, 0.3% of peak at tt). In the CI run it read 0.1215% and ran the pattern in 1.48 CPU-seconds in Icarus against 822.5 s for the transistor path in the same bench, 556 times faster. doc/notes/model.md describes its equations and parameters.

The records come from the model with model/typical.args, through `make records` on 22 December 2026 (doc/notes/records.md). Each figure is the model's except the noise.

| record | figure | line |
|---|---|---|
| level nonlinearity, 2048 random symbols | 94.61 dB below the RMS signal (worst plateau 0.0019% of the +-3 level) | at least 67 dB |
| clock image of the path pattern | -69.74 dB against the +-3 plateau | at most -55 dB |
| clock image of 1024 random symbols, 78 Hz bins | -79.53 dB | at most -55 dB |
| noise, the transistor estimate at tt | 76.10 dB | at least 70 dB |
| noise and nonlinearity together | 76.04 dB | at least 65.2 dB |

Mismatch is not in the model. The 20 transistor seeds bound it: their worst plateau error leaves a fitted residual about 75 dB below the RMS signal.

## Simulation cost

The budgets are 8 CPU-minutes for a path run, 6.5 for a levels run and 45 minutes for CI on 8 cores, against 30 minutes that the specification aims at. One ngspice run uses one thread. The whole circuit has 601 PSP transistors, and device load is about 85% of a run's CPU time. Every long run uses KLU with pivrel = 0.1, gear, reltol = 1e-4, trtol = 50 and a 20 ns maximum step, and saves only the nodes that it measures.

| run | time points (accepted, all) | Newton iterations | CPU time of the analysis |
|---|---|---|---|
| path, tt, plain ngspice on the CI run's deck, with the levels run below beside it for 9 of its 12 minutes | 50,348, 64,982 | 260,053 | 741 s |
| levels, tt, plain ngspice on the CI run's deck, beside the path run above | 36,883, 47,535 | 190,164 | 531 s |
| path, tt, in the CI run above (8 runs at once) | 50,348, 64,982 | 260,053 | 788 s |
| path, ss_cold, in the CI run above | 49,633, 65,606 | 250,020 | 771 s |
| path, ff_cold, in the CI run above | 52,040, 67,494 | 272,906 | 828 s |
| levels, tt, in the CI run above | 36,883, 47,535 | 190,164 | 578 s |
| levels, ff_cold, in the CI run above | 38,146, 49,486 | 199,934 | 631 s |
| levels, seed 13, in the CI run above | 36,850, 47,422 | 192,136 | 599 s |
| path inside the model bench, tt, in the CI run above | 50,348, 64,982 | 260,053 | 829 s |

A path run at tt costs 12.3 CPU-minutes alone and 13.1 in CI, and a levels run 8.9 alone and 9.3 to 10.5 in CI, both over their budgets, and signoff/pending holds the item. CI took 65 minutes, over the 45 planned and the specification's aim of 30, and signoff/pending holds that too. The spec check took 3,062 s and the planted faults another 834 s after it. Runs start in the order of the locked rows, so the model bench, whose row comes after every path and levels row, started 2,230 s into the check, and the model fault's transistor path at tt can only start once the check has ended. The model bench now starts its path before its block simulations, and the levels runs stop half a step after their last plateau (4% fewer iterations), but in this run every path took 4% to 13% more CPU time for the same iterations than in the run of e90d016, which took 3,826 s, so CI was not faster.

The first cut took about 21 CPU-minutes for a path run alone. The saving came from the device count (601 transistors against about 870, since the select level shifters went into the unit drivers and the vcm switch became one NMOS), KLU, and 8 idle steps instead of 32, with each OTA's CMFB charge held at its settled value while the operating point is solved. A step still takes about 180 time points. On the first 40 steps of the path at tt, the clock generator's switching takes three quarters of the Newton iterations (37,277, against 8,749 with clk held low), and the OTAs' recovery from their CMFB switching almost none. doc/notes/integration.md and doc/notes/clockgen.md record what was tried: phases that move once a step, which stopped runs in ngspice twice and saved 13% to 26% of the iterations on the third attempt, a looser charge tolerance, which moved the clock gap and the smoothed output and was refused, and the pivot tolerance that lets levels seed 13 run through.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the crossings of the specification's ranges (ss at -40 C, ff at 85 C with 3.0 V and with 3.6 V, ss transistors with bcs passives and ff transistors with wcs passives at both ends of the temperature range, and sf and fs at 3.6 V with vddd at 1.08 V for the clock generator and drivers). It writes build/crossings/results.txt. The run of 22 December 2026 on the present circuit (with the array extracted, and the bench clock still a pulse source) judged 112 figures, and doc/notes/crossings.md lists them all. Four missed, and they stand in signoff/pending:

| bench | crossing | figure | limit | result |
|---|---|---|---|---|
| startup, both ramps | ss, 85 C, 3.0 V, bcs passives | settle_us | at most 10 us | no figure: the bias settles at 14.4 uA, 44% above its design value, which the measurement refuses |
| ota_loop | ff, 85 C, 3.0 V, bcs passives | gain_change_pct | at most 5% (budget) | 7.32% |
| ota_loop | ss, 85 C, 3.0 V, bcs passives | gain_change_pct | at most 5% (budget) | 11.22% |

The smallest clock gap at any crossing is 6.38 ns (ff, -40 C, wcs passives), the worst driver delay 7.64 ns (sf, 85 C), no driver overlaps, the op-amp's loop gain drops by at most 3.08% over the swing, and the noise estimate reads at least 75.05 dB.

## Running it

The project needs signoff, the sign-off command of this machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45 with d_cosim, xschem, Magic, Icarus Verilog 13, Yosys, OpenROAD with the OpenROAD flow scripts under FLOW_HOME (default /opt/orfs/flow), KLayout, jq, Tcl 8.6 with tcltest, GNU make, and the IHP SG13G2 PDK under PDK_ROOT. `make plots` needs gnuplot (Debian's gnuplot-nox), which CI does not use.

| command | what it does |
|---|---|
| `make path` | the main job: netlists, select tables, the array layout, and the whole path bench at the typical corner |
| `make test` | the tests: the tcltest suite, then `signoff run` on each configuration in signoff/ |
| `make race` | levels with every reset edge 50 ns behind the selects, at tt |
| `make cosim` | the whole path bench with the sequencer in d_cosim in place of the select table, at tt |
| `make crossings` | each block's shortest bench at the crossings of the ranges |
| `make records` | the model's records: `make linearity`, `make spectrum` and `make budget` (model/typical.args) |
| `make model-args` | the model bench at tt, and model/typical.args from its block simulations |
| `make plots` | the datasheet's PNGs in doc/ from the run in build/signoff/ashfir and the spectrum record |
| `make layout-png` | doc/array_layout.png from the array's GDS (KLayout's Python module) |

`.ci/run` installs what is missing and runs `make test` from a clean build.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic level of the inputs |
| clk | input | vddd | 1280 kHz step clock |
| sel_a0 to sel_a15, sign_a, rst_a | input | vddd | bank a selects, sign and reset |
| sel_b0 to sel_b15, sign_b, rst_b | input | vddd | bank b selects, sign and reset |
| refp, refn, vcm | input | analog | 2.15, 1.15 and 1.65 V, 100 pF of decoupling outside the IP |
| outp, outn | output | analog | smoothed output into 20 pF and 10 kohm differential |

Bank a takes symbols 0, 2, 4 and so on, bank b the odd ones, and symbol k starts at step 16k. Within a bank's 32-step cycle, group j moves out at step j and back at step 16 + j, the reset is asserted in steps 24 to 30, and the sign changes at step 25. tcl/table.tcl makes the select table and the benches' sources from a symbol list.

## Layout

One bank's array is drawn by layout/array.tcl in Magic and placed in both banks. It is 222.6 µm by 246.2 µm, with the 88 units in a common centroid inside a ring of dummies and the switches below. signoff/array.toml judges its DRC, LVS, extraction and its own step bench, and signoff/ashfir.toml simulates every bench that holds the array on its extracted capacitance. doc/notes/layout.md describes the floorplan.

![array layout](doc/array_layout.png)

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf cells: bias, clockgen, levelshift, unitdrive, array, ota, opamp |
| spice/ | bank, filter and ashfir |
| model/ | the real-number SystemVerilog model and its typical parameters |
| rtl/ | the sequencer |
| flow/ | the sequencer's OpenROAD flow script and its settings |
| layout/ | the array's Magic script and its make rules |
| benches/ | ngspice decks of the signoff benches, and the crossings configuration |
| tcl/ | select table generator, the sequencer's d_cosim wrapper and stimulus, raw-file reader, measurements, the model and logic benches and the records |
| tests/ | tcltest cases; tests/cases holds test inputs written here, tests/faults the planted faults |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | datasheet, design review table, design notes, plots and their gnuplot scripts |

## Planted faults

Each is a patch in tests/faults that signoff applies to a copy of the project. All four were caught in the clean-clone run above.

| fault | slip | caught by |
|---|---|---|
| layout_cf_off_sum | one Cf unit's top plate left off the summing node in the layout script | lvs of signoff/array.toml |
| clockgen_short_delay | phase 2's delay inverter drawn 1.2 um long instead of 12 um | row clock_gap (0.38 ns at ff_cold, against 5 ns) |
| unitdrive_neighbour_select | group 5's a-unit driver wired to group 4's select | row model (3.77% of peak at tt, against 0.3%) |
| logic_reset_idle | the sequencer decodes each bank's reset only while the bank is idle | row logic_bench (202 failed checks) |

## Design review

doc/design_review.rst lists the faults found in the plan and in the first cut, their fixes and the test or run that covers each. doc/notes holds a note for each design failure met on the way.
