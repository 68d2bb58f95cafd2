# Power-up with pd low

A line card may tie pd low and bring vdd up from a slow regulator. The bias core then starts at about 1.1 V of vdd, long before the OTAs and the op-amp can hold their output common mode. The clamp that holds the amplifiers at vcm after a wake must not open that early, because each OTA's switched-capacitor CMFB would then start from whatever the ramp left on its capacitors. The bias therefore checks the supply before the clamp timer may charge.

## Supply check

M23 is a diode-connected PMOS from vdd to node sense, and M24, a 1/8 copy of M1 on vn, sinks about 1.2 µA from sense. While vdd is less than the source-gate voltage that M23 needs for this current, M24 holds sense near vss. M25 turns sense into low_supply against the weak pull-up M26, and low_supply drives M27, which holds C1 (node timer) empty against M17. The timer can therefore only charge once vdd exceeds one PMOS gate voltage at the bias's own current plus one NMOS threshold, and the clamp opens about 0.7 µs after that, as before.

In normal operation sense sits 1.3 to 2.0 V above vss, low_supply within 16 mV of vss, and M27 is off. The check draws M24's current and M26's (table below) and loads vn with one more small gate, and nothing on vp. In power-down M24 is off (vn at vss) and M26 is off (gate on pd), so sense drifts up towards vdd and M25 holds low_supply low. When pd falls at 3.0 V or more, the check has let go before the core runs, so the wake keeps its timing.

| corner | M24 (µA) | M26 (µA) | sense (V) | low_supply (mV) |
|---|---|---|---|---|
| tt | 1.29 | 0.92 | 1.64 | 12.6 |
| ss_cold | 1.17 | 0.84 | 1.38 | 12.0 |
| ss_hot | 1.08 | 0.58 | 1.30 | 16.3 |
| ff_cold | 1.63 | 1.45 | 1.97 | 10.1 |

The figures are from the operating point of the bias alone at its corner's supply, with each output into an NMOS diode as in the OTA, on the working copy (a development deck that is not kept in the project).

### Sizes

| device | size (µm) | reason |
|---|---|---|
| M23 | PMOS 0.5 / 6 | sets the release at 2.3 to 2.4 V of vdd; 4 µm long gave 2.1 V and 12 µm 2.9 V |
| M24 | NMOS 0.5 / 4 | 1/8 of M1, about 1.2 µA, so the check tracks the core's current |
| M25 | NMOS 0.5 / 1 | short, so it overcomes M26 as soon as sense clears its threshold |
| M26 | PMOS 0.5 / 50 | weak pull-up as M8, on before the core runs, off in power-down |
| M27 | NMOS 0.5 / 0.45 | minimum, holds C1 empty against the 0.6 µA of M17 |

### Release against the amplifiers' needs

A development DC sweep (not kept in the project) raised vdd from 0.8 to 3.7 V with vcm at vdd/2, the bias loading both OTAs in unity gain with an ideal CMFB (cmfb = v(ibias) + output common mode - vcm) and the filter with its inputs at vcm. The release is the vdd at which timer first passes vdd/2 in that sweep.

| corner | release (V) | OTA common mode within 10 mV from (V) | op-amp common mode within 5 mV from (V) | bias output within 3% of 3.7 V value from (V) |
|---|---|---|---|---|
| tt | 2.34 | 1.54 | 1.80 | 2.32 |
| ss_cold | 2.40 | 1.72 | 1.84 | 2.40 |
| ss_hot | 2.40 | 1.58 | 1.86 | 2.28 |
| ff_cold | 2.30 | 1.48 | 1.74 | 2.34 |

The release stays 0.5 V above the supply on which both amplifiers hold their common mode, and 0.6 V below the 3.0 V minimum. It follows the same thresholds as the amplifiers' headroom, so it moves little over the corners.

## Benches

