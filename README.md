# Ashfir

Ashfir is a 2B1Q transmit pulse-shaping filter for a two-wire line transceiver, on IHP SG13G2. It turns 80 kbaud quaternary symbols into a smoothed trapezoidal differential waveform for the line driver. Two ping-pong switched-capacitor banks build the staircase by charge redistribution at 1280 kHz, 16 steps a symbol, and an active-RC filter sums the banks and smooths the steps. Each pulse rises in eight steps, holds for eight and falls in eight, so successive symbols overlap for eight steps and sum. The main figure is pulse-shape error.

```
                  clk ──► clockgen ──► p1, p2 (OTA CMFB)
 sel_a[15:0], sign_a, rst_a ──► bank a: unitdrive, levelshift ─► array ─► OTA ──┐
 sel_b[15:0], sign_b, rst_b ──► bank b: unitdrive, levelshift ─► array ─► OTA ──┴─► filter ─► outp, outn
 bias (beta multiplier) ──► OTAs, op-amp          refp, refn, vcm ──► arrays, OTAs, filter
 pd ──► levelshift ──► bias (off, clamp), clockgen (phases stopped), op-amp (off)
 vddd ──► vdddsense ──► vddd_off ──► every level shifter (held in power-down while vddd is absent)
```

Every device is sg13_hv on a 3.0 to 3.6 V supply, except the input inverters of the unit drivers, level shifters and clock generator, which are sg13_lv on the 1.2 V logic supply (vddd). Each select has its own level shifter inside its unit driver, and the sign and reset of each bank have one each. While vddd is absent, a small cell (vdddsense) holds every level shifter in the state of power-down. A +-3 plateau is 1.2 V differential at the summed bank outputs and 1.5 V at outp, outn. The whole circuit has 681 transistors.

## Results

Every figure below comes from the clean-clone run of `.ci/run` (`signoff run` on each configuration in signoff/) that started at 21:59 on 23 December 2026 on commit 78690ac, unless a line says otherwise. In it the supply order bench stopped at ss_cold ("timestep too small"); the bench now takes at most 10 ns a step (abf731c), and the power-up benches at most 5 ns (99223e9).

