# Clock generator

The clock generator shifts clk from vddd to vdd and makes the two non-overlapping phases for the switched-capacitor CMFB of both OTAs. An lv inverter on vddd drives the wide hv pull-downs of a cross-coupled stage, as in the select level shifter, but the PMOS loads are long (0.3 µm by 11 µm). Each level shifter output then feeds two inverters in series, and the complement is taken between them:

- p1b = not ck, p1 = not p1b, so p1 is high while clk is high
- p2b = not ckb, p2 = not p2b, so p2 is high while clk is low

The cell has 14 transistors and no capacitor other than the wire loads.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | hv supply and ground |
| vddd | supply | logic level of clk |
| clk | input | step clock at vddd level |
| p1, p1b | output | phase 1 and its complement |
| p2, p2b | output | phase 2 and its complement |

## Non-overlap

The gap comes from the level shifter itself. On every clk edge one side is pulled down at once by its 2 µm pull-down, and the other side can only rise after that, through its long PMOS load. The rising side is therefore a ramp of several nanoseconds, while the falling side is fast. The phase that turns off follows the fast side and the phase that turns on waits for the ramp.

The inverters are skewed to widen the gap without slowing the turn-off. The first inverter (1 µm pull-up, 0.3 µm pull-down) trips high, so it responds early to the falling side and late to the rising ramp. The second inverter has the stronger pull-down (0.75 µm against a 1 µm PMOS), so p1 and p2 fall fast.

## Results

These figures come from the block's standalone development testbenches, which are not kept in the project. The project's own benches and the figures of their runs are in the README.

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

- The NOR generator set the gap with a long pull-up into a 7 µm by 7 µm cap_cmim. Its gap was 17 ns at ff_cold and 49 ns at ss_hot, and the late phase edge formed a second cluster of time points far from the clk edge. It cost too much in the whole-path transient, so we replaced it with the present circuit.
- With 0.3 µm by 3 µm loads in the level shifter the gap at ff_cold was only 0.7 ns. The gap grows steeply with the load length (4.9 ns at 8 µm, 7.3 ns at 10 µm with larger inverters), and we took 11 µm to keep more than 1 ns of margin at ff_cold.
- The inverters were first 2 µm wide (pull-downs of 0.5 µm and 1.5 µm) with 10 µm loads. Their gate load slowed the ramp, so the gap at tt was 12 ns and an edge cost more points (278 per period). Halving the inverters and lengthening the loads to 11 µm gave the sizes above.
