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

Every figure below is from `signoff run signoff/ashfir.toml`, simulated on the schematics (xschem leaf cells netlisted by make, with junction areas and estimated wire loads; the array is not drawn yet). RESULTS_RUN

RESULTS_TABLE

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

RESULTS_COST

## Design review

doc/design_review.rst lists the faults found in the plan, their fixes and the test or run that covers each. doc/notes holds a note for each design failure met on the way.
