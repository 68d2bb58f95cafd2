# Array layout

The array of one bank is drawn by layout/array.tcl, a single Magic script that places the kit's own cap_cmim, sg13_hv_nmos and sg13_hv_pmos cells with `magic::gencell` and draws the wires between them. `make layout` writes build/layout/array.gds and `make layout-png` draws doc/array_layout.png. The cell is 222.6 µm wide and 246.2 µm tall (54,804 µm²). The capacitor array with its vss ring takes 186.8 µm by 192.8 µm of that, and the switches and the channel that feeds them sit in a band 53 µm tall below it.

## Capacitor array

The 88 units stand in 8 columns of 11 rows inside a ring of 42 dummies. Rows are 14 µm apart. The columns belong to the sides as p n n p p n n p, and two columns of one side that stand side by side are 22 µm apart while every other pair is 16 µm apart. Each column therefore has exactly one close neighbour column of the other side and none of its own, so no unit takes fringe from a top plate of its own side in the next column. At 22 µm the gap between a top plate and the next column's bottom plate is 9.6 µm, beyond the 8 µm halo of Magic's fringe model.

The map below has row 10 at the top. F is a Cf unit and a0 to b7 are the bottom-plate nodes. The a units of each side fill the centre, each b node's two units are point-symmetric about the centre, and so are the sets of a, b and Cf units of each side. Each n unit sits next to its p unit in the same row.

```
row 10   F  F  F  F  F  F  F  F
row  9   b7 b7 b2 b2 b0 b0 b3 b3
row  8   F  F  b1 b1 F  F  F  F
row  7   b6 b6 F  F  a7 a7 b4 b4
row  6   F  F  a4 a4 a3 a3 F  F
row  5   b5 b5 a0 a0 a1 a1 b5 b5
row  4   F  F  a2 a2 a5 a5 F  F
row  3   b4 b4 a6 a6 F  F  b6 b6
row  2   F  F  F  F  b1 b1 F  F
row  1   b3 b3 b0 b0 b2 b2 b7 b7
row  0   F  F  F  F  F  F  F  F
side     p  n  n  p  p  n  n  p
```

- Top plates reach TopMetal2 through four TopVia2 cuts each. A 4 µm TopMetal2 strip runs over each column and on over the whole dummy row at both ends, so the units at the ends of a column see the same strip as the others. The strips of side p join in a bar over the top of the vss ring (sump) and those of side n in a bar over its bottom (sumn). Each bar runs out to a TopMetal2 descent beside the array, sump on the left and sumn on the right, down to its reset switch.
- Bottom plates drop through Via4 and Via3 to Metal3 tracks under their own column, one track for each unit and one shared track for the Cf units of the column, and the tracks run down to the channel. Metal4 strips tied to vss lie under every gap between rows, where the tracks would otherwise see the TopMetal2 strips, and Metal4 covers the tracks from the bottom dummy row to the ring. No bottom-plate wire runs under a summing-node strip without Metal4 or Metal5 between them.
- Both plates of every dummy are tied to vss through Metal5 and TopMetal1 tabs to the ring. A dummy then carries no charge, and it loads neither a reference nor vcm. LVS drops the dummies as shorted devices.
- The end rows hold only Cf units. A unit there has no summing-node plate above or below it in its column, so it lacks about 0.03% of the fringe that the other units have, and in Cf that difference is only a gain.

## Switches and channel

The channel under the array has one Metal2 track for each of the 32 bottom-plate nodes, a free track, then outn and outp. The column tracks come down on Metal3 and the switch slices reach up on Metal1, so no two wires of the channel cross on one layer.

Below the channel, 32 slices of three switches stand in node order (p0, n0, p1, n1 and so on). Each slice has the NMOS to vcm in the top row, the NMOS to the bus in the middle row and the PMOS to the bus in the bottom row, in one n-well strip. Gate lines of a node run in Metal1 between its p and n slice and leave on Metal4 to the bottom edge. A substrate tie strip runs between the top two rows and an n-well tie strip under the PMOS row. The bus selects and side p's reset switch sit to the left of the slices, side n's reset switch to the right. The bus selects and reset switches are turned a quarter so that their widths lie along the rows.