powerup (benches/powerup.sp, 1 µs ramp) and powerup_slow (benches/powerup_slow.sp, 1 ms ramp) share benches/powerup_body.sp. Each runs the whole IP with the line load of the wake bench. pd is tied low, vddd is present from the first time point, and clk runs from it. vdd and the references (refp, refn, vcm, each through 100 Ω with 100 pF) ramp together from 0 V. No node is preset, and the run starts from the operating point at vdd = 0. The symbols are +3 -3 +3 (pattern powerup in tcl/table.tcl), after 19 idle steps on the 1 µs ramp and 1297 on the 1 ms ramp, so that the first reset opens 13.06 µs and 12.5 µs after the ramp ends. `tclsh tcl/measure.tcl powerup RAW -idle STEPS -start SECONDS` reads the wake rows' figures from the end of the ramp.

powerup has rows of its own at every corner: powerup_wake (at most 10 µs), powerup_first_symbol (at most 0.01%), powerup_first_level (at most 2%) and powerup_clamp (at least 0). powerup_slow costs far more than the 600 CPU-seconds that a CI run may take (see Results), so its rows (powerup_slow_wake, powerup_slow_first_symbol, powerup_slow_first_level and powerup_slow_clamp, on the same limits) are in benches/powerup_slow.toml, which includes signoff/ashfir.toml and stays out of signoff/ so that CI does not run it. `make powerup-slow` runs it at the four corners outside CI, POWERUP_SLOW_JOBS at a time (two unless set), into build/powerup_slow/results.txt, with signoff's verdict on each row.

## Results

From `signoff sim signoff/ashfir.toml powerup --corner CORNER` on the working copy, schematics with the extracted array. The CPU time, time points (accepted, all) and Newton iterations are ngspice's own. Two simulations of ours ran at a time, beside other work on the machine.

| corner | wake (µs) | first symbol (%) | first level (%) | clamp lead (µs) | clamp opens after the ramp (µs) | CPU (s) | points (accepted, all) | iterations |
|---|---|---|---|---|---|---|---|---|
| tt | 4.45 | 4.4e-5 | 0.325 | 12.58 | 0.49 | 307 | 15,830, 19,696 | 73,064 |
| ss_cold | 4.45 | 1.0e-6 | 0.291 | 12.48 | 0.59 | 326 | 15,822, 20,040 | 71,679 |
| ss_hot | 2.11 | 3.0e-5 | 0.381 | 12.30 | 0.77 | 296 | 15,476, 19,480 | 69,228 |
| ff_cold | 4.45 | 4.9e-6 | 0.272 | 12.85 | 0.21 | 356 | 16,509, 20,504 | 78,020 |

These were run with the deck at most 10 ns a step. At 5 ns (below, "Power-up bench stopped at the ff crossings with 10 ns steps") the figures agree but for the wake time at ff_cold (5.23 µs) and the first-symbol figures, all under 4.1e-5%.

On the 1 µs ramp the core runs only after vdd has passed the check, so the clamp opens 0.5 to 0.9 µs after the bias outputs rise, as after a wake. The OTAs' common mode sets the wake time at every corner, and the bias outputs settle within 0.4 µs of the ramp's end.

`make powerup-slow POWERUP_SLOW_JOBS=4` on the working copy that became commit 99223e9 (decks at most 5 ns a step), with the crossings' last runs and then the clean-clone CI run beside it, judged the rows of benches/powerup_slow.toml:

| corner | wake (µs) | first symbol (%) | first level (%) | clamp lead (µs) | CPU (s) | points (all) | iterations |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.8e-5 | 0.325 | 303.0 | 5,169 | 373,697 | 1,206,400 |
| ss_cold | 1.54 | 1.0e-5 | 0.291 | 215.2 | 4,883 | 361,729 | 1,135,284 |
| ss_hot | 1.54 | 1.4e-5 | 0.381 | 217.9 | 4,866 | 358,297 | 1,120,864 |
| ff_cold | stopped | | | | 4,735 | 337,756 | 2,182,760 |

On the 1 ms ramp the clamp opens 200 to 300 µs before the ramp ends, once vdd passes the supply check, so the amplifiers have settled by the end of the ramp and the wake time is at most two steps. At ff_cold the run stopped with "timestep too small" at 943.36 µs (vdd at 3.40 V), 0.9 ns into a falling clk edge, as the 10 ns deck had stopped at 359 µs (1.29 V); it had taken 6.5 Newton iterations a point where the other corners took 3.1 to 3.2, so it was struggling long before the stop. The falling clk edge is where the crossing ff, 85 C, 3.6 V, bcs stopped on the 1 µs ramp with 10 ns steps, and where the clock generator's delay nodes leave the rails (doc/notes/clockgen.md, "Delay nodes beyond the rails"). signoff/pending keeps powerup_slow for ff_cold.