The clean-clone run of 99223e9, which started at 03:07 on 24 December 2026, signs off: SIGNOFF PASS for the array and for ashfir (41 of 41 spec items, all six planted faults caught), and the tcltest suite passed. The worst figure of every row in its report agrees with the tables below to the digits they show, the power-up rows included (they are from the 5 ns deck). Its long runs took the same Newton iterations as the run of 78690ac, but for the power-up bench (84,000 against 74,004 at tt) and the supply order bench. It took 8,089 s and 37,589 CPU-seconds of user time, with four 1 ms power-up runs and three development runs on the same 8 cores for its first 80 minutes, so its wall time is not CI's on a free machine. The leaf cells are simulated from their xschem schematics, netlisted by make with junction areas and estimated wire loads, and the array from its extracted layout (capacitance only, without its wire estimates). The noise figure is an estimate: output noise from .noise with both banks holding a symbol, plus the kT/C of every bottom-plate move and reset release, because ngspice has no periodic noise analysis. doc/datasheet.md holds the same figures with the IP's description and plots.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Simulated on |
|---|---|---|---|---|---|---|
| shape error of the summed banks (dB) | at most -60 | -76.64 | -76.31 | -73.19 | -80.87 | transistors, extracted array |
| power, load included (mW) | at most 6 at tt | 4.95 | 3.89 | 3.83 | 6.60 | transistors, extracted array |
| clock image at 1280 kHz (dB) | at most -55 (stretch) | -68.4 | -71.3 | -72.2 | -64.5 | transistors, extracted array |
| worst plateau error (%) | at most 0.15 | 0.0011 | 0.0014 | 0.0022 | 0.0009 | transistors, extracted array |
| gain error of the +-3 plateau (%) | at most 2 | 0.360 | 0.326 | 0.428 | 0.299 | transistors, extracted array |
| worst plateau over 20 mismatch seeds (%) | at most 0.15 | 0.0715 (seed 7) | | | | transistors, extracted array |
| in-band SNR (dB) | at least 70 | 76.08 | 77.35 | 75.43 | 77.00 | transistors, estimate |
| OTA phase margin, worst of 16 cases (deg) | at least 60 | 75.8 | 73.7 | 76.0 | 72.9 | transistors |
| op-amp phase margin, differential (deg) | at least 60 | 95.9 | 96.3 | 98.6 | 93.4 | transistors |
| op-amp phase margin, common mode (deg) | at least 60 | 79.0 | 81.3 | 79.6 | 78.4 | transistors |
| bias start-up after a 1 us ramp (us) | at most 10 | 0.20 | 0.24 | 0.41 | 0.00 | transistors |
| bias start-up after a 1 ms ramp (us) | at most 10 | 0.00 | 0.00 | 0.00 | 0.00 | transistors |
| bias start-up after a 1 us ramp with pd high, from pd falling (us) | at most 10 (own row) | 0.475 | 0.466 | 0.619 | 0.357 | transistors |
| bias start-up after a 1 ms ramp with pd high, from pd falling (us) | at most 10 (own row) | 0.475 | 0.469 | 0.618 | 0.356 | transistors |
| OTA loop gain drop, +-0.2 to +-0.6 V (%) | at most 5 (own row) | 0.68 | 1.06 | 1.26 | 0.58 | transistors |
| OTA cascode branch, smallest share of its fold source (%) | at least 25 (own row) | 39.0 | 38.9 | 38.2 | 39.9 | transistors |
| op-amp loop gain drop, 0 to +-0.75 V (%) | at most 5 (own row) | 2.32 | 2.42 | 2.94 | 1.94 | transistors |
| clock non-overlap gap (ns) | at least 5 (own row) | 9.41 | 9.46 | 14.18 | 5.76 | transistors |
| unit driver and level shifter delay (ns) | at most 50 (own row) | 3.80 | 5.47 | 7.07 | 2.38 | transistors |
| switch overlap in a unit driver (ns) | 0 (own row) | 0.00 | 0.00 | 0.00 | 0.00 | transistors |
| bank a, worst single-group step against the mean (%) | at most 5 (own row) | 0.0297 | 0.0252 | 0.0345 | 0.0225 | transistors, extracted array |
| isolated pulses, shape error over their steps (dB) | at most -60 (own row) | -82.24 | -81.92 | -78.79 | -86.55 | transistors, extracted array |
| quiet slot mean against the fitted offset (% of the +-3 plateau) | at most 0.01 (own row) | 0.0005 | 0.0009 | 0.0014 | 0.0003 | transistors, extracted array |
| supply current in power-down, the larger window (nA) | at most 1000 (own row) | 541 | 396 | 677 | 406 | transistors, extracted array |
| wake time from pd falling (us) | at most 10 (own row) | 5.01 | 5.01 | 2.67 | 4.23 | transistors, extracted array |
| clamp release ahead of the first reset, wake (us) | at least 0 (own row) | 12.07 | 12.01 | 11.84 | 12.29 | transistors, extracted array |
| first symbol after the wake against a later one (%) | at most 0.01 (own row) | 4.3e-05 | 2.6e-05 | 1.2e-05 | 1.1e-05 | transistors, extracted array |
| first symbol after the wake against its plateau (%) | at most 2 (own row) | 0.325 | 0.291 | 0.381 | 0.272 | transistors, extracted array |
| output after pd rises mid-symbol, against the pulse's peak | at most 1 (own row) | 0.934 | 0.947 | 0.951 | 0.913 | transistors, extracted array |
| wake time from the end of a 1 us supply ramp, pd low (us) (b) | at most 10 (own row) | 4.45 | 4.45 | 2.105 | 5.23 | transistors, extracted array |
| clamp release ahead of the first reset, power-up (us) (b) | at least 0 (own row) | 12.58 | 12.48 | 12.30 | 12.85 | transistors, extracted array |
| first symbol after power-up against a later one (%) (b) | at most 0.01 (own row) | 2.8e-05 | 4.0e-05 | 1.6e-05 | 2.2e-05 | transistors, extracted array |
| first symbol after power-up against its plateau (%) (b) | at most 2 (own row) | 0.325 | 0.291 | 0.381 | 0.272 | transistors, extracted array |
| vdd before vddd, switch overlap (ns) | 0 (own row) | 0.00 | 0.00 (a) | 0.00 | 0.00 | transistors, extracted array |
| vdd before vddd, supply current while vddd is absent (nA) | at most 1000 (own row) | 48 | 70 (a) | 103 | 25 | transistors, extracted array |
| model against transistors, worst sample (% of peak) | at most 0.3 | 0.1096 | | | | model and transistors |
| committed model parameters that differ from this circuit's | 0 (own row) | 0 | | | | model bench |
| sequencer bench failures, reset unknowns | 0, 0 | 0, 0 | | | | Icarus |
| sequencer setup, hold slack (ns), slow and fast corners with 5% derate | at least 0 | 18.739, 0.101 | | | | OpenROAD, routed |
| sequencer routing violations | 0 | 0 | | | | OpenROAD, routed |