| port | layer | place |
|---|---|---|
| vdd | Metal1 | n-well tie strip along the bottom |
| vss | Metal1 | substrate tie strip, tied to the ring at both sides |
| vcm | Metal3 | rail over the vcm switches, labelled at its left end |
| refp, refn | Metal2, Metal3 | bus selects, left of the slices |
| sump, sumn | TopMetal2 | bars over the top and the bottom of the ring |
| outp, outn | Metal2 | top channel tracks, at their left and right ends |
| rst, rstb | Metal5 | lines along the bottom edge |
| sgn, sgnb | Metal4 | bottom edge under the bus selects |
| con0 to con15, bon0 to bon15, bonb0 to bonb15 | Metal4 | bottom edge, under the slices of their node |

## Step bench

benches/array_step.sp tests the extracted array alone. Ideal sources hold sump and sumn at 1.65 V as the amplifier's virtual ground would, and a copy of each source's current charges an ideal 1 pF capacitor, so the charge that reaches a summing node reads as a voltage. The gate lines are driven through 1 kΩ with 2 ns edges and the references through 100 Ω with 100 pF. Node k moves from vcm to its bus at 200 ns + k · 800 ns, break before make, and returns 400 ns later. Bus p is on refp and bus n on refn, so side p steps by +0.5 V and side n by −0.5 V. Once every node is back at vcm, outp and outn step by 0.5 V to measure Cf. Charges are read 5 ns before each step and 5 ns before its node returns, on a 1 ns grid.

- step_error_pct is the worst, over the 16 nodes and both sides, of a step's charge per unit against the mean unit of its side (the side's 16 step charges over 24).
- ratio_error_pct is the worse side's mean unit against one twentieth of its Cf charge.

A b node with one unit, a unit on the wrong node or a lost Cf unit moves one of these by at least 5%. A run that stops short, or a side whose steps move charge the wrong way, prints no figure. The rows hold step_error_pct to 0.05%, below the 0.08% mismatch of one unit, because a systematic error appears in every sample and adds to the fixed part of the plateau budget. They hold ratio_error_pct to 0.1%, a gain error that the fit takes out but that flags any coupling onto Cf. Mismatch is not simulated in this bench. It judges the layout's own systematic error, and mismatch is judged on the whole path by the levels rows.

## Sign-off

Every figure below comes from `signoff run -j 2 signoff/array.toml` of 22 December 2026, which ended in SIGNOFF PASS. The extracted capacitances come from `signoff extract signoff/array.toml` on the same layout.

| check | result |
|---|---|
| drc | no violation in the kit's KLayout decks (main deck and maximal deck). Density is not run, since the cell is no finished tile, and antenna rules are not run. |
| lvs | match, with 104 MOSFETs and 88 cap_cmim units. The 42 dummies are dropped as shorted. |
| pex | 2105.7 fF of wiring capacitance in all, capacitance only |
| spec | both rows met at all four corners (table below) |
| faults | tests/faults/layout_cf_off_sum.patch caught by lvs, which found 35 cap_cmim in the layout against 34 in the schematic (parallel ones counted as one) and one unit's top plate on a net of its own |

The schematic that LVS reads is build/layout/array_lvs.spice, which make writes from the netlisted array without its 38 cparasitic wire-load estimates. With them, LVS fails because the schematic holds elements that can't be drawn.

| extracted wiring capacitance (fF) | side p | side n | schematic estimate |
|---|---|---|---|
| summing node, all | 190.5 | 171.3 | 50 |
| summing node to vss | 120.2 | 100.8 | |
| summing node to its output | 22.9 | 22.9 | |
| between the summing nodes | 18.9 | 18.9 | |
| bottom plate to its own summing node, per unit | 1.078 | 1.083 | |
| bottom plate to the other summing node, per unit | 0.033 to 0.038 | 0.033 | |
| a node, all | 28.7 to 47.5 | 29.7 to 48.8 | 10 |
| b node, all | 62.3 to 85.9 | 65.7 to 84.2 | 10 |
| output, all | 274.9 | 274.1 | 30 |
| bus, all | 51.2 | 50.2 | 100 |

The bottom-plate wiring to a unit's own summing node, about 1.08 fF or 0.5% of a unit, is alike for every unit within 0.003 fF. The loads on the summing nodes and outputs are several times the schematic's estimates, so the OTA loop rows must be run again on the extracted array.

