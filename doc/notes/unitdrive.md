# Unit driver

The unit driver takes one select at the vddd logic level and makes the three gate signals for one group node on both sides of a bank. It is a level shifter with one inverter behind it, nine transistors in all:

- an lv inverter on vddd makes the complement of the select (inb)
- a cross-coupled hv stage with 2 µm by 0.45 µm pull-downs and 0.5 µm by 1 µm loads gives bon (follows the select) and con (its complement)
- an hv inverter on bon gives bonb, with a 1.5 µm by 0.4 µm pull-up and a 0.4 µm by 1 µm pull-down
- a 0.3 µm by 0.45 µm NMOS on bon, with its gate on vddd_off, holds bon low (and bonb and con high) while vddd is absent

bon and con drive NMOS gates, and bonb the PMOS gate of the bus transmission gate. The vcm switch is a single NMOS (see the array note).

| port | direction | function |
|---|---|---|
| vdd, vss | supply | hv supply and ground |
| vddd | supply | logic level of the select, 1.08 to 1.32 V |
| in | input | select at vddd level |
| bon, bonb | output | NMOS and PMOS gates of the bus switches |
| con | output | NMOS gates of the vcm switches |
| vddd_off | input | vdd level, high while vddd is absent |

The cell carries wire estimates of 30 fF on the select input and 20 fF on each gate line.

## Break-before-make

A cross-coupled stage always pulls its falling output down first, and its rising output follows only once the falling one has turned the opposite load on. Both of its outputs drive NMOS switches, so the switch that turns off does so at once and the one that turns on waits for the slow side. When the select rises, con falls and the vcm switch opens before bon can rise. When it falls, bon falls and the bus NMOS opens, bonb rises through its strong pull-up and opens the bus PMOS, and con rises only after that through its 1 µm load.

## Design notes

- The first cut had a level shifter per select followed by a driver of four inverters (14 transistors a node). The 32 drivers and 36 level shifters held about 470 of the 850 transistors of the whole path, and device load is 80% of a whole-path run's CPU time. Merging the level shifter into the driver and taking the vcm switch down to one NMOS gives 8 transistors a driver and 3 a node. The whole circuit then had 595 transistors, and it has 601 with the present op-amp.
- With the same 49-step run at tt (KLU, trtol = 50), the circuit with the merged drivers took 114.8 CPU-seconds for 8,827 time points, against 198.6 s and 8,848 points for the first cut without KLU.