(a) This run of supply_order at ss_cold stopped with "timestep too small" in the CI run, and the figure is from `signoff sim signoff/ashfir.toml supply_order` on abf731c, which takes at most 10 ns a step (doc/notes/supply.md).

(b) From `signoff sim signoff/ashfir.toml powerup` at each corner on 24 December 2026, with the power-up deck at most 5 ns a step; the CI run of 78690ac ran the deck at 10 ns, which stopped at two crossings (doc/notes/powerup.md). The figures agree but for the wake time at ff_cold, 5.23 us in place of 4.45 us, one step later.

The start-up bench with pd held high carries 1 nF of decoupling on vdd, because without it ngspice stopped with "timestep too small" on node vdd at ss_cold on the 1 ms ramp in the CI run of 9e0ea1b.

The op-amp loop and clock generator benches now solve every operating point without ngspice's transient fallback. Each OTA's cmfb level in those benches is tied through a 1 GH inductor beside its 1 Gohm resistor (doc/notes/integration.md). The op-amp's gain drop over the swing at ss_cold moved from 2.15% to 2.42% with it, because the old operating point of that state was wrong.

The extracted array's own figures, from the same CI run (`signoff run signoff/array.toml`, SIGNOFF PASS): DRC clean in the kit's deck, LVS matched, 54,804 µm², and its step bench met.

- The clock image is the largest line from 1200 to 1360 kHz of a Hann-windowed DFT over the 264 steps of the path pattern, against the +-3 plateau. The image of a symbol stream is a band, so the figure depends on the pattern and on the record's length.
- The 20 mismatch seeds of levels at tt read 0.0058% to 0.0715% (seed 7). The seeds draw other devices than in the CI run of beedbb8, because the circuit gained 44 transistors, so the worst seed moved from seed 18 (0.0512%) to seed 7.
- A start-up of 0 us means every bias output was within 1% of its final value when the ramp ended. An output that ends more than 40% from 10 uA reads as the whole span after the ramp, so a bias that never starts fails the row with a figure.
- The path bench also prints the held level of its first symbol at bank a against the next symbol of the same level on bank a (first_hold_change_mv, no row). It stays within 1.3 uV at every corner.
- The specification sets power at tt only. At ff_cold the bias runs 22% above 10 uA, so the power reads 6.60 mW there.
- `make race` (levels with every reset edge 50 ns behind the selects, at tt) on 78690ac read a worst plateau of 0.00107%, against 0.0011% for levels at tt in the CI run, so the reset race moves nothing.
- `make cosim` (the path bench with the sequencer in d_cosim) on 78690ac read a shape error of -76.647 dB at tt, against -76.636 dB from the stored table in the CI run.
- The settling bench (no row) read a worst moving-step residual of 164 uV at tt with `signoff sim` on the circuit before the level shifters' change (this stop's working copy at 617144b).
## Model and records

