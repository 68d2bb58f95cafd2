# Integration notes

Failures met while putting the blocks together and building the benches, each with its cause and fix.

## Array ports lost in the netlist

- Failure: the netlisted array declared only 22 of its 77 ports, so every bank instance had too many nodes.
- Cause: xschem continues a long `.subckt` line of the top cell on `*+` lines, commented out like the `.subckt` line itself. Our netlist script restored only the first line.
- Fix: scripts/netlist.sh restores the `*+` continuation lines that follow the `.subckt` line.

## No operating point with the switched-capacitor CMFB

- Failure: the operating point of any bench with an OTA stopped on a singular matrix at the OTA's `cmfb` node, and the first path run never started.
- Cause: `cmfb` connects only to capacitors and gates, so it has no DC level.
- Fix: every run carries `rshunt=1e12`. The OTA outputs then start near a rail, and the 32 idle steps in reset leave the CMFB ten times the time it needs to settle. The AC benches (ota_loop, opamp_loop, noise) set the `cmfb` level instead, through 1 Gohm (10 Mohm, noiseless, in noise), at the value that puts the output common mode at vcm. The op-amp loop and clock generator benches later gained a 1 GH inductor beside that resistor (see "CMFB level of the loop and clock generator benches left to the transient fallback"). The same benches hold each summing node's charge at DC with resistors that copy the capacitor ratios.

## Common-mode loops that no bench could break

- Failure: the OTA's CMFB senses its outputs inside the cell, and so did the op-amp's resistive sense. A probe at the output pins left both common-mode loops closed, so no bench could measure their phase margin.
- Fix: the OTA takes its CMFB sense through its own pins (sensep, sensen), tied to its outputs in the bank. The op-amp takes the sense midpoint at a pin (cms), and the sense resistors and capacitors moved into filter_network. The benches put their probes between those pins and the nets that drive them.

## .noise aborted with "Too many iterations without convergence"

- Failure: the noise bench ran its operating points but `noise` aborted.
- Cause: ngspice refuses a noise input source that has no AC value and reports it as a convergence failure.
- Fix: the noise bench has its own input source with `ac 1`, which drives nothing.

## Whole-path runs far over their CPU budget

- Failure: the first whole-path runs at tt took about 20 CPU-seconds per 781.25 ns step, about 100 CPU-minutes for the path pattern, against the budget of 8.
- Cause: about 900 PSP transistors cost about 11 ms per Newton iteration, and each step took about 320 time points (trtol = 7). Most points came from the clock edges: the step clock and the clock generator's delayed phase edges made separate clusters twice a period.
- Fix, first part: unit drivers of four inverters (8 transistors instead of 12) and a clock generator without its RC delay. This saved 28% of CPU time on a 49-step run at tt. The clock generator was later changed again (see its note).
- Fix, second part: trtol = 300 instead of the default 7, so the time step follows the 20 ns maximum between edges. The capacitors and the PSP charges conserve charge, so the settled levels hardly depend on the step. On a 49-step run at tt, trtol = 50 against 7 moved the bank outputs at the sample points by at most 0.1 uV and four-step plateau means at the smoothed output by at most 31 uV. On the same run at ff_cold, trtol = 300 took 4,879 time points, about 100 a step.
- Failure on the way: with 30 fF of estimated wiring on each select and clock input, behind the benches' 1 kohm, runs at trtol = 300 and even trtol = 100 stopped with "timestep too small" right at clock edges, always naming the node sel_a0. Without those input loads the same runs (levels at tt, levels at tt with mismatch seed 1, path at ss_cold) passed 40 us. We left the input wiring out, so it is not simulated.
- Failure on the way: with the previous clock generator, trtol = 1000 (gear, also with maxord = 1), trtol = 200 (gear) and trtol = 100 (default method) stopped runs at tt, ss_cold or ff_cold with "timestep too small" a few nanoseconds after a clock edge. The last accepted points had nodes beyond the rails, which a tighter local error test would have refused. With the present clock generator, gear with trtol = 300 and the default method with trtol = 100 both finished the 49-step run at ff_cold. Each signoff run shows whether trtol = 300 holds at every corner and seed.

## Whole-path operating point failed

- Failure: the path run at tt stopped before its first time point. Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, naming the node sel_a0.
- Cause: each of the 36 level shifters and the clock generator's level shifter is a latch, so the operating point has many solutions, and a small change in the netlist (the input wiring loads, taken out just before) was enough to lose it.
- Fix: the select table generator adds a `.nodeset` for every level shifter, unit driver and clock generator node in the state of the table's first row, and the OTA outputs at vcm. The operating point then converges with dynamic gmin stepping in about 13 CPU-seconds.

## trtol = 300 did not hold for the whole path

- Failure: with the nodesets, the path run at tt still stopped with "timestep too small" 14 ns after the third rising clk edge, as the clock generator's phase 1 turned on the OTAs' CMFB switches while the OTA outputs were still near a rail.
- Fix: the path deck sets trtol = 50, because function_typical rests on it. In the clean-clone run the path ran through at all four corners, in about 63 CPU-minutes each. The start-up deck sets trtol = 50 too, because its 1 ms ramp stopped at tt. The levels, noise and loop benches keep the configuration's trtol = 300, because 24 levels runs at trtol = 50 would take CI to about 150 minutes on 8 cores. In the clean-clone run the levels runs at tt, ss_cold and ff_cold and seven of the first seventeen seeds stopped, and those rows are listed in signoff/pending.

