# Clock generator

The clock generator shifts clk from vddd to vdd and makes the two non-overlapping phases for the switched-capacitor CMFB of both OTAs. An lv inverter on vddd drives a cross-coupled hv level shifter with the select level shifter's sizes (2 µm pull-downs, 0.5 µm by 1 µm loads), so both of its outputs switch fast. Two cross-coupled NOR gates make the phases:

- p1 = nor(ckb, d2), so p1 is high while clk is high and p2 has gone
- p2 = nor(ck, d1), so p2 is high while clk is low and p1 has gone

Each phase drives an inverter for its complement (p1b, p2b), and a slow inverter (0.3 µm by 12 µm) after the complement gives the delayed copy (d1, d2) that holds the other NOR off. A 0.3 µm by 0.45 µm NMOS on ckb, with its gate on vddd_off, holds the shifter in its power-down state (ck high) while vddd is absent. The cell has 23 transistors and no capacitor other than the wire loads, 30 fF on each phase line and on the clk input and 20 fF on each delay node.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | hv supply and ground |
| vddd | supply | logic level of clk |
| clk | input | step clock at vddd level |
| p1, p1b | output | phase 1 and its complement |
| p2, p2b | output | phase 2 and its complement |
| vddd_off | input | vdd level, high while vddd is absent |

## Non-overlap

On each clk edge the phase that turns off falls one NOR delay after the level shifter flips. The other NOR waits until that phase has passed through its complement inverter and the slow inverter, so the gap is set by the 12 µm inverter. In a standalone testbench (clk through 1 kohm with 2 ns edges, 70 fF on each phase line) the gap between the falling phase reaching 10% of vdd and the rising phase leaving 10% was 11.6 ns at tt, 12.1 ns at ss_cold and 7.2 ns at ff_cold, at both clk edges, and every phase reached both rails.

## Earlier versions

The figures in this section are for the two earlier generators, from standalone development testbenches that are not kept in the project.

clk is driven at 1280 kHz through 1 kΩ with 2 ns edges, and each of the four phase lines carries 100 fF. The gap is the time from the falling phase reaching 10% of vdd (its complement 90%) to the rising phase leaving 10% (its complement 90%), taken at both clk edges. The delay is taken from clk at vddd/2 to p1 at vdd/2.

| corner | vdd (V) | vddd (V) | gap, clk rising (ns) | gap, clk falling (ns) | delay (ns) |
|---|---|---|---|---|---|
| tt | 3.3 | 1.20 | 10.9 | 10.7 | 21 |
| ss_cold | 3.0 | 1.08 | 11.0 | 11.0 | 22 |
| ss_cold | 3.0 | 0.97 | 11.2 | 11.2 | 22 |
| ss_hot | 3.0 | 1.08 | 16.4 | 16.4 | 31 |
| ss_hot | 3.0 | 0.97 | 16.6 | 16.7 | 31 |
| ff_cold | 3.6 | 1.32 | 7.2 | 6.3 | 14 |
| ff_hot | 3.0 | 1.08 | 14.0 | 14.0 | 26 |

Every phase line reaches both rails within 1 mV at every corner. The limit is a gap of 5 ns at every corner, and ff_cold is the tightest.

The same testbench, run for four clock periods at tt with `reltol=1e-4`, gear integration and a 20 ns maximum step, gives the simulation cost below. The clock source alone accounts for about 109 points per period.

| generator | transistors | time points | iterations | points per period |
|---|---|---|---|---|
| NOR with RC delay | 22 and two cap_cmim | 1690 | 5649 | 311 |
| skewed level shifter | 14 | 1408 | 4594 | 260 |

## Notes

- The whole-path runs at ff_cold, ss_cold and tt stopped with "timestep too small" on clock edges while the previous generator (a level shifter with 0.3 µm by 11 µm loads, its slow ramp setting the gap) was switching. Its slow regenerative ramp drove the phase inverters through their high-gain region for several nanoseconds. We went back to fast level shifter outputs and set the gap with the NOR pair and a slow inverter that drives only two gates. With it the 49-step run at ff_cold finished at trtol = 300.