The real-number model (model/ashfir.sv) takes its parameters from a bank, a filter and a wake block simulation made by its own bench at the same corner, and is held to the transistors on the 16-symbol path pattern (row model, 0.3% of peak at tt). Its bench runs the transistor path in four parts side by side (symbols 0 to 4, 4 to 8, 8 to 12 and 12 to 15), and the model on the same four tables. In the CI run it read 0.1096% and ran the four parts in 3.13 CPU-seconds in Icarus, against 2,157 s that the bench printed for the four transistor parts. Its wake time came out at 4.23 us from the wake block simulation. While pd is high and for the wake time after it falls, the model holds its outputs at vcm. doc/notes/model.md describes its equations and parameters.

model/typical.args holds the parameters that the model bench made at tt on this circuit (`make model-args`, which copies the bench's own file). The model bench also counts the committed parameters that differ from those it has just made (row model_args, at most 0), so CI fails when model/typical.args is not this circuit's. The line-interface group simulates with this file.

The model bench at each of the other corners (`make model-corners`) makes that corner's parameter file and holds the model to the transistors there on the same path pattern. These runs are outside CI, whose model row is at tt alone. The tt line is from the CI run, the others from `signoff sim` on 78690ac with other runs on the machine, so their CPU times are only a guide.

| corner | parameter file | model against transistors, worst sample (% of peak) | model CPU (s) | transistor path CPU (s) | wake time (us) |
|---|---|---|---|---|---|
| tt | model/typical.args | 0.1096 | 3.13 | 2,157 | 4.23 |
| ss_cold | model/ss_cold.args | 0.0982 | 3.38 | 1,927 | 5.01 |
| ss_hot | model/ss_hot.args | 0.1204 | 3.14 | 1,700 | 3.45 |
| ff_cold | model/ff_cold.args | 0.0894 | 3.22 | 1,948 | 5.01 |

The records come from the model with model/typical.args, through `make records` on 25 December 2026 (doc/notes/records.md). Each figure is the model's except the noise, which is the transistor estimate at tt of the CI run above.

| record | figure | line |
|---|---|---|
| level nonlinearity, 2048 random symbols | 96.38 dB below the RMS signal (worst plateau 0.0015% of the +-3 level) | at least 67 dB |
| clock image of the path pattern | -69.73 dB against the +-3 plateau | at most -55 dB |
| clock image of 1024 random symbols, the largest 78 Hz bin from 1200 to 1360 kHz | -79.52 dB against the +-3 plateau | none: the -55 dB line is not a per-bin limit |
| noise, the transistor estimate at tt | 76.08 dB | at least 70 dB |
| noise and nonlinearity together | 76.04 dB | at least 65.2 dB |

The path pattern's record is read by the measure of the results table's clock image row. The random-symbol record spreads the same band over bins of 78 Hz in place of about 4.8 kHz, so its largest bin reads lower because its bins are narrower, not because the image is smaller.

Mismatch is not in the model. The 20 transistor seeds bound it: their worst plateau error leaves a fitted residual about 73 dB below the RMS signal.

## Simulation cost

The budgets are 8 CPU-minutes for a path run, 6.5 for a levels run and 70 minutes for CI on 8 cores (45 in the plan, against the 30 minutes that the specification aims at), and a machine with two cores needs CI's user time under about 12,000 CPU-seconds. One ngspice run uses one thread. Every long run uses KLU with pivrel = 0.2, gear, reltol = 1e-4, trtol = 50 and a 20 ns maximum step (5 ns in the power-up benches), and saves only the nodes that it measures. The op-amp loop deck alone keeps pivrel = 0.1 (doc/notes/integration.md). The figures below are ngspice's own, from the CI run of 78690ac with eight runs at a time. The CPU time of a Newton iteration varies with the machine's state, so the iterations compare runs better than the seconds.

| run | time points (all) | Newton iterations | analysis time |
|---|---|---|---|
| path, tt | 62,652 | 251,500 | 1355 s |
| path, ss_cold | 64,829 | 244,746 | 1310 s |
| path, ss_hot | 61,893 | 234,713 | 1316 s |
| path, ff_cold | 67,043 | 272,249 | 1432 s |
| levels, tt | 46,003 | 184,629 | 1040 s |
| levels, ff_cold | 49,107 | 199,577 | 1123 s |
| levels, seed 7 | 46,012 | 184,050 | 906 s |
| quiet, tt | 35,634 | 143,365 | 1237 s |
| quiet, ff_cold | 38,033 | 154,119 | 1104 s |
| wake, tt | 15,839 | 63,321 | 523 s |
| wake, ff_cold | 16,857 | 67,945 | 509 s |
| powerup, tt | 19,673 | 74,004 | 405 s |
| bank_groups, tt | 5,960 | 23,500 | 136 s |
| supply_order, tt | 701 | 2,302 | 25 s |

CI took 6,923 s and 41,971 CPU-seconds of user time (110 s of system time), against 3,819 s and 24,442 s in the CI run of beedbb8. Its long runs took the Newton iterations of that run within 2%, but a Newton iteration of the path at tt took 5.4 ms against 3.05 ms there, so most of the rise is the machine in this run. CI's wall time on such a machine comes within 5 minutes of its 120.

A clean-clone run on 25 December 2026, on the decks of ec0de9a, took 10,090 s and 64,358 CPU-seconds of user time for the same Newton iterations, at 8.7 ms an iteration of the path at tt; its spec check took 8,024 s and its planted faults 2,018 s. On such a machine CI does not finish within its 120 minutes.

The clean-clone run of 273d3eb on 25 December 2026 took 5,320 s and 38,622 CPU-seconds of user time (94 s of system time), with the same Newton iterations and a Newton iteration of the path at tt at 5.3 ms (251,500 in 1,324 s). Its spec check took 4,959 s and its planted faults 335 s, where clamp_stuck's one wake run at tt took 63,458 iterations. Both configurations ended SIGNOFF PASS, and all seven planted faults were caught.

What changed against the CI run of beedbb8 (doc/notes/integration.md, "Cost of the long runs, fourth pass"):

- unitdrive_neighbour_select is caught by the bank group bench (about 50 CPU-seconds a corner) in place of the whole model bench, and fault_mode by the locked start-up row in place of the wake bench at four corners.
- The wake bench has three symbols in place of four and takes about 15% fewer iterations.
- The power-up bench at four corners, the supply order and bank group benches, the planted fault clamp_stuck (the wake bench again at four corners) and 44 transistors in every long run are new. clamp_stuck takes one wake run, at tt (row wake_clamp_tt), in place of four after the spec check, which took about 2,000 s of wall time in the clean-clone run on the decks of ec0de9a.

The clean-clone run of 99223e9 took 37,589 CPU-seconds of user time and 8,089 s, with the 1 ms power-up runs beside it (above); its spec check took 6,892 s and its planted faults 1,170 s, most of that the wake bench at four corners for clamp_stuck.

The aim of 12,000 CPU-seconds is out of reach with these rows, corners, seeds and solver settings: the 24 levels runs alone take about 185,000 Newton iterations each, about 13,500 CPU-seconds at the fastest rate a CI run has measured (3.05 ms an iteration), and three quarters of those iterations are the clock generator's switching. doc/notes/integration.md ("The CPU aim of 12,000 seconds") records the four attempts and their savings (the fourth, a looser charge floor in the long decks, was taken back because levels runs stopped with "timestep too small" at both settings tried); signoff/pending keeps sim_cost with the best figure (24,442 CPU-seconds, beedbb8) and the latest. The run on two cores (`taskset -c 0,1 .ci/run`) was not made, because the CPU time is over the 14,000 s at which it would be worth it.

## Crossings

`make crossings` runs each block's shortest bench once, outside CI, at the crossings of the specification's ranges (ss at -40 C, ff at 85 C with 3.0 V and with 3.6 V, ss transistors with bcs passives and ff transistors with wcs passives at both ends of the temperature range, and sf and fs at 3.6 V with vddd at 1.08 V for the clock generator, the drivers and the supply order bench): 91 runs, with the wake and power-up benches at the seven crossings (`make crossings CROSSING_JOBS=N` runs N at a time). It writes build/crossings/results.txt.

Its run of 24 December 2026 on commit 81ee5d1 (leaf cells from their schematics, the array extracted) judged 217 figures against the rows of signoff/ashfir.toml and met every one, once the power-up decks took at most 5 ns a step: with 10 ns, powerup had stopped with "timestep too small" at ff, -40 C, 3.6 V, wcs and at ff, 85 C, 3.6 V, bcs, and its seven crossing runs were made again on the 5 ns deck (doc/notes/crossings.md says how). The worst figures: wake time 6.57 us and power-up wake time 6.01 us (ss, 85 C, bcs), off current 0.738 uA, wake glitch ratio 0.950 against 1, and supply current without vddd 0.169 uA (ff, 85 C, 3.6 V, wcs), OTA phase margin 63.5 deg (ss, -40 C, bcs), OTA loop gain drop over the swing 2.64% (ss, 85 C, bcs), op-amp drop 3.40% (ff, 85 C, wcs), noise estimate 75.04 dB, smallest clock gap 5.76 ns (ff_cold), worst driver delay 7.64 ns (sf, 85 C), and no switch overlap anywhere. The 1 ms power-up bench runs at the four corners only (below).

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
| `make model-corners` | the model bench at ss_cold, ss_hot and ff_cold, and model/CORNER.args from each |
| `make powerup-slow` | the power-up bench on a 1 ms supply ramp at the four corners, judged on the rows of benches/powerup_slow.toml (`POWERUP_SLOW_JOBS=N` runs N at a time) |
| `make plots` | the datasheet's PNGs in doc/ from the run in build/signoff/ashfir and the spectrum record |
| `make layout-png` | doc/array_layout.png from the array's GDS (KLayout's Python module) |

