# Ashfir

Ashfir is a 2B1Q transmit pulse-shaping filter for a two-wire line transceiver, on IHP SG13G2. It turns 80 kbaud quaternary symbols into a smoothed trapezoidal differential waveform for the line driver. Two ping-pong switched-capacitor banks build the staircase by charge redistribution at 1280 kHz, 16 steps a symbol, and an active-RC filter sums the banks and smooths the steps. Each pulse rises in eight steps, holds for eight and falls in eight, so successive symbols overlap for eight steps and sum. The main figure is pulse-shape error.

```
                  clk ──► clockgen ──► p1, p2 (OTA CMFB)
 sel_a[15:0], sign_a, rst_a ──► bank a: levelshift ─► unitdrive ─► array ─► OTA ──┐
 sel_b[15:0], sign_b, rst_b ──► bank b: levelshift ─► unitdrive ─► array ─► OTA ──┴─► filter ─► outp, outn
 bias (beta multiplier) ──► OTAs, op-amp          refp, refn, vcm ──► arrays, OTAs, filter
```

Every device is sg13_hv on a 3.0 to 3.6 V supply, except the input inverters of the level shifters, which are sg13_lv on the 1.2 V logic supply (vddd). A +-3 plateau is 1.2 V differential at the summed bank outputs and 1.5 V at outp, outn.

## Results

Every figure below comes from the schematics (xschem leaf cells netlisted by make, with junction areas and estimated wire loads). The array is not drawn yet, so nothing is extracted. Figures of path and levels come from the clean-clone run of `.ci/run` (`signoff run signoff/ashfir.toml`) of 21 December 2026. Figures of noise, ota_loop, opamp_loop and startup come from `signoff sim signoff/ashfir.toml BENCH --corner tt,ss_cold,ss_hot,ff_cold` on the same files the same day, because that run had not reached those benches when this table was written.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Shape error of the summed banks (dB) | at most -60 | -69.67 | -68.26 | -67.62 | -72.38 | path |
| Power, load included (mW) | at most 6 at tt | 3.33 | 2.28 | 3.06 | 3.64 | path |
| Clock image at 1280 kHz (dB, stretch) | at most -55 | -68.5 | -71.6 | -72.0 | -64.9 | path |
| Worst plateau error (%) | at most 0.15 | stopped | stopped | 0.0107 | stopped | levels |
| Gain error of the +-3 plateau (%) | at most 2 | stopped | stopped | 0.746 | stopped | levels |
| Worst plateau over 20 seeds (%) | at most 0.15 | 0.089 (10 seeds finished; seeds 3, 7, 9, 12, 13, 15 and 16 stopped; seeds 18 to 20 unfinished at 23:03) | | | | levels |
| In-band SNR, estimate (dB) | at least 70 | 76.05 | 77.33 | 75.40 | 76.98 | noise |
| OTA phase margin, worst of 16 (deg) | at least 60 | 86.9 | 89.5 | 93.8 | 83.2 | ota_loop |
| OTA loop gain drop, +-0.2 to +-0.6 V (%) | at most 5 (budget) | 0.44 | 0.68 | 1.69 | 0.38 | ota_loop |
| Op-amp phase margin, differential (deg) | at least 60 | 93.1 | 94.9 | 94.5 | 91.8 | opamp_loop |
| Op-amp phase margin, common mode (deg) | at least 60 | 72.5 | 75.6 | 74.6 | 70.4 | opamp_loop |
| Bias start-up after a 1 us ramp (us) | at most 10 | 0.19 | 0.24 | 0.37 | 0 | startup |
| Bias start-up after a 1 ms ramp (us) | at most 10 | 0 | 0 | 0 | 0 | startup |

"stopped" marks a run that ngspice ended with "timestep too small" before its last plateau, so it has no figure. Those rows stay open in signoff/pending with their reasons. The levels runs that finished put each bank's offset in reset and in hold within 0.03 mV of each other (seed 1: 0.274 and 0.280 mV on bank a, 2.230 and 2.224 mV on bank b), as the reset scheme intends. A start-up of 0 us means every bias output was within 1% of its final value when the ramp ended; the bench fails with no figure if an output ends more than 40% from 10 uA.

The noise figure is an estimate: output noise from .noise with both banks holding a symbol, plus the kT/C of every bottom-plate move and reset release, since ngspice has no periodic noise analysis. Rows still open, with their reasons and best figures, are in signoff/pending.

## Running it

The project needs signoff, the sign-off command of this machine (`signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. It also needs ngspice 45, xschem, Tcl 8.6 with tcltest, GNU make, and the IHP SG13G2 PDK under PDK_ROOT.

| command | what it does |
|---|---|
| `make path` | the main job: netlists, select tables, and the whole path bench at the typical corner |
| `make test` | the tests: the tcltest suite, then `signoff run` on each configuration in signoff/ |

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

## Layout of the tree

| folder | contents |
|---|---|
| xschem/ | leaf cells: bias, clockgen, levelshift, unitdrive, array, ota, opamp |
| spice/ | bank, filter and ashfir |
| benches/ | ngspice decks of the signoff benches |
| tcl/ | select table generator, raw-file reader and measurements |
| tests/ | tcltest cases; tests/cases holds test inputs written here |
| signoff/ | the configuration, the locked limits and the list of open items |
| doc/ | design review table and design notes |

## Simulation cost

The budgets are 8 CPU-minutes for a path run, 5 for a levels run and 30 minutes for CI on 8 cores. We are far over them, and doc/notes/integration.md tells how we got here. One ngspice run uses one thread, and each of the 900 or so PSP transistors costs about 11 us per Newton iteration.

| run | settings | time points | CPU time of the analysis |
|---|---|---|---|
| first path run, tt (`signoff sim`, earlier clock generator) | trtol = 1000 | 21,181 | 838 s |
| path, tt (clean-clone CI run) | trtol = 50 | 54,096 | 3,794 s |
| first levels run that finished, ss_hot (clean-clone CI run) | trtol = 300 | 21,639 | 1,262 s |
| levels, tt, mismatch seed 1 (clean-clone CI run) | trtol = 300 | 23,117 | 1,430 s |

Both benches save only the nodes that they measure, with a 20 ns maximum step and reltol = 1e-4. The clean-clone CI run started at 21:36 and had not finished at 22:45, when its four path runs had each taken about 63 CPU-minutes and 12 of its 20 levels seeds had ended (17 by 23:03). Its wall time is therefore not recorded here. The four path runs at trtol = 50 alone keep 4 of the 8 cores busy for about an hour.

## Design review

doc/design_review.rst lists the faults found in the plan, their fixes and the test or run that covers each. doc/notes holds a note for each design failure met on the way.
