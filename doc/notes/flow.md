# Sequencer flow notes

The sequencer (rtl/sequencer.sv) is placed and routed by the kit's stock OpenROAD flow, OpenROAD-flow-scripts on the ihp-sg13g2 platform. flow/run.sh runs the flow's `finish` target with flow/config.mk, checks the final GDS with the kit's KLayout DRC deck, and then times the routed block in one OpenROAD session for each corner (flow/timing.tcl). It prints the three figures that sign-off judges:

| figure | meaning | limit |
|---|---|---|
| setup_slack_ns | worst setup or recovery slack over the slow and fast corners | at least 0 |
| hold_slack_ns | worst hold or removal slack over both corners | at least 0 |
| violations | router markers, antenna violations, KLayout markers and electrical violators | 0 |

The script takes the RTL and the work folder as optional arguments (`flow/run.sh [RTL [WORK]]`, by default rtl/sequencer.sv and build/flow). It empties the work folder first and uses two cores. A summary with each corner's slack and each kind of violation goes to stderr and to build/flow/summary.txt. When a step stops, a report is missing or a number can't be read, the script exits with 1 and prints no figure.

## Constraints

The clock is the 1280 kHz step clock (781.25 ns). We chose the port budgets for a chip that holds the IP:

- code, strobe, rst_n and pd come from registers of the surrounding logic on the same clk. That logic may use half the step, and the minimum delay of 0 gives no credit for its clock-to-output delay, so the input paths get hold repair. rst_n and pd reach every register's asynchronous clear through one gate, so their release is timed as recovery and removal.
- The selects, signs and resets drive the banks' level shifters, which are not clocked. Every output must settle within 20 ns of the clk edge, so the 50 ns allowed to the unit drivers and level shifters and the array's settling still fit in the step. There is no hold requirement at the outputs.
- Every input is driven by sg13g2_buf_4, and every output carries 35 fF (a level shifter input and 30 fF of wire).
- Cell and net delays are derated by 0.95 early and 1.05 late in the SDC itself, so the flow repairs against the same timing that it is judged by.

## Flow settings

| setting | value | reason |
|---|---|---|
| CORNERS | slow fast, with SLOW_LIB_FILES and FAST_LIB_FILES | the flow repairs both corners, not only the typical one |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair leaves margin over the routed parasitics |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 µm | Liberty's fanout limit of 8 binds the clock tree too |
| MAKE_TRACKS | 0.48 µm in x and 0.42 µm in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 | with the tracks above, routing is clean and faster |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | the flow places fill after detailed routing, where decap cells can break spacing |
| SYNTH_HDL_FRONTEND | slang | yosys's built-in SystemVerilog reader |
| CORE_UTILIZATION, PLACE_DENSITY | 30%, 0.6 | |

LVS is not run. The flow's `lvs` target has no rule file on this platform and only writes "LVS not supported on this platform".

## Timing and checks

Each corner is loaded on its own: one Liberty file (slow at 1.08 V and 125 C, fast at 1.32 V and -40 C), the project's SDC and propagated clocks. OpenRCX extracts the final database with the platform's rule set. That set is nominal only, so we scale R and C by 1.11 at the slow corner and by 0.89 at the fast corner, about the spread that sign-off gives the kit's RC corners. Before the figures are taken, the session must find:

- parasitics on every driver that has a load,
- nothing reported by check_setup (unclocked registers, unconstrained endpoints, loops),
- a finite worst slack, within one period, for both setup and hold.

The violation count adds up four checks:

- the detailed router's markers after its last iteration,
- antenna violations after routing and repair, counted by pin,
- markers of the kit's minimal KLayout deck on the final GDS, with its global density rules switched off (see below),
- max slew, max capacitance and max fanout violators at both corners.

## Results

Run on rtl/sequencer.sv with the pd input, two cores:

| corner | setup slack (ns) | hold slack (ns) |
|---|---|---|
| slow | 18.739 | 0.324 |
| fast | 19.367 | 0.101 |
| worst | 18.739 | 0.101 |

| item | value |
|---|---|
| standard cells | 225 |
| registers | 51 |
| clock buffers and dummy loads | 9 and 5 |
| port, hold and placement buffers | 59 (7 of them sg13g2_dlygate4sd3_1) |
| logic cells | 101 |
| cell area | 4,142 µm² |
| die | 20,732 µm² |
| router markers, antenna, KLayout, electrical | 0, 0, 0, 0 |
| runtime of the script | 79 s wall, 76 s user CPU |

The worst setup path runs from the bank b sign register to sign_b, which settles about 1.1 ns after the clk edge at the slow corner, against 20 ns. The worst hold check is the removal of rst_n at bank b's sign register at the fast corner. The worst recovery check, from pd to bank a's sel[1] register, has 388.5 ns of slack at the slow corner.

Before pd was added, the run of 22 December 2026 gave 18.733 ns and 0.116 ns with 231 cells, and the same RTL gave the same figures in every run.

With the platform's own tracks and layer adjustment, the same block took 75 s in the flow's stages instead of about 40 s, with global routing at 27 s instead of 4 s. Routing was clean in both.

## Failures met

### Density markers in the KLayout deck

- Failure: the first runs (on a stand-in design with the same ports) left 15 KLayout markers, all from global density rules of Activ, GatPoly, Metal1 to Metal5, TopMetal1 and TopMetal2.
- Cause: the deck judges density over the whole layout, and a 145 µm block of standard cells alone falls outside its ranges. With the flow's metal fill (USE_FILL = 1) 12 markers remained, because the flow fills no Activ or GatPoly and Metal1 to Metal5 stayed out of range.
- Fix: the script runs the deck with densityRules = false. Density is left to the chip's fill, which covers the whole die. Every other rule of the deck is checked.

### OpenSTA crash on the fanout count

- Failure: the timing session stopped with signal 11 inside sta::max_fanout_violation_count.
- Cause: the call crashes when no fanout check has run in the session yet.
- Fix: the session writes report_check_types for slew, capacitance and fanout first, then counts.

### Dummy loads without parasitics

- Failure: the annotation check listed three unannotated drivers, clkload0 to clkload2.
- Cause: these are dummy loads from the clock tree builder, and their outputs drive nothing, so their nets have no wire.
- Fix: the check skips a driver whose net has no load. A driver with a load and no parasitics still stops the run.