`.ci/run` installs what is missing, runs `make test` from a clean build, prints its wall time and its CPU time (user and system, every simulation included), and ends with the open items of signoff/pending.

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic level of the inputs |
| clk | input | vddd | 1280 kHz step clock |
| pd | input | vddd | power-down, high = off |
| sel_a0 to sel_a15, sign_a, rst_a | input | vddd | bank a selects, sign and reset |
| sel_b0 to sel_b15, sign_b, rst_b | input | vddd | bank b selects, sign and reset |
| refp, refn, vcm | input | analog | 2.15, 1.15 and 1.65 V, 100 pF of decoupling outside the IP |
| outp, outn | output | analog | smoothed output into 20 pF and 10 kohm differential |

Bank a takes symbols 0, 2, 4 and so on, bank b the odd ones, and symbol k starts at step 16k. Within a bank's 32-step cycle, group j moves out at step j and back at step 16 + j, the reset is asserted in steps 24 to 30, and the sign changes at step 25. A slot with no symbol leaves its bank in reset with every select low. tcl/table.tcl makes the select table and the benches' sources from a symbol list, in which 0 stands for no symbol.

## Power-down, wake and quiet line

pd (vddd level, high = off) powers the IP down through its own level shifter, for the times when the transceiver deactivates the line. While pd is high, the bias core and its start-up, both OTAs and the op-amp carry no current, and the clock generator's phases stop although clk keeps running. A clamp holds outp, outn and both OTA outputs at vcm and each OTA's cmfb node at its own ibias gate, and the sequencer holds both banks in reset with every select low. After pd falls the bias starts at once, and the clamp opens about 0.7 us after the bias core runs. Each OTA's switched-capacitor CMFB then starts from its settled charge and only has to correct its own offset. The first strobe must come at least the wake time (10 us) after pd falls. pd may rise at any time, in the middle of a symbol too, and the outputs then go to vcm without passing the pulse's own peak. doc/notes/powerdown.md gives the circuit and its sizes.

