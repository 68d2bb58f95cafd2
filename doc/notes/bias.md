# Bias

The bias is a beta multiplier with a 10 µA core. M2 is four times M1 and carries R1 and R2 in its source (about 18.7 kΩ at 27 C, half rppd and half rsil), and the PMOS pair M3 and M4 closes the loop. M5 to M7 copy M4 into the three outputs, each sourcing 10 µA into its consumer's diode-connected NMOS. Every PMOS is 8/4 µm, long against drift with the supply.

The start-up is M8 to M10. M8 is a weak pull-up (0.5/50 µm) on node kick. While the core is off, kick rises and M10 pulls vp down and lifts vn until the core conducts. M9 mirrors the core and then holds kick near 20 mV, which turns M10 fully off. The only current the start-up leaves flowing is M8's, 0.6 to 1.5 µA.

The cell contains 10 MOSFETs and one rppd.

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| ib_ota_a, ib_ota_b | output | 10 µA into each OTA's ibias |
| ib_opamp | output | 10 µA into the op-amp |

## Results

These figures come from the block's standalone development testbenches, which are not kept in the project. The project's own benches and the figures of their runs are in the README.

The testbench ramps vdd from 0 V through 10 Ω and loads each output with a 10/2 µm hv NMOS diode, as in the OTA. Settling is the time from the end of the ramp until every output stays within 1% of its value 20 µs after the ramp. A negative time means the outputs were already within 1% before the ramp ended.

| corner | output current (µA) | settling, 1 µs ramp | settling, 1 ms ramp | cell supply (µA) | start-up current (µA) |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 10.01 | 0.20 µs | -152 µs | 50.9 | 0.92 |
| ss, 3.0 V, -40 C | 7.52 | 0.24 µs | -135 µs | 38.4 | 0.84 |
| ss, 3.0 V, 85 C | 10.20 | 0.37 µs | -149 µs | 51.5 | 0.58 |
| ff, 3.6 V, -40 C | 9.91 | 0.00 µs | -140 µs | 51.0 | 1.45 |
| ff, 3.0 V, 85 C | 13.46 | 0.27 µs | -153 µs | 67.9 | 0.68 |
| ss, 3.6 V, -40 C | 7.61 | 0.11 µs | -135 µs | 39.3 | 1.27 |

The three outputs agree to the last printed digit. In the operating point M10 carries less than 1e-30 A at tt, at ss and -40 C and at ff and -40 C, so the start-up adds nothing to the core once it runs.

The output current spreads from 7.5 to 13.5 µA over the corners. The OTA was checked with these currents and keeps its loop gain and margins, and its supply current follows from 113 to 202 µA.

## Design notes

### First resistor gave 16 µA

R1 was first sized at 14 kΩ from the square-law estimate, and the core ran at 16.4 µA at typical. The core sits in moderate inversion, where the current falls more slowly with R than the estimate assumes. R1 was lengthened from 54 to 72.5 µm for 10.0 µA.

### Zero-current state

With M10 removed, the core stayed at zero current through a 1 ms ramp at ss and -40 C, with every output at 0.000 µA 20 µs after the ramp. With M10 in place the core starts at every corner above, for both ramps.

### Core current 44% high at ss, 85 C with bcs passives

At the crossing of ss transistors, bcs passives, 85 C and 3.0 V the core settled at 14.4 µA, and the start-up measurement refused the run because an output ended more than 40% from 10 µA. The start-up device is not the cause: at the end of a 1 µs ramp M10 carries 4.5e-30 A at that crossing. The resistor is. The startup bench at the end of its run read these resistances across R1 (voltage across it over the core current):

| corner | core current (µA) | R1 (kΩ) |
|---|---|---|
| tt | 10.00 | 18.65 |
| ss, 85 C, wcs passives (ss_hot) | 10.19 | 20.76 |
| ss, 85 C, bcs passives | 14.42 | 17.00 |

The core current goes as about R^-1.75, so the 10% low bcs sheet resistance of rppd and the rise of the core current with temperature add up at the hot bcs crossing. rppd's own temperature coefficient (170 ppm/K) does nothing against the second.

Half of the resistor is now rsil (R2, 0.5 µm wide, ten segments of 68.5 µm), whose +3100 ppm/K raises the resistance by about 9% at 85 C and lowers it by about 10% at -40 C. Runs of the startup bench with a 1 µs ramp (`signoff sim benches/crossings.toml startup --at tramp=1u` on a development copy), core current 29 µs after the ramp:

| corner | rppd alone (µA) | rppd and rsil (µA) |
|---|---|---|
| tt | 10.00 | 9.99 |
| ss_cold | 7.51 | 8.67 |
| ss_hot | 10.19 | 8.59 |
| ff_cold | 9.90 | 12.09 |
| ff, 85 C, 3.0 V, bcs | 13.45 | 12.19 |
| ss, 85 C, bcs | 14.42 | 13.05 |
| ss, -40 C, bcs | | 12.74 |
| ff, 85 C, 3.6 V, wcs | | 8.17 |

The spread over these corners narrows from 7.5 to 14.4 µA to 8.2 to 13.1 µA, and every corner is now within 31% of 10 µA. rsil's bcs sheet resistance is 14% low against rppd's 10%, so the cold bcs corners rise a little.
