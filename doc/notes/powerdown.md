# Power-down

A U-interface transceiver powers its transmit filter down while the line is deactivated. pd is a vddd-level input, high = off, placed after clk on the ashfir subcircuit. It reaches the vdd domain through its own levelshift cell (pd_hv, pd_hv_b). The sequencer holds both banks in reset with every select low while pd is high.

In power-down:

- The bias core is off. M11 pulls vp to vdd, so M3 and the three output sources M5 to M7 are off, and M12 pulls vn to vss. The start-up's pull-up M8 takes pd on its gate in place of vss, and M13 holds kick low, so M10 cannot fight M11. M14 to M16 pull the three bias outputs to 0 V, so every mirror in the OTAs and the op-amp is fully off.
- The clock generator's input inverter is a NOR of clk and pd on vddd, so clkb stays low. The first clk high then leaves ck high and phase 1 on, and nothing moves again while clk runs. MN2 still sees clk, but it only pulls ckb where it already is, so no charge leaves vdd or vddd.
- The op-amp's first-stage outputs d1 and d2 are pulled to vdd (M21, M22), so the output devices M6 and M7 and their replicas are off.
- A clamp signal from the bias holds the IP outputs and both OTAs' outputs at vcm, and each OTA's cmfb at its own ibias gate (0 V in power-down).

## Wake

The OTAs' switched-capacitor CMFB needs about ten clock periods to recover from a cmfb node that starts far from its level, because each period halves the error. It must therefore start from its settled charge. C3 and C4 are charged to vcm minus v(ibias) in p1, and in the settled state C1 and C2 hold the same voltage. The clamp puts exactly this voltage across C1 and C2 (outputs at vcm, cmfb at ibias), so the loop only has to correct the CMFB's own offset after the release.

For that, the clamp must outlast pd by as long as the bias takes to reach its current. The bias makes clamp itself. M17, a copy of M4 at 1/16 (about 0.6 uA), charges C1 (0.3 pF) on node timer once the core runs, and an inverter pair turns timer into clamp and clamp_b. M18 empties C1 in nanoseconds when pd rises, so the clamp closes at once on the way down. With the core at 0 the timer never charges, so the clamp cannot release on a dead bias, and once timer reaches vdd M17 carries no current. M27 also holds C1 empty while vdd is below about 2.3 V, so that on a slow power-up with pd low the clamp waits for a supply on which the amplifiers work (Power-up with pd low, Supply check). At 3.0 V and above it has let go by the time the core runs, so the wake is unchanged. At ss_cold the clamp released about 0.7 us after the core started.

The op-amp's d1 and d2 pull-ups follow pd and let go at once, and its output clamps follow clamp. While the clamp holds, the op-amp is awake, its common-mode loop agrees with the clamps, and its differential current through the two clamps cancels at vcm. Releasing the op-amp's outputs with pd instead would leave them free while its sinks come up before its output devices, which pulls both outputs towards vss.

| signal | from | high when |
|---|---|---|
| pd | pin, vddd | off |
| pd_hv, pd_hv_b | levelshift | pd high, low |
| clamp, clamp_b | bias | from pd rising, or from power-up, until about 1 us after the bias core runs with vdd above about 2.3 V, and its complement |

| cell | new ports |
|---|---|
| ashfir | pd, after clk |
| bias | pd, pd_b after vss; clamp, clamp_b after ib_opamp |
| clockgen | pd, after clk |
| ota | clamp, clamp_b, last |
| opamp, filter | pd_b, clamp, clamp_b, last |
| bank | clamp, clamp_b, last |

## Sizes