The wake bench (benches/wake.sp) runs the whole IP with the line load. It starts in power-down from an operating point with no nodeset and no initial condition, with clk running from the first time point, releases pd at 2 us and strobes the symbols +3 -3 +3 after 20 idle steps, so the first symbol's reset opens 12.85 us after pd falls. pd rises again where the last pulse has begun to fall, and the run goes on for 4 us after that. The wake time runs from pd falling until every bias output is within 1% and the output common modes of both OTAs and of the op-amp are within 1 mV of their levels in normal operation, which are taken in each bank's reset after its first symbol. The common modes are read once a step, so the wake time comes in steps of 0.78 us, and a signal still outside its band at the last idle sample reads as the whole 12.8 us span. The clamp must have opened before the first reset opens (clamp lead), and the first symbol's held level is judged against its ideal plateau as well as against the next symbol of its level. The power-down current is the sum of the currents from vdd, vddd, refp, refn and vcm over 1 us, the larger of two windows: the last 1 us before pd falls, and 3 to 4 us after pd rises from operation. In the second window the OTAs' PMOS bias lines still release a decaying subthreshold current (doc/notes/powerdown.md).

When no symbol is strobed, the banks stay in reset and the output sits at its offset, so a quiet line needs no mode of its own, and a single pulse for maintenance is one strobe between quiet slots. The quiet bench (benches/quiet.sp) runs the slots 0 +3 0 -1 0 0 +1 0 -3 (0 = no symbol), every level once, each pulse alone. One gain and one offset are fitted over the run, the shape error is taken over the steps of the pulses, and each quiet stretch's mean of the summed bank outputs is set against the fitted offset, so that no charge builds up between pulses. doc/notes/quiet.md describes the windows.