## Cost of the long runs, second pass

- Failure: at trtol = 300 the levels runs stopped at three corners and seven seeds, a path run took about 21 CPU-minutes alone at trtol = 50, and CI took about 100 minutes.
- Measured on a 49-step run at tt (8 idle steps, symbols +3 -1): the first cut took 198.6 CPU-seconds and 8,848 time points without KLU. With the select level shifters merged into the unit drivers and one NMOS to vcm (595 transistors), KLU and trtol = 50 it took 114.8 s and 8,827 points. Time points per step did not move (about 180), so the saving is the device count and KLU. trtol = 100 took 100.0 s and 6,986 points and also ran through at ss_cold and ff_cold, but trtol = 100 had stopped whole-path runs of the first cut, so we did not take it. A 50 ns maximum step saved little more and moved the smoothed output by up to 158 uV between points.
- Of a step's 182 points at tt, about 85 sit in the 150 ns after the rising clk edge, 72 in the 150 ns after the falling edge, where only the CMFB phases move, and 26 in between, where the 20 ns maximum step sets them.
- The idle steps before the first symbol were there only for each OTA's switched-capacitor CMFB to charge from a rail. The stimulus now holds both CMFB phases high while the operating point is solved (.ic on p1, p2 and their complements), so C1 to C4 and cmfb start at their settled charge and are released at the first time point. The path run prints first_hold_change_mv, the held level of the first symbol against the next symbol of the same level on bank a, and it read -0.03 uV in the path run at tt on the schematic with 8 idle steps.
- The wire loads on the select, sign, reset and clk inputs are back in (30 fF each), with 20 fF on every unit driver gate line.

## Path run stopped at ss_cold on a quiet rising edge

- Failure: in the clean-clone CI run of 22 December (about 04:00), the path run at ss_cold stopped with "timestep too small" at 152.344 us, exactly on the rising clk edge of step 195, naming the node sel_a0. Every other run of that CI ran through. Nothing but the clock moves at step 195 (bank a in reset, bank b holding), and the run had taken 7.7 Newton iterations a time point against 4.0 at tt.
- Attempts, each a path run at ss_cold with one setting changed: vntol = 1e-5 stopped at 67.188 us (step 86), trtol = 20 at 15.625 us (step 20) and the trapezoidal method at 89.844 us (step 115). Each stop fell exactly on a rising clk edge of a step where no select, sign or reset moves, and every stop reported a time step of 2.5e-20.
- The clk source was a pulse, whose edges ngspice works out from its period, while every select edge comes from a PWL with its own times. The stimulus now drives clk from a PWL with every edge listed. The same path run at ss_cold then ran through (signoff sim, -72.74 dB, 49,621 time points, 3.8 Newton iterations a point, 830 CPU-seconds with the CI run beside it), and in the clean-clone CI run after the change every path and levels run ran through at every corner.
- Failure: in that run, levels seed 13 stopped at 151.172 us, on a falling clk edge, with "timestep too small" naming sel_a0. It had taken 10.5 Newton iterations a time point where the other seeds took 5.2, so the run had been struggling long before it stopped. The same seed ran through with the pulse clock (0.0103%). The stop is not understood, and the row stays open in signoff/pending with the other 19 seeds' figures.


## Levels seed 13 stops under KLU

We reran seed 13 of the levels bench at tt as plain ngspice decks made from the signoff run's deck, one run at a time, each with one other run on the machine. The stop repeats at 151.172 us with "timestep too small" (2.5e-20 s). The node that the message names is only the first one that fails the convergence test, so sel_a0 says nothing about the cause.

- Runs cut at 25, 50 and 100 us take about 4.05 Newton iterations a time point, as the other seeds do. From 100 us to the stop it takes about 16 a point, while the time points a step stay at 170 to 199. The solution goes bad slowly, not at one edge.
- itl4 = 30 stops at the same time point with the same counts.
- abstol = 1e-11 stops earlier, at 116.797 us.
- trtol = 40 runs through (214,793 iterations, 55,196 points, 732 CPU-seconds).
- The same deck without `.options klu`, on ngspice's Sparse 1.3 solver, runs through at 4.05 iterations a point (200,435 iterations, 49,461 points, 858 CPU-seconds). The cause therefore lies with the KLU solve of this circuit and seed, not with the circuit's own behaviour. The plateau figure of that run was not kept.
- Without KLU, seed 1 takes 899 CPU-seconds against 662 with it, with the same 199.6k iterations, and the nominal levels run 874 s against 763 s. Dropping KLU would add about 36% to every long run and take CI past its 45 minutes.