| corner | step_error_pct | ratio_error_pct | unit charge (fC) | Cf charge (fC) |
|---|---|---|---|---|
| tt | 0.00080 | 0.0299 | 109.48 | 2190.3 |
| ss_cold | 0.00073 | 0.0272 | 120.26 | 2405.8 |
| ss_hot | 0.00073 | 0.0272 | 120.31 | 2406.8 |
| ff_cold | 0.00087 | 0.0332 | 98.66 | 1973.9 |

Unit and Cf charges are the bench's own figures in the same run. The whole run of the configuration takes about 25 s of wall time on two cores, of which the four bench runs take 19 s.

## Failures on the way

### Metal4 tracks under TopMetal1 strips

- Failure: in a Magic extraction of a 4 × 3 test array with a TopMetal1 strip over each column, a Metal4 track under a column coupled 0.35 fF to that column's strip, about 0.05 fF for each gap between rows that it crossed. A track from the top row would have added 0.2% to its unit.
- Cause: the strip bridges the 0.8 µm to 2.8 µm gaps between the units' Metal5 plates, and in a gap nothing lies between the track and the strip. Vss strips of Metal5 in the gaps halved the coupling but could not close it, since Metal5 must keep 0.6 µm from a plate.
- Fix: the tracks moved to Metal3 under Metal4 vss strips 2 µm wide, which reach under the plates' edges. The same test array then gave 0.007 fF for a track of the full height.

### End units short of fringe

- Failure: in the same test array the end units of a column coupled 0.24 fF to their strip against 0.41 fF for the middle one, 0.074% of a unit.
- Cause: a unit in the middle of a column has the strip over both of its edges, and the TopMetal1 strip had to stop 1.64 µm short of the dummy's top plate.
- Fix: the units connect through TopVia2 to TopMetal2 strips, which can run on over the dummy's TopMetal1, and the bars moved over the ring so that the strips run over the whole dummy row.

### Outer columns and column ends off by up to 0.03%

- Failure: the first complete layout (all columns 16 µm apart, node b2 at both ends of its columns) gave step_error_pct = 0.0292% at tt (`signoff sim signoff/array.toml array_step --corner tt`). Node b2 was 0.032% low, and nodes b3 to b7 of side p were 0.015% low.
- Cause: b3 to b7 of side p lie in the outer columns, which had no neighbour column of their own side, and the fringe of a neighbour's top plates at 16 µm is 0.03 fF. Node b2 lacked the fringe from a top plate above or below it, since the next plate in its column belonged to a dummy.
- Fix: columns of one side that stand together moved to 22 µm, and b2 moved off the end rows, which now hold only Cf units. The same run then gave 0.0008%.

### Rules the kit's devices and our wires broke

- Failure: KLayout's decks, run on a test layout of four slices, found M1.d (12) and NW.e1 (3). The first DRC of the whole cell (`signoff run signoff/array.toml --only drc,lvs`) found M3.c1 (56) and M2.b (32).
- Causes and fixes:
  - M1.d: with `viagate 0`, the bottom gate contact of a kit transistor is 0.41 µm by 0.16 µm of Metal1, under the minimum area. Each one gets a Metal1 patch 0.28 µm tall.
  - NW.e1: the n-well must enclose an HV n+ tap by 0.62 µm. The n-well strip now encloses its tap by at least 0.68 µm.
  - M3.c1: the column tracks ended at the centre of their Via2 in the channel. They now run 0.2 µm past it.
  - M2.b: the gate stacks of the bus selects and reset switches came within 0.175 µm of the devices' source and drain strips. The stacks moved 0.125 µm further out, which leaves 0.3 µm.

### Magic script traps

- Failure: devices landed at the wrong x with "Coordinate value cannot be parsed".
- Cause: `move by` did not read the x offset.
- Fix: the script places each device with `move to` at an absolute position.

- Failure: a run after an earlier one could not write its GDS ("Failure to read entire subtree of the cell").
- Cause: `load array` read the array.mag that the earlier run had saved, whose generated subcells were never written.
- Fix: the script writes only GDS, and make deletes any .mag in build/layout before it runs Magic.
