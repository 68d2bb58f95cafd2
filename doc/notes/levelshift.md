# Level shifter

The level shifter takes a bank's sign or reset from the vddd logic level to vdd. The selects have level shifters of their own inside the unit drivers. An lv inverter on vddd makes the complement of the input, and the two signals drive the wide hv pull-downs of a cross-coupled stage with weak hv PMOS loads. It has seven transistors and no static current, and a 30 fF wire estimate on its input. The seventh, a 0.3 µm by 0.45 µm NMOS on outb with its gate on vddd_off, holds out high while vddd is absent (see the supply order note).

| port | direction | function |
|---|---|---|
| vdd, vss | supply | hv supply and ground |
| vddd | supply | logic level of the input, 1.08 to 1.32 V |
| in | input | select at vddd level |
| out | output | follows in, at vdd level |
| outb | output | complement of out |
| vddd_off | input | vdd level, high while vddd is absent |

The pull-downs (2 µm by 0.45 µm) see only vddd on their gates, which is 0.97 V at ss_cold with vddd 10% below its minimum. The PMOS loads are 0.5 µm by 1 µm, so the pull-down wins by a wide margin at that corner. The falling output always leads the rising one, because the rising side waits for the cross-coupled PMOS to turn on.

## Results

These figures come from the block's standalone development testbenches, which are not kept in the project. The project's own benches and the figures of their runs are in the README.

The input is driven through 1 kΩ with 2 ns edges, and the outputs drive one unitdrive loaded with 20 fF to 30 fF per gate line. Delay is taken from in at vddd/2 to the output at vdd/2.

| corner | vdd (V) | vddd (V) | out rise (ns) | out fall (ns) | outb fall (ns) | outb rise (ns) |
|---|---|---|---|---|---|---|
| tt | 3.3 | 1.20 | 1.25 | 0.39 | 0.92 | 0.84 |
| ss_cold | 3.0 | 1.08 | 1.70 | 0.75 | 1.23 | 1.30 |
| ss_cold | 3.0 | 0.97 | 4.92 | 3.29 | 4.58 | 3.91 |
| ss_hot | 3.0 | 1.08 | 1.93 | 0.70 | 1.31 | 1.45 |
| ss_hot | 3.0 | 0.97 | 3.82 | 2.16 | 3.35 | 3.06 |
| ff_cold | 3.6 | 1.32 | 0.89 | 0.24 | 0.67 | 0.52 |
| ff_hot | 3.0 | 1.08 | 1.34 | 0.37 | 0.95 | 0.91 |

Every case flips fully to both rails. The limit is 50 ns at ss_cold.
