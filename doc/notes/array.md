# Switch and capacitor array

The array holds one bank, both sides. Each side has 24 cap_cmim units of 12 µm by 12 µm (216 fF) with their top plates on the summing node (sump, sumn) and 20 more units from the summing node to the output as Cf. Every unit is its own instance, so each one gets its own mismatch draw. The bottom plates sit on 16 nodes per side. Node k < 8 is a_k with one unit, and node k ≥ 8 is b_(k-8) with two units. Each node has one NMOS switch to vcm and one transmission gate to its side's reference bus, and both sides of node k share the gate lines of unit driver k.

The reference bus of each side is selected by a single NMOS to refn and a single PMOS to refp that share one gate line. Side p takes sgn and side n takes sgnb, so while sgn is high bus p is at refn and bus n at refp, and outp rises on a positive symbol. Because refn + Vtn lies above refp - |Vtp|, there is a band of gate voltages where neither device conducts, and the sign can change without joining refp to refn.

A transmission gate on each side shorts Cf while rst is high. Nothing else connects to a summing node.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | hv supply and ground |
| vcm, refp, refn | input | common mode and references |
| sump, sumn | inout | summing nodes, to the OTA inputs |
| outp, outn | inout | OTA outputs |
| rst, rstb | input | reset of Cf, high while reset |
| sgn, sgnb | input | symbol sign, high for a positive symbol |
| bon0 to bon15, bonb0 to bonb15 | input | bus switch gates of nodes 0 to 15 |
| con0 to con15 | input | vcm switch gates of nodes 0 to 15 |

The ports are in the order of the table, and each group of gate lines runs from index 0 to 15.

Wire loads are estimated at 50 fF per summing node, 30 fF per output, 100 fF per bus and 10 fF per node.

## Switch sizes

The vcm switch is a single NMOS. A bottom plate's charge is set by the switch that closes last, and the bus switch always closes after the vcm switch has opened, so the NMOS's charge injection leaves nothing behind. Its on-resistance with 1.35 V of drive settles a two-unit node in a few nanoseconds. The first cut had a transmission gate there too, and dropping its PMOS took 32 transistors out of each bank.


| switch | size (W/L in µm) | on-resistance |
|---|---|---|
| unit, to the bus | n 1/0.45, p 1/0.4 | 2.3 kΩ to 5.4 kΩ at tt, up to 10.1 kΩ at ss_hot (node at 2.15 V) |
| unit, to vcm | n 1/0.45 | 5.4 kΩ at ss_cold (1.35 V of gate drive at 3.0 V) |
| bus select, to refn | n 4/0.45 | 548 Ω at tt, 935 Ω at ss_hot |
| bus select, to refp | p 8/0.4 | 1.16 kΩ at tt, 1.36 kΩ at ss_hot |
| reset | n 6/0.45, p 6/0.4 | 517 Ω at tt, 825 Ω at ss_cold, 1.11 kΩ at ss_hot, 277 Ω at ff_cold |

In reset the OTA sees the reset switch in parallel with Cf and the 24 units (5.2 pF) from the summing node to ground, a pole-zero pair whose lag reaches the OTA loop when the switch is large. The OTA's phase margin in reset must be checked with these values.

## Results

These figures come from the block's standalone development testbenches, which are not kept in the project. The project's own benches and the figures of their runs are in the README.

The testbench drives every gate line through a levelshift and a unitdrive, takes the references through 100 Ω with 100 pF, and closes each side with a behavioural charge amplifier (0.2 mS into 5 pF and 10 MΩ) that stands in for the OTA. It resets, moves groups 0 to 7 out to the bus and back, changes the sign in a second reset, and moves a0 once more. Samples are taken 20 ns before each step ends.

| corner | node error at sample | a0 side p within 1 mV | a0 side n within 1 mV | b0 side p within 1 mV | step of 3 units | step of 1 unit | refp to refn charge at sign change |
|---|---|---|---|---|---|---|---|
| tt | below 0.1 µV | 10.2 ns | 18.3 ns | 12.0 ns | 149.79 mV to 149.84 mV | 49.93 mV to 49.94 mV | 3 aC |
| ss_cold | below 0.2 µV | 15.2 ns | 33.6 ns | 18.9 ns | 149.76 mV to 149.84 mV | 49.93 mV to 49.94 mV | 4 aC |
| ss_hot | below 0.3 µV | 19.5 ns | 43.1 ns | 34.0 ns | 149.75 mV to 149.84 mV | 49.93 mV to 49.94 mV | 3 aC |
| ff_cold | below 0.04 µV | 5.9 ns | 9.6 ns | 6.9 ns | 149.81 mV to 149.84 mV | 49.94 mV | 7 aC |

The ideal steps are 150 mV and 50 mV differential. The 0.1% shortfall is the finite gain of the behavioural amplifier. The slow tail of node settling (within 10 µV after 120 ns to 450 ns) follows that amplifier too.

The reset release moves both outputs by the same amount, 1.20 mV at tt, 0.65 mV at ss_cold, 0.60 mV at ss_hot and 1.97 mV at ff_cold, and the differential output by less than 1 nV. The difference between banks therefore comes from mismatch alone, which we have not simulated.

## Simulation cost

The array testbench holds 436 transistors (18 level shifters, 16 unit drivers and the array) and runs 23 steps with a maximum step of 20 ns and reltol = 1e-4.

| corner | CPU time (s) | time points |
|---|---|---|
| tt | 67 | 2594 |
| ss_cold | 143 | 2604 |
| ss_hot | 50 | 2544 |
| ff_cold | 114 | 2682 |

A step with a select edge takes 114 to 126 points at tt, of which about 57 fall in the first 5 ns and 29 are set by the maximum step. In a unit testbench of one level shifter and one unit driver over two edges, the driven input alone adds about 16 points per edge to a quiet run, the level shifter 28 more and the unit driver 39 more.

## Notes

- The reset switch was first 2 µm wide, 3.1 kΩ at ss_hot. With 5.2 pF on the summing node that puts the pole of the pair near 5 MHz, inside the OTA loop. We widened it to 6 µm. The pedestal rose from 0.40 mV to 1.20 mV at tt, on both outputs alike.
- The .subckt line of the netlisted array wraps onto continuation lines. The netlisting step uncomments only the first line, so the continuation lines stay behind a `*` and the subcircuit is left with its first 22 ports. The testbench here restores them. The netlisting step should uncomment the `*+` lines as well.
