# Crossings

Each block's shortest bench runs once, outside CI, at the crossings of the specification's ranges. `make crossings` runs them through benches/crossings.toml, which includes signoff/ashfir.toml and adds the corners below, and collects what signoff printed for each run in build/crossings/results.txt, with signoff's own verdict on every row of signoff/ashfir.toml, the budget lines on loop gain over swing among them. A run that gives no figure shows the reason it printed. The configuration must stay out of signoff/, because CI runs every configuration there.

## Corners

| corner | transistors | vdd (V) | temp (C) | res, cap, hbt | vddd (V) |
|---|---|---|---|---|---|
| ss_cold | ss | 3.0 | -40 | wcs | 1.08 |
| ff_hot_low | ff | 3.0 | 85 | bcs | 1.08 |
| ff_hot_high | ff | 3.6 | 85 | bcs | 1.32 |
| ss_bcs_cold | ss | 3.0 | -40 | bcs | 1.08 |
| ss_bcs_hot | ss | 3.0 | 85 | bcs | 1.08 |
| ff_wcs_cold | ff | 3.6 | -40 | wcs | 1.32 |
| ff_wcs_hot | ff | 3.6 | 85 | wcs | 1.32 |
| sf_cold, sf_hot | sf | 3.6 | -40, 85 | typ | 1.08 |
| fs_cold, fs_hot | fs | 3.6 | -40, 85 | typ | 1.08 |

ss_cold is also a locked corner. startup (both supply ramps), ota_loop, opamp_loop and noise run at the first seven. clockgen and drivers run at all eleven, and at tt, ss_hot and ff_cold as well.

## Clock generator and driver benches

- clockgen drives clk at vddd through 1 kohm with 2 ns edges for six periods, with both OTAs' CMFB switches on the phase lines. gap_ns is the smallest time over two of each phase change from the old phase reaching 10% of vdd (its complement 90%) to the new phase leaving 10% (its complement 90%). phases_at_rails is 1 when every phase line comes within 1% of both rails.
- drivers puts one unitdrive on node 8 (two units) of the bank's array and one levelshift on its reset lines, with the OTA in place and the inputs at vddd through 1 kohm with 2 ns edges. delay_ns is the worst of the ten delays from input at vddd/2 to output at vdd/2. overlap_ns is the time in which a vcm switch and a bus switch could both conduct. A gate on the conducting side of 1.65 V is counted as conducting, since a bottom plate stays between refn and refp and no switch threshold is below 0.73 V at any corner (ff at 85 C, source at refn). With gates counted as conducting above 10% of vdd instead, a development run at tt (array from its schematic) reads 0.45 ns of overlap.

## Results