Attempts at ff_cold on the 1 ms ramp, each the whole run to its stop (the last two on development copies of signoff's deck for that corner, run with `ngspice -b` beside the clean-clone CI run):

| attempt | setting | stop | vdd at the stop | iterations a point | CPU (s) |
|---|---|---|---|---|---|
| 1 | gear, at most 10 ns (the deck before 99223e9) | 359.03 µs, 43 ns after a falling clk edge | 1.29 V | not kept | not kept |
| 2 | gear, at most 5 ns (the deck of 99223e9) | 943.36 µs, 0.9 ns into a falling clk edge | 3.40 V | 6.5 | 4,735 |
| 3 | trapezoidal, at most 5 ns | 365.28 µs, 50 ns after a falling clk edge | 1.32 V | 5.9 | 1,227 |
| 4 | gear, at most 2 ns | 362.11 µs, on a falling clk edge | 1.30 V | 5.1 | 2,394 |

Three of the four stop within 6 µs of each other, where vdd passes 1.29 to 1.32 V with clk running, and every stop sits on or just after a falling clk edge, where the clock generator's phases change. The fifth setting that ran the other stops through (gear with maxord = 1) costs 2.5 times the iterations and was not tried on the 1 ms ramp. The cause is not found. A short development deck that ramps every supply to a third of its level in 20 µs and then on at the slope of the 1 ms ramp, so that vdd passes 1.2 to 1.49 V between 20 and 100 µs with clk running, ran through at ff_cold (gear, at most 5 ns, 3.3 iterations a point), so the stop needs the state that the slow ramp builds up; the next step is to save every node of the slow run from 350 µs and trace the failing point.

The short benches that hold the bias, from `signoff sim signoff/ashfir.toml BENCH --corner CORNER` on the working copy:

| bench | figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| startup, 1 µs | settle_us | 0.203 | 0.238 | 0.409 | 0 |
| startup, 1 ms | settle_us | 0 | 0 | 0 | 0 |
| startup_pd, 1 µs | settle_us | 0.475 | 0.466 | 0.619 | 0.357 |
| startup_pd, 1 ms | settle_us | 0.475 | 0.469 | 0.618 | 0.356 |
| clockgen | gap_ns | 9.41 | 9.46 | 14.16 | 5.77 |
| clockgen | phases_at_rails | 1 | 1 | 1 | 1 |

The start-up figures are within 0.01 µs, and the clock gaps within 0.01 ns, of those of the clean-clone CI run of beedbb8.

The wake bench at tt read an off current of 0.541 µA (0.0107 µA before pd falls, 0.541 µA after pd rises from operation), a wake time of 5.01 µs, a clamp lead of 12.07 µs, a first symbol within 7.9e-7%, a first level of 0.325% and a glitch ratio of 0.934, in 321 CPU-seconds (12,551 accepted points, 15,812 in all, 62,333 iterations). The same bench on the bias without the supply check (commit 617144b) read 0.5406 µA, 5.01 µs, 12.074 µs, 2.1e-5%, 0.325% and 0.934, so the check adds 0.5 nA to the off current and delays the release by 3 ns.

## Design notes

### Start-up bench with the real clamp

The start-up bench once took the clamp from the bias, and on the 1 ms ramp at ff_cold it stopped with "timestep too small" at 0.29 ms, which is why it now holds the clamps open. The same case was run again with the real clamp on the circuit of commit 1cbea7e (a development copy of benches/startup.sp with clamp and clamp_b from the bias). It ran through at all four corners, and at ff_cold also with pivrel = 0.1, two threads and the first timer (M17 1 µm, C1 0.6 pF), each in 41,500 to 41,900 iterations and about 20,700 points. The stop did not come back, so it could not be traced to a single setting.

The run shows what the stop sat on. At 293.5 µs the core started on 1.06 V, with vp falling from 0.38 to 0.09 V in 0.4 µs, and both OTAs' outputs rose to within 0.1 V of vdd while the clamp still pulled them towards vcm. The clamp opened 0.7 µs later on the same 1.06 V, with every amplifier out of its range and the clamp switches barely on. This was the smallest step of the run (3.4 ns). The supply check removes the second event, because the clamp now opens at 637 µs on 2.29 V, where the amplifiers hold their common mode. With the check the case ran through at ff_cold in 42,102 iterations and 20,687 points.

### First supply check released above 3.0 V

The first cut had two diodes in the stack (M23 and an NMOS diode below it, on 1.2 µA). The sweep above put the release at 3.40 to 3.62 V, above the 3.0 V minimum supply, because these devices need 1.3 to 1.5 V each at this current. The NMOS diode was removed.

### Power-up bench stopped after the ramp

With the 20 ns maximum step of the other long benches, powerup stopped with "timestep too small" 76 ns after the 1 µs ramp at tt, with KLU, and again with the bias of commit 1cbea7e. Sparse ran that case through but stopped 160 ns after the ramp at ss_cold. Both stops came as the bias reached each OTA under the clamp, when the fold nodes leave the tail's level (the input pair near zero drain voltage) and rise towards vdd within 50 ns. KLU with at most 10 ns a step ran through at all four corners, and both power-up decks took at most 10 ns, until the crossings run below (they now take 5 ns).

### Power-up bench stopped at the ff crossings with 10 ns steps

- Failure: in the crossings run of 24 December 2026 on commit 81ee5d1 (doc/notes/crossings.md), powerup stopped with "timestep too small" at ff, -40 C, 3.6 V, wcs passives (0.969 µs, in the last 3% of the 1 µs ramp) and at ff, 85 C, 3.6 V, bcs passives (7.423 µs, 0.9 ns into a falling clk edge), and powerup_slow stopped at ff_cold at 359 µs, on 1.29 V of vdd. Every stop named node sel_a0 and a step of 1.25e-20 s.
- What was found: at the first stop both OTAs' bias arrives under the clamp (vbnc from 0.28 to 1.06 V and the fold and tail nodes from 5 mV to 0.75 V in the last 90 ns), the place of the earlier stops at 20 ns. At the second the clock generator's clk level shifter starts to flip; that run had already spent 8.7 Newton iterations a point before it stopped, against about 3.4 in a run that goes through. No node of either run left the rails by more than a junction's forward voltage before the stop, and the step falls to 1e-20 s within a few points. The same stops came with Sparse 1.3 in place of KLU (first case), and with itl4 = 100 or gmin = 1e-11 (both cases), with the same iteration counts to the point, so Newton is not running out of iterations; sel_a0 is the first node of the matrix, which ngspice names when the whole solution fails. Which device gives way was not found.
- Measured on development copies of the two crossing decks cut at 0.98 µs and 7.6 µs, each alone with one other run on the machine:

| copy | ff, -40 C, 3.6 V, wcs, to 0.98 µs | ff, 85 C, 3.6 V, bcs, to 7.6 µs |
|---|---|---|
| deck as it stood (gear, at most 10 ns) | stops at 0.969 µs (5,390 iterations, 11.4 s) | stops at 7.423 µs (20,738 iterations, 38.8 s) |
| at most 5 ns | through (1,504 iterations, 6.5 s) | through (10,773 iterations, 46.6 s) |
| at most 2 ns | through (2,227 iterations, 9.3 s) | through (15,574 iterations, 66.8 s) |
| gear with maxord = 1 | through (3,979 iterations, 16.8 s) | through (27,878 iterations, 109 s) |
| trapezoidal method | through (908 iterations, 4.4 s) | through (7,033 iterations, 27.0 s) |

- Fix: both power-up decks take at most 5 ns a step, and keep gear as every other long run does. With it, powerup ran through at the seven crossings and the four corners (figures in the results above and in the crossings note); at tt it took 84,000 iterations and 24,743 points in 305 CPU-seconds, against 73,064 and 19,696 at 10 ns, 15% more iterations. The figures agree with those at 10 ns but for the wake time at ff_cold, 5.23 µs in place of 4.45 µs: the wake time is read at the step clock, and the OTAs' common mode now comes inside 1 mV one step later.