| device | size (um) | reason |
|---|---|---|
| bias M11 | PMOS 1 / 0.45 | pulls vp up against M2's 10 uA at once |
| bias M12, M13 | NMOS 0.5 / 0.45 | hold vn and kick against leakage only |
| bias M14 to M16 | NMOS 0.5 / 0.45 | discharge each consumer's diode gate in nanoseconds |
| bias M17 | PMOS 0.5 / 4 | 1/16 of M4, sets the release time with C1, narrow to keep its load off vp |
| bias C1 | cap_cmim 14 x 14 | 0.3 pF, with M17 a release about 0.7 us after the core starts |
| bias M18 | NMOS 1 / 0.45 | empties C1 in nanoseconds |
| bias M19, M20 | 0.5 / 1 | long, so the slow ramp on timer draws little through them |
| bias M21, M22 | 1 / 0.45, 0.5 / 0.45 | clamp_b |
| clockgen MIQ, MIP | lv PMOS 1.2 / 0.13 each | two in series match the old 0.6 um inverter's pull-up |
| clockgen MIQN | lv NMOS 0.3 / 0.13 | as MIN |
| ota M31 | NMOS 0.3 / 0.45 | minimum, as M28, because its charge at release lands on cmfb |
| ota M32 to M35 | NMOS 1 / 0.45, PMOS 2 / 0.45 | near 1 kohm at vcm, small against Cf on the outputs |
| opamp M21, M22 | PMOS 0.5 / 0.45 | hold d1 and d2 against leakage only |
| opamp M23 to M26 | NMOS 2 / 0.45, PMOS 4 / 0.45 | about 500 ohm, so the 20 pF load falls to vcm in well under 1 us |

The existing devices of the OTA keep their sizes. Only the clock generator's MIP was widened, from 0.6 to 1.2 um.

## Benches

wake (benches/wake.sp) runs the whole IP with the line load. It starts in power-down from the operating point with no .nodeset and no .ic, and with clk running from the first time point. pd falls at 2 us. The stimulus has 20 idle steps (`tclsh tcl/table.tcl wake ... -idle 20 -nodesets no -halt 70`), so the first symbol's reset opens 12.85 us after pd falls and its first group moves 13.6 us after it. The symbols are +3 -3 +3, so bank a holds +3 twice. pd rises a quarter step into step 17 of the last symbol, where its pulse has begun to fall, and from step 70 the table holds both banks in reset as the sequencer does. The run ends 4 us after pd rises, at 58.125 us.

`tclsh tcl/measure.tcl wake RAW -idle 20` prints:

- off_current_ua: the larger of two windows, each the sum of the sizes of the currents from vdd, vddd, refp, refn and vcm averaged over 1 us. The first window is the last 1 us before pd falls, after the operating point (off_start_ua). The second is the run's last 1 us, 3 to 4 us after pd rises from operation (off_entry_ua).
- wake_us: time from pd falling until each bias output current (the drain current of M5 to M7) stays within 1% and each amplifier's output common mode (both OTAs', the op-amp's, against v(vcm)) within 1 mV of its level in normal operation. That level is the mean at the step samples of steps 26 to 30 of the bank's reset after its first symbol, which is the idle state after the wake, and both banks' for the op-amp. The signals are followed up to the last idle sample, 12.82 us after pd falls. A signal still outside its band there reads as that whole span, so a wake time above the 10 us limit is read as such. The common modes are read 20 ns before each rising clk edge, because the CMFB phases step them by about 8 mV every half step, and the currents at every time point. If a bias output is more than 40% off its 10 uA design value in normal operation, the IP has not woken, and the span from pd falling to the first reset opening is printed as wake_us, with nothing else that needs the wake.
- clamp_lead_us: time from the clamp's release (clamp below half its highest level) to the first reset opening. It is negative when the clamp still holds as the reset opens.
- first_symbol_pct: the first symbol's held level at bank a (mean over its steps 12 to 16, as in the path bench) against that of the next symbol of the same level on bank a, in percent of the later one.
- first_level_pct: the same held level against its ideal plateau (1.2 V at a bank for +3), in percent. A fault that attenuates every symbol alike passes first_symbol_pct and fails here.
- glitch_ratio: the largest differential output after pd rises against the interrupted pulse's own peak, which is the largest output of its sign from the symbol's start to pd rising. Outputs that do not end within 1 mV of vcm (mean over the last 0.5 us, both differential and common mode) give no figure.

startup_pd (benches/startup_pd.sp) is the start-up bench with pd held high through the supply ramp and released 2 us after it. measure.tcl's startup mode with `-after 2u` counts the settling time from the release. Its row has the same supply ramps (1 us and 1 ms) as the locked start-up row.

## Results

From `signoff sim signoff/ashfir.toml wake --corner CORNER`, schematic of every cell but the array, on the circuit before the OTA's 40% branch and the rsil bias were merged. The clean-clone CI run of 9e0ea1b, with both, read an off current of 10.7, 6.5, 8.6 and 18.2 nA, a wake time of 5.01, 5.01, 2.67 and 5.01 us, a first symbol within 0.00002% and a glitch ratio of 0.934, 0.947, 0.951 and 0.913 at tt, ss_cold, ss_hot and ff_cold.