The run of 24 December 2026 on commit 81ee5d1 (the bias with its supply check, the level shifters' vddd-absent state and the vdddsense cell, the wake, power-up and supply order benches) ran 91 runs and judged 217 figures against the rows of signoff/ashfir.toml, and every one was met. It ran four runs at a time (`make crossings CROSSING_JOBS=4`), beside the slow power-up runs on four more cores, and took about 27 minutes. Two of its runs, powerup at ff, -40 C, 3.6 V, wcs and at ff, 85 C, 3.6 V, bcs, stopped with "timestep too small" on the power-up deck of that commit (at most 10 ns a step). Both power-up decks now take at most 5 ns a step (doc/notes/powerup.md), and the seven power-up runs were made again on that deck (`make -j 2` on their seven console files); with them the figures below are complete. The netlists and the other decks did not change between the first run and the second; the move of the model, logic, records and d_cosim drivers to benches/ came in between and touches no crossing bench. results.txt was then collected again with `make -o benches/powerup.sp -o benches/powerup_slow.sp -o signoff/ashfir.toml build/crossings/results.txt`, so that make did not run the other 84 runs again for the power-up decks and a comment in the configuration.

| bench | figure | limit | worst | where |
|---|---|---|---|---|
| startup | settle_us, 1 us ramp | at most 10 | 0.353 | ss_bcs_hot |
| startup | settle_us, 1 ms ramp | at most 10 | 0 | every crossing |
| ota_loop | pm_deg | at least 60 | 63.5 | ss_bcs_cold |
| ota_loop | gain_change_pct | at most 5 (budget) | 2.64 | ss_bcs_hot |
| ota_loop | branch_share_pct | at least 25 (own row) | 38.1 | ff_hot_low |
| opamp_loop | pm_deg | at least 60 | 93.7 | ss_bcs_cold |
| opamp_loop | cm_pm_deg | at least 60 | 76.6 | ff_hot_low |
| opamp_loop | dm_gain_drop_pct | at most 5 (budget) | 3.40 | ff_wcs_hot |
| noise | snr_db | at least 70 | 75.04 | ss_bcs_hot |
| wake | off_current_ua | at most 1 | 0.738 | ff_wcs_hot |
| wake | wake_us | at most 10 | 6.57 | ss_bcs_hot |
| wake | clamp_lead_us | at least 0 (own row) | 11.80 | ff_wcs_hot |
| wake | first_symbol_pct | at most 0.01 | 4.8e-5 | ff_wcs_cold |
| wake | first_level_pct | at most 2 (own row) | 0.380 | ff_wcs_hot |
| wake | glitch ratio | at most 1 | 0.950 | ff_wcs_hot |
| powerup | wake_us | at most 10 (own row) | 6.01 | ss_bcs_hot |
| powerup | first_symbol_pct | at most 0.01 (own row) | 6.8e-5 | ss_bcs_hot |
| powerup | first_level_pct | at most 2 (own row) | 0.380 | ff_wcs_hot |
| powerup | clamp_lead_us | at least 0 (own row) | 12.34 | ff_wcs_hot |
| clockgen | gap_ns | at least 5 (own row) | 5.76 | ff_cold |
| clockgen | phases_at_rails | 1 (own row) | 1 | every corner |
| drivers | delay_ns | at most 50 (own row) | 7.64 | sf_hot |
| drivers | overlap_ns | 0 (own row) | 0 | every corner |
| supply_order | overlap_ns | 0 (own row) | 0 | every corner |
| supply_order | absent_ua | at most 1 (own row) | 0.169 | ff_wcs_hot |

The start-up, loop, noise, clock and driver figures agree with the run on commit 29511ea below to the digits shown, but for the start-up at ss_bcs_hot (0.353 against 0.343 us), the op-amp's phase margin (93.7 against 93.8 deg at ss_bcs_cold) and the clock gap at ff_cold (5.76 against 5.77 ns). The glitch ratio at ff_wcs_hot, 0.950 against 1, is the closest to its limit of any figure here; it was not judged at the crossings before. The wake and power-up times are longest at ss with bcs passives at 85 C, where the bias is lowest. powerup_slow (1 ms ramp) runs at the four corners alone (`make powerup-slow`), not at the crossings, because each run takes over an hour of CPU.

### Earlier run

The run of 23 December 2026 on the tree of commit 29511ea (the OTA with its 40% branch, the bias with half its resistor in rsil, power-down in every cell) judged 119 figures, and every one passed. It ran six runs at a time (`make -j 6 build/crossings/results.txt`) and took about 11 minutes. The netlists, decks and configuration were unchanged between its start and its end.

| bench | figure | limit | worst | where |
|---|---|---|---|---|
| startup | settle_us, 1 us ramp | at most 10 | 0.343 | ss_bcs_hot |
| startup | settle_us, 1 ms ramp | at most 10 | 0 | every corner |
| ota_loop | pm_deg | at least 60 | 63.5 | ss_bcs_cold |
| ota_loop | gain_change_pct | at most 5 (budget) | 2.64 | ss_bcs_hot |
| ota_loop | branch_share_pct | at least 25 (own row) | 38.1 | ff_hot_low |
| opamp_loop | pm_deg | at least 60 | 93.8 | ss_bcs_cold |
| opamp_loop | cm_pm_deg | at least 60 | 76.6 | ff_hot_low |
| opamp_loop | dm_gain_drop_pct | at most 5 (budget) | 3.40 | ff_wcs_hot |
| noise | snr_db | at least 70 | 75.04 | ss_bcs_hot |
| clockgen | gap_ns | at least 5 (own row) | 5.77 | ff_cold |
| clockgen | phases_at_rails | 1 (own row) | 1 | every corner |
| drivers | delay_ns | at most 50 (own row) | 7.64 | sf_hot |
| drivers | overlap_ns | 0 (own row) | 0 | every corner |

The two crossings that had missed are met:

- startup now has a figure at ss_bcs_hot. The bias core ends at 13.05 uA there, against 14.43 uA before half of its resistor became rsil.
- ota_loop's loop gain falls by 2.64% from +-0.2 V to +-0.6 V per side at ss_bcs_hot and by 2.16% at ff_hot_low, against 11.22% and 7.32% in the run on commit 007c873. doc/notes/ota.md gives the six attempts on the cascode's headroom that led there.

The OTA's phase margin is lowest at the cold and hot ss crossings with bcs passives (63.5 and 64.1 deg), where the larger branch gm moves the fold pole up and the loop crossing with it. The clock gap is smallest at ff_cold (5.77 ns) and ff_wcs_cold (6.38 ns), where the slow inverter that sets it is fastest.