## Power-up

The IP may see its supplies in either order, with pd high or tied low.

- vdd before vddd: while vddd is absent, vdddsense holds vddd_off high and every level shifter in the state of power-down (pd asserted, every select low, resets and signs high, clock phase 1 on). No unit driver then has its vcm and bus switches on together, and the IP draws well under 1 uA. vddd_off falls once vddd passes 0.65 to 0.78 V, and draws no current while vddd is present. The cell presets itself only while vdd ramps, so vddd must not be removed while vdd stays up. doc/notes/supply.md gives the circuit.
- vddd before vdd: the level shifters follow their inputs as vdd ramps.
- pd high during the ramp: the IP stays off, and the wake starts when pd falls (startup_pd).
- pd tied low: the bias starts at about 1.1 V of vdd, but a supply check in the bias holds the clamp timer empty until vdd passes 2.3 to 2.4 V, where both amplifiers already hold their common mode. The clamp then opens about 0.7 us later and the wake proceeds as after pd falls. doc/notes/powerup.md gives the circuit.

clk must run through the wake, from pd falling or from the end of the supply ramp, because the OTAs' switched-capacitor CMFB settles over clock periods. The first strobe must come at least 10 us after pd falls, or after vdd has reached 3.0 V with pd low.

The power-up bench (benches/powerup.sp) ramps vdd and the references from 0 to their levels in 1 us with pd tied low, vddd present, clk running from the first time point and nothing preset, and strobes +3 -3 +3 after 19 idle steps. Its rows use the wake bench's definitions, counted from the end of the ramp. The same bench on a 1 ms ramp (powerup_slow) takes about 5,000 CPU-seconds a run, so it runs outside CI through `make powerup-slow`, on the rows of benches/powerup_slow.toml. On 24 December 2026 (the decks of commit 99223e9, leaf cells from their schematics, the array extracted) it met them at tt, ss_cold and ss_hot: wake time at most 1.54 us, first symbol within 1.8e-5% of the next one and 0.381% of its plateau, the clamp open 215 to 303 us before the first reset. At ff_cold it stopped with "timestep too small" at 943 us, on a falling clk edge (doc/notes/powerup.md), so the 1 ms ramp is not shown at ff_cold; signoff/pending lists it. The supply order bench (benches/supply_order.sp) ramps vdd with vddd at 0, holds, then ramps vddd with pd high, and counts the time in which any unit driver could have both switches on and the supply current while vddd is absent.

