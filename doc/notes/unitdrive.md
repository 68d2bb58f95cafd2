# Unit driver

The unit driver makes the four gate signals for one group node on both sides of a bank. It has four hv inverters and no interlock:

- bonb = not in, bon = not bonb
- conb = not inb, con = not conb

| port | direction | function |
|---|---|---|
| vdd, vss | supply | hv supply and ground |
| in, inb | input | select and its complement from the level shifter |
| bon, bonb | output | NMOS and PMOS gates of the bus switches |
| con, conb | output | NMOS and PMOS gates of the vcm switches |

## Break-before-make

Every inverter turns its switch off fast and on slowly. The first inverters (1.5 µm by 0.4 µm pull-up, 0.4 µm by 1 µm pull-down) trip high and the second inverters (0.6 µm by 1 µm pull-up, 1 µm by 0.45 µm pull-down) trip low. When in rises, inb falls and conb rises before in has crossed the high trip point of the bus inverter, so the vcm switch is off before bonb starts to fall. When in falls, the same holds with the roles exchanged.

The level shifter adds to this, because its falling output always leads the rising one. Driven by ideal complementary inputs with no such lead, the gap is still 0.44 ns at ff_cold.

## Results

These figures come from the block's standalone development testbenches, which are not kept in the project. The project's own benches and the figures of their runs are in the README.

The driver is fed by a levelshift from a 2 ns edge through 1 kΩ, with 20 fF on bon and con and 30 fF on bonb and conb. A switch is counted as conducting while its NMOS gate is above 1.65 V or its PMOS gate is below 1.65 V. This is stricter than the real thresholds, because every switch terminal sits between 1.15 V and 2.15 V. The gap is the time between the outgoing switch's last gate crossing and the incoming switch's first one. The float is the time from the outgoing switch's first crossing to the incoming switch's last one.

| corner | vdd (V) | gap, in rising (ns) | gap, in falling (ns) | float, in rising (ns) | float, in falling (ns) |
|---|---|---|---|---|---|
| tt | 3.3 | 0.80 | 0.80 | 1.99 | 1.98 |
| ss_cold | 3.0 | 0.68 | 0.68 | 1.95 | 1.95 |
| ss_hot | 3.0 | 1.13 | 1.12 | 2.98 | 2.97 |
| ff_cold | 3.6 | 0.55 | 0.54 | 1.30 | 1.28 |
| ff_hot | 3.0 | 0.96 | 0.95 | 2.48 | 2.46 |

Every output reaches both rails. The limits are a positive gap and a float of at most 5 ns at every corner.

Because nothing interlocks the two pairs, the gap depends on the line loads. With 40 fF and 60 fF on every line the float at ss_hot is 4.8 ns. With the vcm lines four times as heavy as the bus lines (10 fF and 15 fF against 40 fF and 60 fF), or the reverse, the gap at ff_cold falls to 0.19 ns. Lines that differ more than that should be checked again.

In a four-edge testbench at tt the driver costs 667 time points and 2034 iterations, against 676 and 2129 for the NOR and NAND interlock it replaced. The main saving is the device count, which drops from 12 to 8 per driver.

## Notes

- The previous driver gated bon with a NOR of inb and con and conb with a NAND of inb and bonb. It met the same limits with 12 transistors. The 32 drivers of the two banks held about a third of the transistors in the whole path, so we replaced it with four inverters.
- The first inverter version used 0.45 µm and 0.4 µm lengths throughout. Its gap with ideal complementary inputs was 0.16 ns at tt, so it relied on the level shifter lead. We lengthened the weak devices to 1 µm, which gives 0.44 ns at ff_cold without that lead.
- A version with 0.3 µm by 2 µm weak devices had a gap of 1.2 ns with ideal inputs, but its float at tt was 5.1 ns, over the limit.