- The NOR generator set the gap with a long pull-up into a 7 µm by 7 µm cap_cmim. Its gap was 17 ns at ff_cold and 49 ns at ss_hot, and the late phase edge formed a second cluster of time points far from the clk edge. It cost too much in the whole-path transient, so we replaced it with the present circuit.
- With 0.3 µm by 3 µm loads in the level shifter the gap at ff_cold was only 0.7 ns. The gap grows steeply with the load length (4.9 ns at 8 µm, 7.3 ns at 10 µm with larger inverters), and we took 11 µm to keep more than 1 ns of margin at ff_cold.
- The inverters were first 2 µm wide (pull-downs of 0.5 µm and 1.5 µm) with 10 µm loads. Their gate load slowed the ramp, so the gap at tt was 12 ns and an edge cost more points (278 per period). Halving the inverters and lengthening the loads to 11 µm gave the sizes above.

## Phases that move once a step

The falling clk edge, where only the CMFB phases move, costs about 72 of the 182 time points of a whole-path step at tt. We tried to move both phases at the rising edge alone, beside the selects, with a toggle flip-flop that halves clk so that each phase lasts one step.

- Failure: with a transmission-gate master-slave divider, and again with an edge-triggered divider of six NAND gates, whole-path runs stopped with "timestep too small" about 0.6 ns into a falling clk edge, after 2 to 41 steps. The step where it stopped moved with the solver (KLU or Sparse), the local error setting (trtol 20, 50 or 100), the method and the wire loads, and no node was near a rail at the last accepted point. gmin = 1e-10 or vntol = 1e-5 let a 16-step run through, but neither is an accuracy we want to give up, and the stop is not understood.
- The generator without the divider ran every one of those cases through, so we kept it. Sharpening d1 and d2 with an inverter pair each was tried as well and cost more (10,116 points against 8,827 on the same 49-step run).
- A third divider, of gated NAND latches on the level shifter's ck and ckb, with each phase the master's state gated by ck, stopped in the same way until each latch and clock node carried 5 fF of wiring. With it, 40-step path runs ran through at all four corners with 13% to 26% fewer Newton iterations. We did not take it at this stop, because the saving leaves CI over its 45 minutes and every latch node needs an initial condition in every deck (integration note, third pass over the cost of the long runs).

## Delay nodes beyond the rails

Found while tracing the power-up bench's stops at the ff crossings (doc/notes/powerup.md). d1 and d2, the outputs of the slow inverters MA7/MA8 and MB7/MB8, swing beyond both rails at every phase change: from -0.95 V to 4.15 V on a 3.3 V supply at tt (a development copy of the clockgen bench, `signoff sim signoff/ashfir.toml clockgen --corner tt` with d1 and d2 saved), and from -1.15 V to 4.66 V on 3.6 V at ff, 85 C, bcs passives (a development copy of the power-up deck). The cause is the slow inverter itself: the channel charge of its two 0.3 / 12 µm devices couples p1b's (p2b's) full swing into a node that holds only 20 fF of wiring and the gates of MB2/MB4 (MA2/MA4), and the 12 µm devices are too weak to hold it, so each edge forward-biases the drain junctions of MA7/MA8 (MB7/MB8) by about 0.9 V for a few nanoseconds. Every row is met with it, and PSP models those junctions, but in silicon that is carrier injection into the substrate and the wells at 2.56 MHz, beside the OTAs. It is not mended in this release: a change to the generator moves the clock gap and the cost of every long run, and goes through every row. signoff/pending lists it as clockgen_delay_overshoot.

A candidate mend, tried on development copies of the clockgen bench only (the generator's netlist edited by hand, run with `ngspice -b` in signoff's run folder of `signoff sim signoff/ashfir.toml clockgen --corner CORNER`): the slow inverters at 6 µm in place of 12 µm, which halves the coupled channel charge and doubles the drive, with 80 fF on d1 and d2 in place of 20 fF to keep the delay.

| copy | corner | d1 low (V) | d1 high (V) | gap (ns) |
|---|---|---|---|---|
| as drawn, 12 µm, 20 fF | tt | -0.95 | 4.15 | 9.41 |
| 6 µm, 80 fF | tt | -0.16 | 3.44 | 10.10 |
| 4 µm, 160 fF | tt | -0.06 | 3.34 | 12.10 |
| as drawn, 12 µm, 20 fF | ff_cold | -1.14 | 4.63 | 5.76 |
| 6 µm, 80 fF | ff_cold | -0.20 | 3.78 | 5.81 |

With 6 µm and 80 fF the overshoot falls to about 0.15 V at tt and 0.2 V at ff_cold, and the gap stays above 5 ns at ff_cold. It has not been run in any long bench, so its effect on the long runs' cost and on the power-up stops is not known.