We first kept KLU and trtol = 50 and left row plateau_mismatch open. The clean-clone CI run of 22 December 2026 (14:40, with the sign of each symbol now set at step 25 of the bank's previous cycle) stopped seed 13 at exactly the same time point, 151.172 us.

KLU in ngspice pivots by the relative pivot tolerance pivrel alone (default 1e-3), and refactors with the pivot order of its last full factorisation. With a small pivrel it keeps pivots that have become poor as the circuit's state drifts, which fits a Newton loop that converges more and more slowly. We tried the option on seed 13, with the CI run's own deck:

- pivrel = 1e-2 stopped earlier, at 70.7 us (176,710 iterations, 21,518 points, 251 CPU-seconds).
- pivrel = 0.1 ran through at 4.05 iterations a point (200,325 iterations, 49,438 points, 582 CPU-seconds), and read a worst plateau error of 0.0103%.

pivrel = 0.1 costs nothing on the runs that already finished. With the CI run's decks and only the option changed:

| run | CI run (pivrel 1e-3) | pivrel = 0.1 |
|---|---|---|
| levels, tt | 561 s, 198,150 iterations, plateau 0.00258% | 559 s, 198,090 iterations, plateau 0.00257% |
| path, ss_cold | 718 s, 250,032 iterations, -72.7345 dB | 700 s, 250,020 iterations, -72.7335 dB |
| path, ff_cold | 757 s, 272,912 iterations, -76.8174 dB | 769 s, 272,906 iterations, -76.8180 dB |

The CPU times were taken with three to four runs on the machine. pivrel = 0.1 is now part of the one options line in the configuration for every run.

In the clean-clone CI run that followed (22 December 2026, 15:48, commit cd7e6ed), every levels seed ran through, seed 13 read 0.0103% in 632 CPU-seconds with 200,325 iterations, and row plateau_mismatch was met with a worst seed of 0.0566% (seed 9).

## Cost of the long runs, third pass

The clean-clone CI runs of cd7e6ed and e90d016 took 67 and 64 minutes against the 45 planned. In the second of them the spec check started the model bench only after every earlier row's runs had been handed out (2,162 s into the check), because runs start in the order of the locked rows, and the bench then ran its block simulations before its transistor path, 843 s in all. The planted model fault added 804 s after the check, almost all of it the same path at tt. The critical path is therefore about an eighth of the path and levels work, plus two path runs.

- The model bench now starts its transistor path first and runs the bank and filter simulations and the model beside it, which takes the block runs (about 105 s) off both the spec check and the model fault.
- The levels decks stop at 156.64 us (200.5 steps) instead of 163.28 us, because the last plateau and the last hold window end at step 200. This saves 4% of each of the 24 levels runs.

The clean-clone CI run of b6d0794, which has both changes, passed in 3,916 s: the spec check took 3,062 s and the faults 834 s. The levels runs took 4% fewer Newton iterations (190,164 at tt against 198,090), but every path took 4% to 13% more CPU time for the same 260,053 iterations than in the run of e90d016, and the model bench started later (2,230 s), so CI was no faster. On the same decks, with two runs on the machine, a path run at tt took 741 CPU-seconds and a levels run 531.

We measured where a path run spends its time on the first 40 steps of the path bench at tt (31.25 us, the deck of the CI run of e90d016), with one to seven runs on the machine:

| run | accepted points | all points | Newton iterations | CPU (s) |
|---|---|---|---|---|
| the deck as it stands | 7,203 | 9,286 | 37,277 | 99.9 |
| both OTAs' CMFB phases held, the clock generator still switching | 6,982 | 9,060 | 37,375 | 99.0 |
| clk held low, so the clock generator never moves | 2,570 | 2,884 | 8,749 | 29.2 |
| trtol = 7 (reference for the waveform) | 13,860 | 19,284 | 65,891 | 177.3 |

The OTAs' recovery from the CMFB switching costs almost nothing. The clock generator's own switching takes three quarters of the Newton iterations. On its own, with 40 fF on each phase line and 20 clk periods, the generator took 4,423 points, and 2,057 without its two slow delay inverters. A chain of three or five fast inverters, or an rhigh resistor into the NOR input, cost as much as the slow inverter. Every node that moves costs three to five points a nanosecond, so the cost follows the time during which the generator is switching, and the non-overlap gap must last at least 5 ns at ff_cold.

Two levers were tried and not kept:

- chgtol, the charge floor of the local error test (default 1e-14). At 1e-13, 3e-13 and 1e-12 the 40-step run took 75.9, 51.3 and 47.3 CPU-seconds. The bank outputs at the sample points moved by at most 1.5, 2.4 and 2.8 uV, but the smoothed output moved by up to 122, 127 and 317 uV against the trtol = 7 run, where the deck as it stands is within 38 uV. The clock generator bench at ff_cold read a gap of 5.53 ns at 1e-13 against 5.77 ns, and stopped with "timestep too small" at 3e-13. The setting makes the timing figures less true, so the default stays.
- A clock generator whose phases change once a step (third attempt). A master-slave divider of gated NAND latches on the level shifter's ck and ckb (they are never both high) toggles at each rising edge, and each phase is the master's state gated by ck, so exactly one phase is on during the high half of each step and the gap is half a period. Without wiring on the latch nodes, a standalone generator with gear stopped at ff_cold about 0.6 ns into a falling clk edge (clk from a PWL) and at ss_hot on a rising edge (clk from a pulse), as the earlier dividers did, and ran through at ff_cold with the trapezoidal method. With 5 fF on each latch and clock node it ran through at tt, ss_cold, ss_hot and ff_cold, and so did the 40-step path runs, whose Newton iterations fell from 37,277, 36,365, 35,195 and 39,298 to 28,153, 31,577, 30,280 and 29,183 (13% to 26% fewer), with 28 more transistors. Every latch node then needs an initial condition in every deck, because the operating point settles the symmetric latches halfway. By our estimate the saving would take CI to about 50 minutes, still over its 45, against a new architecture for the CMFB phases that every long run would have to prove again, so it was not taken at this stop.

## Path at ff_cold takes 2.7 times the Newton iterations with the bias 20% up

In the clean-clone CI run of 9e0ea1b the path run at ff_cold ran for about an hour of CPU, where the other corners took 1,050 to 1,140 s. We ran the first 15 us of the path bench at ff_cold on development copies, side by side with that CI run, so only the ratios mean something:

| copy | bias core at ff_cold | accepted points | Newton iterations | CPU (s) |
|---|---|---|---|---|
| 9e0ea1b, R1 half rppd and half rsil | 12.1 uA | 4,180 | 50,886 | 282 |
| the same with R1 all rppd, 72.5 um (the bias before issue 13) | 9.9 uA | 3,578 | 18,707 | 131 |
| the OTA's 40% branch alone, before power-down and rsil (ba30d8f) | 9.9 uA | 3,588 | 18,781 | 125 |
| R1 all rppd, shortened to 64.7 um for about 12 uA at ff_cold | about 12 uA | 5,495 | 50,391 | 322 |

At the sample points of the first pulse the outputs of the first two agree within 3 mV, and both follow the ideal ramp. The cost follows the bias current, not the resistor's model: rppd alone at the same current costs as much as the rsil mix. Power-down's devices cost nothing here. Which block needs the extra iterations at the higher current is not yet found. The rsil mix raises the bias at ff_cold because rsil's bcs sheet resistance is 14% low and it falls with temperature, and it is kept because it brings the hot bcs crossing within the start-up bench's range.

The same CI run took 4.57 ms a Newton iteration for the path at tt (248,647 iterations, 1,135 s), against 3.03 ms in the CI run of b6d0794 (260,053 iterations, 788 s). The circuit has 637 transistors against 601, 6% more device loads. A path run at tt of the OTA's 40% branch alone (the copy of ba30d8f above), with five to eight other runs on this machine, took 3.67 ms an iteration (256,025 iterations, 939 s), so most of the rise is likely the machine and its load, which we have not measured apart.

Every run that starts from the table's nodesets took about three times its tt iterations at ff_cold in that CI run (path 754,519 against 248,647, levels 550,559 against 182,267, quiet 429,109 against 140,677). The wake bench, which starts in power-down with nothing preset, took 79,399 iterations at ff_cold against 73,403 at tt. The start from the nodesets is therefore the next place to look.

Runs of the first 3 us of the path at ff_cold on an otherwise idle machine, from the same nodeset start, put the extra iterations on the OTAs:

| copy | Newton iterations | all time points |
|---|---|---|
| 9e0ea1b as it stands (bias 12.1 uA) | 8,582 | 1,019 |
| the op-amp fed 10 uA from an ideal source, the OTAs from the bias | 8,730 | 1,033 |
| both OTAs fed 10 uA from ideal sources, the op-amp from the bias | 3,640 | 904 |
| R1 all rppd (bias 9.9 uA) | 3,636 | 904 |

So the OTAs at about 12 uA, started from the table's operating point, need more than twice the Newton iterations a point. Which of their nodes does so is not yet found.

The same 3 us at ff_cold, each deck as signoff wrote it with one line changed and run alone with ngspice, narrowed it down further:

| change | Newton iterations | all time points |
|---|---|---|
| none (pivrel = 0.1) | 8,582 | 1,019 |
| OTA b fed 12.1 uA from an ideal source, OTA a from the bias | 4,210 | 900 |
| OTA a fed 12.1 uA from an ideal source, OTA b from the bias | 4,810 | 909 |
| both OTAs fed 12.1 uA from ideal sources | 3,632 | 900 |
| 27 C in place of -40 C | 3,519 | 856 |
| timer node of the bias held at vdd, or the pd pull-downs of ib_ota_a and ib_ota_b removed | 9,214 and 8,872 | 1,045 and 1,032 |
| rshunt = 1e10, or gmin = 1e-11 | 9,254 and 8,545 | 1,046 and 1,016 |
| Sparse 1.3 in place of KLU | 3,610 | 900 |
| pivrel = 1e-3 (the default), 3e-3, 5e-3 or 1e-2 | 3,617 to 3,624 | 900 |
| pivrel = 2e-2, 3e-2 or 5e-2 | 8,300 to 8,655 | 989 to 1,008 |
| pivrel = 0.2 | 3,623 | 900 |
| pivrel = 0.5 | operating point fails (singular matrix at the op-amp) | |

The OTAs at 12.1 uA cost nothing by themselves. The extra iterations come from KLU: with the OTAs' bias lines tied to the shared mirror at -40 C, pivrel between 2e-2 and 0.1 keeps a pivot order under which Newton converges slowly at every point. Sparse 1.3 and pivrel outside that band run at the rate of the other corners. At tt, ss_cold and ss_hot, pivrel = 1e-2 changed the iterations of the same 3 us by at most 5 of about 3,200.

Seed 13, whose stop at pivrel = 1e-3 and 1e-2 set pivrel = 0.1, bounds the band from below. pivrel = 0.2 is the one setting that both sides leave: it pivots for accuracy as 0.1 did, and it lies above the band that slows ff_cold.

With pivrel = 0.2 in the configuration, `signoff sim` ran seed 13 of the levels bench through (184,444 iterations, 46,589 points), and at ff_cold the path (271,068 iterations, shape error -80.876 dB), the levels bench (198,613 iterations) and the quiet bench (153,862 iterations, isolated pulses -86.51 dB) at about the rate of tt, against 754,519, 550,559 and 429,109 in the CI run of 9e0ea1b. The short benches at the four corners met their rows, but for the op-amp loop at ss_cold, whose operating point Sparse 1.3 could not find at pivrel = 0.15, 0.2 or 0.25 and found at 0.1. That deck keeps pivrel = 0.1 in its own options line, and read the same figures as with 0.1 in the configuration.

## Two threads in the long runs

The path, levels, quiet, settling, noise, loop and start-up decks did not set num_threads, so ngspice ran each of them on its default of two threads, while the decks that were written later, and the model bench's own path decks, set one. On the first 3 us of the path at tt, run alone, two threads took 20.23 CPU-seconds of user time (11.01 s wall) and one thread 13.55 s (13.62 s wall), with the same 3,289 Newton iterations. The decks were the same in the CI runs of b6d0794 and 9e0ea1b, so this does not explain the rise from 3.03 to 4.57 ms a Newton iteration noted above. With eight runs at a time in CI, the second thread adds CPU time and competes for the cores. Every deck now sets one thread.

## The model bench in four parts

The model bench's path now runs in four parts of four symbols (doc/notes/model.md) in place of two halves, so that its wall time, and that of its planted fault at the end of CI, falls from that of 160 steps to that of 96, for 35% more CPU on the path than one whole run.

## The CI run of beedbb8

The clean-clone run of `.ci/run` on beedbb8, with the three changes above and nothing else running on the machine, took 3,819 s and 24,442 CPU-seconds of user time, against 6,483 s and 37,644 s for 9e0ea1b. The spec check of ashfir took 2,880 s and the planted faults 923 s. The path at tt took 248,694 Newton iterations in 759 s of analysis time (3.05 ms an iteration, against 4.57 ms before), and at ff_cold 271,068 in 823 s. A levels run took 172k to 199k iterations at the corners and 182k to 187k for the seeds, in 532 to 699 s. The row figures agree with those of 9e0ea1b to the digits that the README prints, but for the worst plateau at ff_cold (0.0008% against 0.0007%). The worst seed is still seed 18 at 0.0512%, and both configurations ended SIGNOFF PASS with all six planted faults caught. signoff noted that the operating points of the op-amp loop and clock generator benches converged only through ngspice's transient fallback.

CI now fits the 70 minutes of this release but not the plan's 45. A path run at tt takes 12.6 CPU-minutes and a levels run 9.2, against 8 and 6.5. The faults check ran for 923 s after the spec check. Its model fault runs the four path parts again, and fault_mode the wake bench at four corners.


## CMFB level of the loop and clock generator benches left to the transient fallback

- Failure: signoff noted that the operating points of the op-amp loop and clock generator benches converged only through ngspice's transient fallback. Run alone as signoff writes them (`signoff sim`, working copy on 1cbea7e), both solve at tt, ss_hot and ff_cold without it. At ss_cold the op-amp loop took the fallback in 7 of its 50 analyses, all in the bisection of state 3 (bank a at +3), and the clock generator bench in 5 of its 20 bisection steps. Dynamic gmin stepping, true gmin stepping and source stepping all failed first. The only node that ngspice named was a PSP noise node in the clock generator (`xclock.xmb2`, singular matrix), which has nothing to do with it.
- Cause: each OTA's `cmfb` node, which the benches drive through 1 Gohm alone. Its output common mode moves about 120 mV for every 1 mV on `cmfb`, and while gmin stepping adds its conductance to every node, 1 nS cannot hold `cmfb`, so the outputs swing from rail to rail as gmin falls and Newton loses them. The transient fallback runs for 10 us, against a time constant of about 0.7 ms at `cmfb` (1 Gohm on the CMFB capacitors and the sink gates), so it returned `cmfb` 6 to 8 mV from its level. The bisection then steered by those points. In the op-amp loop at ss_cold it ended with the common mode of bank a at 1.521 V and of bank b at 1.563 V in state 3, where 1.65 V was wanted, and in a plain ngspice rerun of the clock generator deck at ss_cold the last bisection step left the OTA outputs at about 2.15 V.
- Fix: a 1 GH inductor beside each 1 Gohm level resistor, at the bench side. At DC it ties `cmfb` to the level source, so every operating point solves with dynamic gmin stepping, and from 100 Hz up its impedance is over 600 Gohm, so the AC sweeps and the transient see the 1 Gohm alone. Both benches then solve every operating point without the fallback at all four corners, and state 3 of the op-amp loop at ss_cold puts both banks within 0.2 mV of 1.65 V. The op-amp loop deck keeps pivrel = 0.1 in its own options line.

Rows before and after the change, each a `signoff sim` run of the working copy, run alone or beside one other run:

| corner | clock_gap (ns) | opamp_swing_budget (%) | pm_opamp (deg) | pm_opamp_cm (deg) |
|---|---|---|---|---|
| tt | 9.4099, 9.4099 | 2.3190, 2.3168 | 95.929, 95.929 | 78.956, 78.956 |
| ss_cold | 9.464, 9.464 | 2.1479, 2.4191 | 96.401, 96.326 | 81.287, 81.324 |
| ss_hot | 14.161, 14.161 | 2.9401, 2.9401 | 98.557, 98.556 | 79.610, 79.610 |
| ff_cold | 5.772, 5.772 | 1.937, 1.937 | 93.437, 93.437 | 78.438, 78.437 |

The figures agree but for state 3 of the op-amp loop at ss_cold, whose operating point was wrong before. Its gain drop over the swing reads 2.42% in place of 2.15%, within the row's 5%. The op-amp loop at ss_cold took 89 CPU-seconds in place of 185, because the bisection no longer runs transient fallbacks.

## Short bench for a miswired unit driver

- Failure: the planted fault that wires group 5's unit driver to group 4's select was caught only by row model, which runs the whole model bench again, about 1,200 CPU-seconds.
- Fix: the bank_groups bench drives bank a alone, with the model's bank block circuit (bias, clock generator, bank and the filter as load), through reset and then one more group a step from group 0 to group 15 (26 steps, 20.3 us, table from `tclsh tcl/table.tcl groups`). The measurement takes the held level at the end of each step, divides each group's step by its units (one for groups 0 to 7, two for 8 to 15), and prints the worst of them against the mean unit step of the walk (group_step_error_pct). Row bank_group_step holds it at 5% at every corner, and the fault entry now names that row.

| corner | group_step_error_pct (%) | unit step (mV) | CPU (s) | time points | Newton iterations |
|---|---|---|---|---|---|
| tt | 0.0296 | 49.85 | 46.6 | 5,950 | 23,474 |
| ss_cold | 0.0251 | 49.87 | 53.9 | 6,201 | 23,528 |
| ss_hot | 0.0344 | 49.83 | 45.3 | 6,004 | 22,759 |
| ff_cold | 0.0223 | 49.87 | 52.6 | 6,388 | 25,887 |

The figures come from `signoff sim signoff/ashfir.toml bank_groups` on the working copy, and the CPU time is ngspice's analysis time. With the fault patched into a copy of the working copy, the same bench at tt read 100.05% at group 5, whose unit now moves with group 4.

## Cost of the long runs, fourth pass

CI on a machine with two cores needs its user time well under 14,000 CPU-seconds, and the clean-clone run of beedbb8 took 24,442. We looked again at where that time goes and what this release adds.

- The 24 levels runs (four corners and 20 seeds) take more than half of it, at about 185,000 Newton iterations each. Their pattern, corners, seeds and solver settings are fixed, so only a cheaper step would help them. Three quarters of every long run's iterations sit in the clock generator's switching (third pass above). The one change that cut them, phases that change once a step, saved 13% to 26% of the iterations on 40-step runs, which would still leave every levels run near 140,000, and it is a new architecture for the CMFB phases that every long run would have to prove again. It was not taken at this stop.
- Two planted faults reran long benches. unitdrive_neighbour_select reran the whole model bench (about 1,240 CPU-seconds) and is now caught by row bank_group_step, a 20 us bench at one bank (about 50 CPU-seconds a corner). fault_mode reran the wake bench at four corners (about 1,100 CPU-seconds) and is now caught by the locked start-up row, whose measurement reads a bias that never starts as the whole span after the ramp.
- The wake bench lost its fourth symbol and gained four idle steps, and takes about 15% fewer iterations (62,363 at tt against 73,384).
- This release adds the power-up bench at four corners (about 73,000 iterations each, like a wake run), the supply order bench (about 2,300 iterations a corner), the bank group bench (about 23,500), the planted fault clamp_stuck (the wake bench again at four corners), and 44 transistors in every long run (vdddsense and the level shifters' pull-downs). A path run at tt took 251,500 iterations against 248,694.

The aim of 12,000 CPU-seconds is therefore out of reach with this circuit and these rows, and sim_cost stays in signoff/pending with the figure of the clean-clone run.

## Cost of the long runs, fifth pass

A document change on ec0de9a, with its decks, twice failed to land because CI did not finish within its 7,200 s, and clean-clone runs of that change took 11,212 s (24 December 2026) and 10,090 s (25 December, 64,358 CPU-seconds of user time). Their Newton iterations were those of 78690ac (path at tt 251,500, levels at tt 184,629), but an iteration of the path at tt took 8.7 to 9.8 ms against 3.05 ms in the run of beedbb8: the machine had slowed, not the circuit. The copies below are the path deck at tt as `signoff sim signoff/ashfir.toml path --corner tt` wrote it, cut to its first 20 steps and run alone with `ngspice -b` outside the project; the as-built copy took 135.6 s for 18,010 iterations (7.5 ms each) at the start of this pass.

Where the iterations go (each copy with the clock generator's subcircuit edited by hand):

| copy | Newton iterations | all time points |
|---|---|---|
| as built | 18,010 | 4,474 |
| clock generator replaced by ideal phase sources with 1 ns edges (a bound, not a design) | 9,374 | 2,978 |
| the same with 5 ns edges | 9,698 | 3,021 |
| the generator switching on its own wire loads, ideal phase sources driving the OTAs | 17,415 | 4,827 |
| slow inverters 0.45 um long, so no delay (a bound, not a design) | 14,641 | 3,907 |
| level shifter of 4 um pull-downs with 1 um by 0.45 um loads | 18,442 | 4,777 |
| a generator that sets the gap with two skewed inverters on one slow ramp into 8 um by 8 um of MIM (gap 7.0 ns at ff_cold) | 22,286 | 5,333 |

The generator's own switching takes the extra iterations, not the OTAs' reply to the phases, and the speed of the phase edges changes little. The ramp generator spreads its events over 40 ns after each clk edge in place of 20, and costs more.

ngspice bounds each charge's local error by trtol times reltol times the larger of the charge and chgtol (its routine CKTterr, which the OSDI devices call for each charge). With reltol = 1e-4 that floor is 1e-18 C, a tenth of ngspice's default of reltol = 1e-3 with chgtol = 1e-14, and it binds on the switching nodes, whose charges are about 1e-15 C. On the same 20-step copy, against the as-built copy at the 20 sample points (20 ns before each rising clk edge):

| chgtol | Newton iterations | all time points | bank outputs, largest change | smoothed output, largest change |
|---|---|---|---|---|
| 1e-14 (default) | 18,010 | 4,474 | | |
| 3e-14 | 14,763 | 3,490 | not read | not read |
| 5e-14 | 14,380 | 3,209 | not read | not read |
| 1e-13 | 12,145 | 2,695 | 1.9 uV | 14.2 uV |
| 1e-12 | 7,332 | 1,631 | 0.8 uV | 114 uV |
| 1e-11 | 5,639 | 1,265 | 3.4 uV | 356 uV |

The third pass tried 1e-13 on every deck and kept the default, because the clock generator bench's gap at ff_cold moved from 5.77 to 5.53 ns and the smoothed output moved by up to 122 uV against a trtol = 7 reference. This pass gave 1e-13 to the path, levels and quiet decks alone (and their race and d_cosim copies), whose figures are sampled levels, means and fits, not times, and kept the default in every other bench, on a development commit that was later taken back. Full runs at tt with `signoff sim` (chgtol = 1e-13 in the options of a scratch copy, clkb without its wire load), against the clean-clone CI run of 25 December on the decks of ec0de9a:

| run | Newton iterations, 1e-13 against default | figures, 1e-13 against default |
|---|---|---|
| path, tt | 166,849 against 251,500 | shape error -76.660 against -76.636 dB, clock image -68.405 against -68.401 dB, power 4.94709 against 4.94708 mW, first hold change -1.57 against -0.14 uV |
| levels, tt | 122,680 against 184,629 | worst plateau 0.00131% against 0.00110%, gain error 0.36007% against 0.36011% |
| levels, seeds 1 to 7 | 121,808 to 130,282 against 180,093 to 186,892 | each of the eight plateau errors within 0.0005 percentage points of the default's; worst 0.0718% against 0.0715% (seed 7) |
| quiet, tt | 96,851 against 143,365 | pulse error -84.127 against -84.096 dB, quiet offset 0.00050% against 0.00052% |

A plateau error of 0.0005 percentage points is 2.5 uV on a +-1 plateau of 0.5 V, a three-hundredth of the 0.15% row.

- Failure on the way: levels seed 11 stopped at 3.908 us with "timestep too small" (node sel_a0 named), 1.4 ns into a rising clk edge. The last accepted step of 0.8 ns took the clock generator's input inverter through its whole switch (clkb from 1.20 to 0.12 V, ck to -0.22 V). clkb was the one net of the generator without an estimated wire load. With 5 fF on it, the first 5 us of seed 11 ran through (3,771 iterations against 5,375 with the default chgtol), and so did 40-step cuts of seed 11 (23,800 iterations), seed 13 (23,395), levels at ff_cold (27,903) and the path at ss_cold (22,592), ss_hot (25,955) and ff_cold (27,938). Each cut is the CI deck of ec0de9a with chgtol = 1e-13 and the load added. With the default chgtol the load changes the cost by 1% (5,442 against 5,375 iterations on seed 11's first 5 us), and the clock gap reads 9.408, 9.459, 14.156 and 5.76 ns at tt, ss_cold, ss_hot and ff_cold, as before.
- Tried and not helping at the stop, each on seed 11's first 5 us with chgtol = 1e-13: itl4 = 50, gmin = 1e-13, pivrel = 0.1 (it stopped at the second rising edge in place of the fifth) and chgtol = 2e-13. 3e-14 and 5e-14 ran through.
- A clean-clone CI run of that development commit, with model/typical.args made again on the loaded clkb (started at 07:55 on 25 December 2026 and stopped by hand at 09:35, once its path, levels and model runs had ended) ran the four path runs through, in 160,792, 154,825, 178,050 and 193,115 Newton iterations at tt, ss_cold, ss_hot and ff_cold (251,500, 244,746, 234,713 and 272,249 in the clean-clone run of 25 December on the decks of ec0de9a), and levels at the four corners in 118,420, 113,395, 130,866 and 141,586 (184,629, 179,439, 172,230 and 199,577 in that run). Seed 11 ran through (119,863). Quiet took 93,464 and 88,280 iterations at tt and ss_cold (143,365 and 139,286), the wake bench, which kept the default, 63,927 at tt with the clkb load (63,321), and the model row read 0.1088% of peak (0.1096%) with args_differ 0 on the new parameter file. Seeds 10 and 14 stopped with "timestep too small" (node sel_a0 named) at 100.013 us and 51.576 us, each about 13 ns after a rising clk edge, where the delayed phase comes on. Seed 10 with the candidate mend of the delay nodes (slow inverters 6 um long, 80 fF on d1 and d2) stopped earlier, at 25.795 us, again 14 ns after a rising edge.
- With chgtol = 5e-14 on the same decks, seed 14 ran to 52 us (48,624 iterations) and seed 10 to 100.5 us (95,450), about a fifth fewer than the default takes there. `signoff sim signoff/ashfir.toml levels` at 5e-14 (the decks of that development commit with the levels deck changed, eight runs at a time, 09:12 to 10:31) ran 22 of the 24 runs through with 18% to 26% fewer iterations than the same runs took in the clean-clone run of 25 December (146,640 at tt against 184,629; worst plateau 0.00114% at tt against 0.00110%). It stopped levels at ff_cold at 85.157 us and seed 13 at 3.907 us, each 1.4 ns into a rising clk edge, as seed 11 had at 1e-13 before the clkb load.
- The stops are not understood. Each sits in the clock generator's switching, moves when the step sequence moves, and Newton fails all the way down to a step of 2.5e-20 s. A setting that stops one or two of the 24 levels runs, at 1e-13 or at 5e-14, cannot stand in CI, and its saving is worth having only on all of them, so chgtol, the clkb load and the model parameters made with it were taken back, and the decks are those of ec0de9a. This is attempt 4 below.
- The planted fault clamp_stuck reran the wake bench at four corners, one after another on the one core that signoff gives each of the six faults on 8 cores, after the spec check, about 2,000 s of CI's wall time. It is now judged on row wake_clamp_tt, wake_clamp at tt alone, which a clamp that never opens fails at every corner. This change stays. On a patched copy (clamp_stuck.patch applied, `signoff sim signoff/ashfir.toml wake --corner tt`) the row read -43.28 us against at least 0, and first_level_wake 65.6%. In the clean-clone run of 273d3eb on 25 December 2026 the planted faults took 335 s after the spec check (4,959 s), and CI 5,320 s and 38,622 CPU-seconds of user time, at 5.3 ms a Newton iteration of the path at tt.

## The CPU aim of 12,000 seconds: attempts and analysis

The aim is CI's user time in a clean-clone `.ci/run` on 8 cores, with every row, corner, seed, pattern and solver tolerance as they are.

| attempt | change | saving | run that measured it |
|---|---|---|---|
| 1 | one thread a run in every deck, the model bench's path in four parts started first, the levels decks ending at step 200.5 | 37,644 to 24,442 CPU-seconds (35%) | clean-clone CI runs of 9e0ea1b and beedbb8 |
| 2 | planted faults aimed at short benches (bank_groups for the miswired unit driver, the start-up row for the dead bias), the wake bench one symbol shorter | about 2,300 CPU-seconds of fault reruns down to about 300, and 15% of the wake bench's iterations | development runs (fourth pass above); the CI run of 78690ac took the iterations of beedbb8's within 2% with the new benches added |
| 3 | a clock generator whose phases change once a step (development copies, not taken) | 13% to 26% fewer iterations on 40-step path runs at the four corners | third pass above |
| 4 | chgtol = 1e-13 in the path, levels and quiet decks, with 5 fF on clkb (not taken: levels seeds 10 and 14 stopped, and at 5e-14 levels at ff_cold and seed 13) | 24% to 37% fewer iterations in the path runs and in the levels runs at the four corners; 18% to 26% in 22 levels runs at 5e-14 | fifth pass above; clean-clone CI run of the development commit, stopped by hand |

Analysis: the 24 levels runs alone take about 185,000 Newton iterations each, 4.4 million in all. At 3.05 ms an iteration, the fastest that a CI run has measured (beedbb8, path at tt), that is about 13,500 CPU-seconds before any other run, and the four path runs add about 1 million iterations (3,000 s). The levels pattern, its four corners and twenty seeds are the specification's. Attempt 3, the largest lever found, would leave the levels runs near 10,000 s and CI near 19,000 s. Attempt 4 cut more, about a third of the path and levels iterations, but stopped levels runs at both settings tried; even with it the 24 levels runs would take about 120,000 iterations each, about 8,800 CPU-seconds at 3.05 ms. The aim is therefore out of reach with this architecture, where every run simulates the clock generator's switching at transistor level on every edge; sim_cost stays in signoff/pending with the best figure of a clean-clone run, 24,442 CPU-seconds (beedbb8), and the figure of the latest one.

The clean-clone run of 99223e9 (24 December 2026, 03:07) took 37,589 CPU-seconds of user time and 8,089 s, and ended SIGNOFF PASS for both configurations. Four 1 ms power-up runs (`make powerup-slow`) and three development runs shared the 8 cores with it for its first 80 minutes, and each of its simulations then got about half a core, so neither figure is CI's on a free machine. Its long runs took the same Newton iterations as those of 78690ac (path at tt 251,500, levels at tt 184,629), but for the power-up bench at 5 ns (84,000 against 74,004 at tt) and the supply order bench at 10 ns (2,710 against 2,302 at tt). Its planted faults took 1,170 s after the spec check, most of it clamp_stuck's wake runs.