## Layout

One bank's array is drawn by layout/array.tcl in Magic and placed in both banks. It is 222.6 µm by 246.2 µm, with the 88 units in a common centroid inside a ring of dummies and the switches below. signoff/array.toml judges its DRC, LVS, extraction and its own step bench, and signoff/ashfir.toml simulates every bench that holds the array on its extracted capacitance. doc/notes/layout.md describes the floorplan.

![array layout](doc/array_layout.png)

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf cells: bias, clockgen, levelshift, unitdrive, vdddsense, array, ota, opamp |
| spice/ | bank, filter and ashfir |
| model/ | the real-number SystemVerilog model and its parameters at the four corners |
| rtl/ | the sequencer |
| flow/ | the sequencer's OpenROAD flow script and its settings |
| layout/ | the array's Magic script and its make rules |
| benches/ | the benches: ngspice decks, the SystemVerilog testbenches, the model, logic, records and d_cosim drivers in Tcl, and the crossings and slow power-up make rules and configuration |
| tcl/ | the library that the benches share: select table generator, raw-file reader, measurements, and the codes, parameter files and time-limited commands of the Icarus benches |
| tests/ | tcltest cases; tests/cases holds test inputs written here, tests/faults the planted faults |
| signoff/ | the configurations, the locked limits and the list of open items |
| doc/ | datasheet, design review table, design notes, plots and their gnuplot scripts |

## Planted faults

Each is a patch in tests/faults that signoff applies to a copy of the project. Each is aimed at the shortest bench that holds the broken block, because signoff reruns the fault's row at every corner of that row. clamp_stuck is judged on row wake_clamp_tt, which is wake_clamp at tt alone, so it costs one wake run. The clean-clone runs of 78690ac and 273d3eb caught all seven (signoff/array.toml its one, signoff/ashfir.toml its six); the figures below come from the runs that each line names.

| fault | slip | caught by |
|---|---|---|
| layout_cf_off_sum | one Cf unit's top plate left off the summing node in the layout script | lvs of signoff/array.toml |
| clockgen_short_delay | phase 2's delay inverter drawn 1.2 um long instead of 12 um | row clock_gap (0.39 ns at ff_cold, against 5 ns, in the CI run of beedbb8) |
| unitdrive_neighbour_select | group 5's a-unit driver wired to group 4's select | row bank_group_step (100.05% at tt, against 5%, on the development copy); it also moves the model row, 3.74% of peak at tt in the CI run of beedbb8 |
| logic_reset_idle | the sequencer decodes each bank's reset only while the bank is idle | row logic_bench (433 failed checks in the CI run of beedbb8) |
| logic_pd_count | the sequencer's frame counter is cleared by rst_n alone, so it runs on through power-down | row logic_bench (1,824 failed checks in the CI run of beedbb8) |
| fault_mode | the start-up's kick clamp is driven by clamp instead of pd, so the bias never starts | row startup (30 us at tt, against 10 us, on the development copy) |
| clamp_stuck | the gate of M27, which holds the clamp timer empty on a low supply, wired to pd_b, so the clamp never opens after pd falls | row wake_clamp_tt (-43.28 us at tt, against at least 0, in the clean-clone run of 273d3eb; first_level_wake read 65.6% with `signoff sim` on a patched copy) |

## Design review

doc/design_review.rst lists the faults found in the plan and in the first cut, their fixes and the test or run that covers each. doc/notes holds a note for each design failure met on the way.