| corner | off current (nA) | wake (us) | bias (us) | OTA CM final (mV) | first symbol (%) | glitch ratio | CPU (s) | points | iterations |
|---|---|---|---|---|---|---|---|---|---|
| tt | 10.7 | 4.23 | 0.46 | 22.7 | 2.5e-5 | 0.934 | 295 | 18,619 | 73,845 |
| ss_cold | 6.5 | 5.01 | 0.48 | 20.0 | 4.0e-5 | 0.949 | 295 | 19,425 | 73,260 |
| ss_hot | 8.4 | 3.45 | 0.60 | 9.1 | 2.0e-5 | 0.950 | 271 | 18,807 | 70,574 |
| ff_cold | 18.2 | 4.23 | 0.37 | 36.0 | 3.0e-5 | 0.914 | 310 | 19,607 | 79,691 |

The tt row is from the final timer (M17 0.5 um, C1 0.3 pF). The other rows are from the first timer (M17 1 um, C1 0.6 pF, the same release time), with which tt read a wake of 5.01 us and a first symbol of 2.3e-5%. The CPU time, time points and iterations are ngspice's own rusage figures for the 66 us run. They were taken with other simulations on the machine, so a run alone will be shorter. The wake time is quantised to the step samples of the common modes (0.78 us), and it is set by the OTAs' common mode at every corner. After the release that common mode moves by the CMFB's own offset (it settles 9 to 36 mV above vcm), and the switched-capacitor loop takes the error down by half each period. The bias outputs reach 1% within 0.6 us, and the op-amp's common mode reaches 1 mV within 1.9 us.

With pd low the clock generator and OTA loop benches give the figures of the circuit before power-down: at tt gap_ns 9.409 (9.41 before) and phases_at_rails 1, pm_deg 82.710 (82.717 before) and gain_change_pct 0.5946 (unchanged).

startup_pd settles within 0.48 us of pd falling at tt, 0.50 us at ss_cold and 0.38 us at ff_cold, on both ramps. The 1 ms ramp costs 127 CPU-seconds (103,304 points) at ss_cold against 4.9 s for the 1 us ramp, because of the 10 ns maximum step.

The wake bench as it now stands (20 idle steps, three symbols, off current after pd rises too) ran at the four corners with `signoff sim signoff/ashfir.toml wake` on commit 617144b, before the power-up changes of the bias and the level shifters, four runs at a time:

| corner | off current, start / entry (nA) | wake (us) | clamp lead (us) | OTA CM normal / idle (mV) | first symbol (%) | first level (%) | glitch ratio | CPU (s) | points | iterations |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 10.7 / 541 | 5.01 | 11.87 | 4.326 / 4.313 | 2.1e-5 | 0.325 | 0.934 | 274 | 15,833 | 62,363 |
| ss_cold | 6.5 / 396 | 5.01 | 12.29 | 4.050 / 4.023 | 2.3e-6 | 0.291 | 0.949 | 271 | 16,461 | 61,592 |
| ss_hot | 8.6 / 676 | 2.67 | 11.85 | 0.596 / 0.573 | 1.3e-5 | 0.381 | 0.951 | 268 | 15,892 | 59,374 |
| ff_cold | 18.2 / 405 | 5.01 | 12.04 | 7.694 / 7.642 | 6.0e-6 | 0.272 | 0.913 | 304 | 16,811 | 67,621 |

The common modes in normal operation lie within 0.06 mV of those at the last idle sample, so the band of 1 mV around the level in operation reads the same wake as before. The run takes about 15% fewer Newton iterations than the four-symbol run of the CI run of beedbb8 (73,384 at tt).

## Design notes

### Glitch ratio read 1 on the plateau

pd first rose a quarter step after step 12 of the last symbol, on its plateau. At ss_hot the output was still creeping towards its plateau by about 0.2 mV/us, and in the 2 ns before the clamps took hold it moved 3 uV beyond its level at pd. The ratio then read 1.000002, above the limit of 1 but printed as 1. On a plateau a clean power-down reads 1 by construction, so the figure told nothing. pd now rises where the pulse has begun to fall, so a clean power-down reads below 1 and a glitch above the pulse's own peak reads above it.

### Dead bias read as settled

