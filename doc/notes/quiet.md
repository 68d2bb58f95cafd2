# Quiet line and single pulses

The transceiver sends no signal while the line is deactivated, and single isolated pulses for maintenance. The quiet bench (benches/quiet.sp) drives the whole path with a select table in which a 0 is no symbol. The bank of a 0 slot stays in reset with every select low and keeps its sign, and the ideal staircase has nothing in that slot. The bench starts like the path bench, from the table's nodesets after 8 idle steps, and writes both bank outputs, the smoothed output and the power.

## Pattern

The `quiet` pattern is 0 +3 0 -1 0 0 +1 0 -3, which makes 152 pattern steps. A pulse is isolated only with a 0 on either side, so eight pulses (every level on each bank) would take at least 15 slots and one more for the change of bank. We put every level on the line once instead, which keeps the run near 10 slots.

| slot | symbol | bank | quiet window (pattern steps) |
|---|---|---|---|
| 0 | 0 | a | 0 to 15 |
| 1 | +3 | b | |
| 2 | 0 | a | 40 to 47 |
| 3 | -1 | b | |
| 4 | 0 | a | 72 to 79 |
| 5 | 0 | b | 80 to 95 |
| 6 | +1 | a | |
| 7 | 0 | b | 120 to 127 |
| 8 | -3 | a | |

Each bank carries one large and one small pulse of opposite signs. The pulses are separated by one quiet slot or by two.

## Measurement

`tclsh tcl/measure.tcl quiet RAWFILE` samples the sum of both bank outputs 20 ns before every rising clk edge, as the path mode does. One gain and one offset are fitted by least squares against the ideal staircase over all 152 steps.

- pulse_error_db is the path mode's shape error. It is the RMS residual over every pattern step against sqrt(5) times the gain, so the 60 quiet steps count in the RMS. pulse_steps_error_db takes only the 92 steps where the staircase is not zero, and reads about 2 dB higher.
- A quiet window is the part of a 0 slot over which the staircase stays at zero. That is the whole slot when the slot before is also 0 or when it is the first slot, and the second half of the slot after a pulse. The second half falls in the reset of the bank that has just carried the pulse, so its mean shows any charge left behind.
- quiet_offset_pct is the largest |mean of the bank sum over a quiet window - fitted offset| against the fitted +-3 plateau (3 times the gain). The mean is a time average, so reset and clock transients inside the window count.
- The smoothed output is not used for the quiet windows, because the filter's response to the last fall step lasts several microseconds into the following half slot.

## Results

The first runs used `signoff sim signoff/ashfir.toml quiet` at each corner, one seed, with the extracted array and the other cells as schematics, on the circuit before the OTA's 40% branch, the rsil bias and power-down. The runs of ss_hot, ss_cold and ff_cold were made two at a time.

| corner | pulse_error_db | pulse_steps_error_db | quiet_offset_pct | bank gain (V) | fitted offset (uV) | power (mW) |
|---|---|---|---|---|---|---|
| tt | -81.66 | -79.81 | 0.00073 | 0.39844 | -1.3 | 4.223 |
| ss_hot | -79.55 | -77.73 | 0.00145 | 0.39840 | -0.7 | 3.868 |
| ss_cold | -80.33 | -78.50 | 0.00129 | 0.39850 | -0.6 | 2.891 |
| ff_cold | -84.50 | -82.63 | 0.00045 | 0.39852 | -3.6 | 4.633 |

Both rows hold at all four corners, against -60 dB and 0.01 %. At tt, ss_hot and ss_cold the worst window is the second half of slot 2, right after the +3 pulse (17 uV at the bank sum at ss_hot). No window shows a trend from one quiet slot to the next.

| corner | accepted time points | rusage time points | Newton iterations | CPU (s) |
|---|---|---|---|---|
| tt | 28,518 | 36,735 | 147,348 | 569 |
| ss_hot | 28,011 | 36,771 | 138,997 | 549 |
| ss_cold | 28,339 | 37,543 | 142,413 | 538 |
| ff_cold | 29,576 | 38,366 | 155,602 | 574 |

The CPU times were taken with other simulations on the machine (load average about 5), and may read higher than those of a run alone. The run costs about 178 accepted points a step, the same as the path bench, because the clk edges set the time step and the quiet slots move no selects. The cost therefore scales with the number of slots.

The clean-clone CI run of 9e0ea1b, on the circuit with those changes, read pulse_steps_error_db -82.24, -81.93, -78.79 and -86.53 dB and quiet_offset_pct 0.00053, 0.00089, 0.00141 and 0.00037% at tt, ss_cold, ss_hot and ff_cold. Its quiet run at tt took 140,677 Newton iterations and 743 CPU-seconds with eight runs at a time, and at ff_cold 429,109 and 1,852 s (doc/notes/integration.md gives the cause).
