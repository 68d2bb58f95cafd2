# Supply order

A line card may bring up its 3.3 V regulator before the 1.2 V one. Every level shifter in Ashfir is a cross-coupled hv stage whose two pull-downs are driven from vddd, so with vdd up and vddd at 0 neither side is pulled down and the outputs settle wherever the ramp leaves them. We hold every shifter in its power-down state until vddd arrives.

## Circuit

A small cell, vdddsense, makes vddd_off at the vdd level. vddd_off is high while vdd is up and vddd is not, and it drives one small NMOS pull-down on one side of every level shifter. The cell is placed once, at the top of the IP, and the line runs to both banks.

- Node sense is held high by a weak, long PMOS keeper (MK). Two inverters follow it: sense_b turns the keeper on, and vddd_off drives the line.
- MS, an hv NMOS with its gate on vddd, pulls sense low once vddd rises. The keeper then turns off, so the cell draws no static current in operation.
- As vdd ramps, CP (vdd to sense) presets sense high and CH (sense_b to vss) holds the keeper's gate low, so the cell starts in the vddd-absent state. If vddd is already up, MS holds sense low through the ramp instead.

The pull-downs hold these states while vddd is absent:

| shifter | node pulled low | state |
|---|---|---|
| xshift_pd (levelshift) | pd_hv_b | pd_hv high, so the IP is in power-down |
| xshift_reset, each bank (levelshift) | reset_b | reset high |
| xshift_sign, each bank (levelshift) | sgnb | sgn high |
| unit driver, 32 | bon | bonb and con high: bus switch off, vcm switch on |
| clock generator | ckb | ck high, phase 1 on, as in power-down |

Every levelshift instance holds the same side, so one cell serves pd, reset and sign. The new port vddd_off comes last on levelshift, unitdrive, clockgen and bank. The block benches (drivers, clockgen, model) tie it low, as the sense cell does while vddd is up. The change adds 44 transistors (6 in vdddsense and 38 pull-downs) and two cap_cmim, so the whole circuit has 681 transistors.

## Sizes

| device | size (um) | reason |
|---|---|---|
| vdddsense MS | hv NMOS 2 / 0.45 | gate on vddd alone, must overpower MK at vddd 0.97 V and -40 C |
| vdddsense MK | hv PMOS 0.3 / 20 | weak keeper, so that MS wins early in the vddd ramp |
| vdddsense CP | cap_cmim 6 x 6, 54 fF | about ten times the rest of node sense, presets it high as vdd ramps |
| vdddsense CH | cap_cmim 6 x 6, 54 fF | holds the keeper's gate low as vdd ramps |
| vdddsense MI1P, MI1N | PMOS 0.5 / 0.45, NMOS 1 / 0.45 | small, with the stronger pull-down to keep sense_b low in the ramp |
| vdddsense MI2P, MI2N | PMOS 2 / 0.45, NMOS 1 / 0.45 | drive 38 gates and a 100 fF wire estimate |
| MF in levelshift, unitdrive, clockgen | hv NMOS 0.3 / 0.45 | minimum, because it is off in operation, and with vdd on its gate it still beats the 0.5 by 1 um load |

## Bench

supply_order (benches/supply_order.sp) runs the whole IP with the line load as in the wake bench. vdd ramps from 0.1 us to 1.1 us with vddd at 0, holds, and vddd ramps from 4 us to 5 us. The run ends at 7 us. refp, refn and vcm follow vdd in proportion. Every input follows vddd through 1 kohm, so each is 0 while vddd is absent. Once vddd is up, pd stays high (the IP stays in power-down), both resets are high and every select is low, as the sequencer holds them. Both signs are low, the opposite of the held state, so the sign shifters must flip once vddd_off releases. clk runs at 1280 kHz with the amplitude of vddd.

`tclsh tcl/measure.tcl supply_order RAW` prints:

- overlap_ns: time over the whole run during which any of the 32 unit drivers has both its vcm switch and its bus switch counted as on. An NMOS gate counts as on above both vcm and 0.7 V, and the bus PMOS gate below both vcm and vdd - 0.7 V. A bottom plate never sits below refn, which is less than a switch threshold below vcm on the whole ramp, so this errs towards overlap. The deck writes the worst unit's gate drive past that level (overlap_gate), and overlap_peak_v is its largest value.
- current_ua: the sum of the sizes of the currents from vdd, refp, refn and vcm, averaged over the last 1 us before vddd starts to rise. vddd must stay at 0 for 2 us after vdd has settled within 1%, and must be settled for the last 0.5 us of the run, or there is no figure.
- release_vddd_v: the level of vddd at which vddd_off falls through half its peak. A vddd_off that never falls gives no figure.

A second transient in the same deck brings vddd up first (0.1 us to 1.1 us) and vdd from 2 us to 3 us. It prints the highest vddd_off from 3.5 us to 5 us (vddd_first_off_v) and the supply current from 4 us to 5 us (vddd_first_current_ua). These two figures have no rows.

| row | figure | limit |
|---|---|---|
| supply_order_overlap | supply_order.overlap_ns | at most 0 ns, every corner |
| supply_order_current | supply_order.current_ua | at most 1 uA, every corner |

## Results