The first cut of the wake measurement took every final value from the run itself. With the bias start-up held off (the planted fault_mode), the bias outputs stayed at 12 pA and the clamp never released, so every signal was steady and wake_us read 3.85 us, met. The measurement now refuses a bias output that ends more than 40% off its 10 uA design value, as the start-up measurement does. In the clean-clone CI run of 9e0ea1b signoff then counted the planted fault as not caught, because a row that gives no figure is an error to it, not a fail. If a bias output is still more than 40% off its design value 20 ns before pd rises again, the IP has not woken in the whole run, and the measurement now prints that span (61.5 us) as wake_us, a bound below the true wake time, and skips the figures that need a wake. A bias that is off before the first symbol but up before pd rises still gives no figure. In the clean-clone CI run of beedbb8 signoff counted fault_mode as caught, with wake_us at 61.46 us at all four corners.

### Start-up in power-down stopped on the 1 ms ramp

With the start-up bench's maximum step of 50 ns, startup_pd on the 1 ms ramp stopped at ss_cold and ff_cold with "timestep too small" 0.4 us after pd fell, where the op-amp's first stage pulls d1 and d2 down and M6 and M7 turn on. The same event ran through on the 1 us ramp, whose maximum step is 10 ns. The bench now takes at most 10 ns on both ramps.

### Timer copy slowed the start-up at ff_cold

With M17 at 1 um (1/8 of M4) and C1 at 0.6 pF, the locked start-up bench at ff_cold on the 1 us ramp read 0.007 us where the circuit without power-down had read 0. The bias outputs were 1.0% below their final value at the end of the ramp, and M17's gate on vp was the cause (with M17's gate tied to vdd the bench read 0 again). The figure also sat so far below its 10 us limit that signoff refused it as a unit slip. M17 was halved to 0.5 um and C1 to 0.3 pF, which keeps the release time, and the bench reads 0 again with the outputs 0.8% below their final value at the end of the ramp.

### Start-up bench stopped on the 1 ms ramp at ff_cold

The start-up bench first took clamp from the bias into the OTAs and the op-amp, as the IP does. On the 1 ms ramp at ff_cold it stopped with "timestep too small" at 0.29 ms, while the bias was starting on a supply of about 1.1 V. It now holds the clamp inputs released, as the other block benches do, and the clamps are left to startup_pd and wake.

### Start-up in power-down stopped again at ss_cold

In the clean-clone CI run of 9e0ea1b, with the final timer and the bias resistor half in rsil, startup_pd on the 1 ms ramp stopped at ss_cold with "timestep too small" on node vdd, 0.54 us after pd fell. The bench fed vdd through 1 ohm with nothing on the node. It now carries 1 nF to ground there, as the chip's own decoupling does, and the same case settles 0.47 us after pd falls.

### Wake rows that could not fail

With the clamp timer's capacitor made 1000 times larger, the clamp never opened in the wake run and the -3 pulse reached 0.52 V instead of 1.5 V, yet every wake row was met at tt (wake 1.10 us). Each final value was taken at the last idle sample, 9.7 us after pd fell, so no figure could exceed the 10 us limit while the bias was near its design current. The common modes were judged against themselves, so outputs pinned at vcm read as settled, and the first symbol was compared only with a later one that the same fault attenuated alike. The bench now has 20 idle steps and reads the levels of normal operation from the resets after the first symbols, a signal still outside its band at the last idle sample reads as the whole 12.8 us span, the clamp must open before the first reset does (row wake_clamp), and the first symbol is held to its ideal plateau too (row first_level_wake). The planted fault clamp_stuck keeps the clamp closed and is caught by wake_clamp.

### Current left after pd rises from operation

After pd rises from operation the supply current does not fall at once to the 10 nA of the off state reached from the operating point. In the runs above it decays roughly as 1/t, from 1.5 uA 1 us after pd rises to 0.27 uA at 4 us, and flows from vdd into vcm. When ibias falls to 0, nothing pulls each OTA's PMOS bias line vbp up except the diode-connected M3's own subthreshold current, so the line rises slowly and M10 and M11, 16 times M3, keep a falling subthreshold current into the clamped outputs. The window of the off-current row (3 to 4 us after pd rises) reads 0.40 to 0.68 uA, within the 1 uA limit. A bias core or latch that stayed on would read tens of microamperes there. A PMOS pull-up on vbp driven by pd would remove the tail. The OTA takes only clamp today, which is also high while the wake presets the CMFB, and a pull-up on clamp would turn the fold sources off during that preset, so the tail is left as it is.