From `signoff sim signoff/ashfir.toml supply_order --corner CORNER` on commit 279037a, cells from their schematics and the array from its extracted layout. CPU, points and iterations are ngspice's rusage figures for the vdd-first transient, with one other simulation running beside it.

| corner | overlap (ns) | overlap peak (V) | current (uA) | release at vddd (V) | vddd first, vddd_off (uV) | vddd first, current (uA) | CPU (s) | points | iterations |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | -0.588 | 0.048 | 0.688 | 11.4 | 0.234 | 9.3 | 691 | 2,232 |
| ss_cold | 0 | -0.598 | 0.070 | 0.778 | 6.7 | 0.307 | 12.0 | 712 | 2,301 |
| ss_hot | 0 | -0.569 | 0.103 | 0.719 | 13.0 | 0.349 | 13.4 | 705 | 2,329 |
| ff_cold | 0 | -0.614 | 0.025 | 0.646 | 6.9 | 0.154 | 10.7 | 682 | 2,086 |

The vddd-first transient took 6.0 to 9.2 CPU-seconds and 499 to 568 points. Its current is read 1 us after the vdd ramp ends, against about 2 us in the other order. vddd_off releases at 0.65 to 0.78 V of vddd, below the 0.97 V that a shifter's pull-downs are designed for, and the sign shifters flip low once vddd reaches 0.81 V at ff_cold.

The same bench on the working copy of this change, with xsense replaced by a 0 V source on vddd_off (the circuit before the change), read the figures below. The Tcl mode gives no figure there, because vddd_off never falls, so they were read from the raw files with its procedures over 3 us to 4 us.

| corner | current (uA) | overlap (ns) | run |
|---|---|---|---|
| tt | 55.3 | 0 | stopped at 4.69 us with "timestep too small" on refp, as vddd rose |
| ss_cold | 95.9 | 0 | ran through |
| ss_hot | 63.3 | 0 | ran through |
| ff_cold | 87.5 | 0 | stopped at 4.39 us with "timestep too small" on refp |

In the whole IP each unit driver happened to settle with con high, so no overlap was seen, but the state is set by loading, not by design. In a standalone development testbench at tt (not kept in the project) a lone unit driver settled with bon high and con at 0.36 V, and the levelshift and the clock generator's shifter left their low side at about 1.9 V. The clock generator then drew 51 uA through its phase logic, which is most of the current above.

The same standalone testbench held vdddsense, a levelshift and a unit driver on a 1 ms vdd ramp, in both orders, at all four corners. With vddd absent, vddd_off sat at vdd and the shifters in their held states. With vddd first, vddd_off stayed below 6 nV. Once vddd was up, the supply current was below 0.2 nA.

### Other rows

On commit 279037a, with `signoff sim signoff/ashfir.toml BENCH --corner CORNER`:

| figure | tt | ss_cold | ss_hot | ff_cold | before |
|---|---|---|---|---|---|
| driver delay (ns) | 3.797 | 5.468 | 7.066 | 2.383 | 3.79, 5.46, 7.06, 2.38 |
| driver overlap (ns) | 0 | 0 | 0 | 0 | 0 |
| clock gap (ns) | 9.408 | 9.465 | 14.183 | 5.761 | 9.41, 9.46, 14.16, 5.77 |
| clock phases at rails | 1 | 1 | 1 | 1 | 1 |

The wake bench at tt read an off current of 10.7 nA, a wake time of 5.01 us, a first symbol within 9.4e-6% and a glitch ratio of 0.934, as before the change. It took 320 CPU-seconds, 18,515 time points and 74,289 Newton iterations for the 66 us run.

## Limits

vddd_off is set only as vdd ramps. If vddd is lost later while vdd stays up, sense stays low and the shifters are not held. We found no detector for that case that draws no static current in operation, and it is left open.

## Design notes

### Overlap read at a fixed threshold during the vdd ramp

The first measure counted a switch as on with its gate above 1.65 V (the bus PMOS below it), as the drivers bench does on a settled supply. While vdd ramps, con rises with vdd and bonb rises with it too, so the mirrored bus gate and con cross at exactly 1.65 V. The worst unit reached 1.623 V, a margin that a corner could lose by chance. Taking the level from v(vcm) instead read 2.4 ns of overlap at the start of the ramp, where every gate and vcm sat near 0 V and the worst unit was 96 uV above vcm. The level is now vcm with a floor of 0.7 V for NMOS gates (a ceiling of vdd - 0.7 V for the PMOS), because no switch conducts with less than a threshold across it. The worst unit now stays 0.57 V or more below it.

### Truncated run read as settled

Without vdddsense, ngspice stopped at 4.69 us at tt while vddd ramped, and the first Tcl mode still gave figures, taking the 0.83 V that vddd had reached as its final value. The mode now requires vddd to hold within 1% of its final value for the last 0.5 us of the run, and vddd_off to fall once vddd arrives.

### Stop at ss_cold after the bias gained its supply check

In the clean-clone CI run of 78690ac, with the bias's supply check merged, supply_order stopped at ss_cold with "timestep too small" on node refp at 4.845 us, while vddd rose and vddd_off let the shifters go. The other three corners ran through. With at most 10 ns a step in place of 20 ns, as the power-up benches take, `signoff sim signoff/ashfir.toml supply_order` ran through at all four corners on the working copy after 78690ac, with an overlap of 0 ns and 25 to 103 nA while vddd is absent.
