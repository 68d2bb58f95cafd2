# Summing OTA

The OTA is a folded cascode with an NMOS input pair and switched-capacitor common-mode feedback. The pair (M8, M9, 400/0.5 µm each, 200 µm²) runs in weak inversion on a 200 µA tail (M18) for about 2.2 mS of gm. The PMOS sources M10 and M11 carry 107 µA each, and the rest of each branch goes down through the cascodes M12 to M15 into the sinks M16 and M17. Every bias comes from the 10 µA that enters ibias through the diode M1. Two diode and rppd branches set the cascode gates, R1 placing the fold nodes 0.4 V below vdd and R2 placing the sink drains at 0.45 V.

The common-mode feedback drives the sink gates (cmfb). C1 and C2 (150 fF each) tie the sense pins to cmfb. The sense pins are tied to the outputs in the bank, and a loop bench breaks the common-mode loop there. C3 and C4 (150 fF each) are charged to vcm minus v(ibias) in p1 and put in parallel with C1 and C2 in p2. The cmfb-side switches are minimum size because their charge lands directly on the common mode.

The cell contains 30 MOSFETs, two rppd, four cap_cmim and four cparasitic wire loads (20 fF per input, 30 fF per output).

## Ports

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| ibias | input | 10 µA sunk from the bias cell |
| vcm | input | common-mode reference, 1.65 V |
| p1, p1b, p2, p2b | input | non-overlapping clocks and complements at vdd level |
| inp, inn | input | summing nodes (inn is side p, fed back from outp) |
| outp, outn | output | outp rises when inp is above inn |
| sensep, sensen | input | CMFB sense, tied to outp and outn in the bank |

## Results

These figures come from the block's standalone development testbenches, which are not kept in the project, and are of the first cut with a 100 µA tail. The project's own benches and the figures of their runs are in the README, and the figures of the present sizes are in the design note on the moving-step residual below.

The testbench holds the OTA in the bank's feedback: 20 cap_cmim units of 12 × 12 µm from each output to its summing node, 24 units plus 0.25 pF on each summing node, 400 kΩ of rppd from each output to 1.65 V and a transmission gate across each Cf for reset. The bias cell supplies ibias. Loop gain and phase margin come from Tian probes in ngspice AC, differential at the OTA inputs and common mode at the sink gates, with the clocks held in p1 and in p2. Equal time-constant resistors of 1 ms across every capacitor of the summing nodes give the DC operating point without changing the feedback factor.

| corner | loop gain at 0, ±0.2, ±0.6 V per side (dB) | diff. PM hold / reset | CM PM hold / reset | τ (ns) | supply (µA) |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 45.00, 45.00, 44.96 | 80.4° / 78.6° | 91.5° / 95.7° | 10.8 | 152 |
| ss, 3.0 V, -40 C | 45.15, 45.14, 45.09 | 81.1° / 79.4° | 91.6° / 96.6° | 16.7 | 113 |
| ss, 3.0 V, 85 C | 44.65, 44.65, 44.53 | 81.2° / 79.3° | 91.7° / 97.7° | 13.8 | 152 |
| ff, 3.6 V, -40 C | 45.62, 45.61, 45.58 | 79.3° / 77.7° | 91.1° / 94.5° | 6.8 | 154 |
| ff, 3.0 V, 85 C | 44.99, 44.99, 44.74 | 78.8° / 76.8° | 92.6° / 97.2° | 5.3 | 202 |

- Each margin is the worse of p1 and p2. The clock phase moves the differential margin by about 1° and the common-mode margin by about 1°.
- τ is fitted from a 3-unit step of 0.5 V at 10 ns and 25 ns after the move, with clocks and reset switching. The error 759 ns after the move is below 1e-6 of the step at every corner.
- Every transistor outside the switches keeps at least 0.11 V between vds and vdss with the outputs at vcm ± 0.6 V, 0.145 V at ss and -40 C.
- The output common mode sits between 1.637 and 1.664 V, and it steps by about 8 mV between p1 and p2.
- The supply current follows the bias cell, whose output runs from 7.5 to 13.5 µA over these corners.

Noise is an estimate from .noise in hold with the DC-path resistors and the load made noiseless. One OTA gives 19 to 27 µV rms from 1 Hz to 80 kHz, differential at the bank output, the most at ss and 85 C. Two banks through the filter gain of 1.25 make 48 µV at the final output.

A 12-unit step slews at the sink current and is still 50% away from its final value 100 ns after the move at ss and -40 C. It settles within the period, and the bank moves at most three units in a step.

## Design notes

### Loop gain fell with swing at ss and 85 C

The first cut lost 0.6 dB (7%) of loop gain between ±0.2 V and ±0.6 V at ss and 85 C. M12 had only 53 mV above vdss at vcm + 0.6 V, because R1 held the fold nodes 0.5 V below vdd while M10 had 0.3 V to spare. R1 was shortened to 54 kΩ and M12, M13 and M5 were widened from 20 to 30 µm. The loss is now 0.12 dB at that corner and 0.25 dB at the worst one (ff, 3.0 V, 85 C).

### Sinks at the edge of saturation

At typical, M16 and M17 sat only 63 mV above vdss with R2 at 35 kΩ. R2 was raised to 45 kΩ. The output still keeps the NMOS cascodes saturated at vcm - 0.6 V.

### Output common mode 35 mV high

With M10 at six times M3, the sources delivered more than the pair and the sinks took, so the sink gates needed 33 mV more than M1. The switched-capacitor loop passes that difference one to one into the output common mode. M10 and M11 were cut from 84 to 80 µm, which brought the common mode to 1.650 V at typical.

### Slow common-mode start

An operating point can't define cmfb, which connects only to capacitors and gates, so ngspice reports a singular matrix at the sink gates. Our transient testbench adds `.options rshunt=1e12`, which starts cmfb at 0 V and the outputs at the rail. With C3 and C4 at half of C1 and C2, the common mode was still 60 mV high after nine clock periods in reset. C3 and C4 were made equal to C1 and C2, so each period now halves the error, and the common mode is within 2 mV of its final value after about ten periods. A testbench that starts the bank from an operating point must give cmfb a path or an initial value, and it needs that many periods in reset before the first move.

### Common-mode step between clock phases

The first switches (1 µm NMOS, 2 µm PMOS) injected enough charge onto cmfb at the end of p2 to lift the output common mode by 27 mV in every p1. The cmfb-side switches were cut to 0.3 µm and the output-side gates to 0.5 and 1 µm. The step is now about 8 mV and is common mode only, and the differential output is unaffected.

### Output impedance left a residual on moving steps

The shape error was set by a residual on moving steps. At the sample, a bank output sat 100 to 360 µV from its fitted value in the direction of motion, and close to zero in hold. The worst corner (ss_hot) held the -65 dB stretch goal of the path bench by only 2.6 dB.

The cause is the load that the filter puts on the bank. Each bank output drives four 100 kΩ rppd units per side into the filter's internal nodes midp and midn, which follow the filter response (f0 about 250 kHz) and lag the staircase. The load current therefore changes while a bank output ramps. The bank's closed-loop output impedance, about 1/(gm β) with β about 0.44 and gm about 1.1 mS, turns that current into an error that tracks the ramp rate. A 49-step diagnostic run at tt (symbols +3 -3) gave a bank a residual of 137 to 213 µV on rising steps and -211 to -362 µV on falling steps. With the far ends of the input resistor chains tied to a fixed 1.65 V source instead of midp and midn, the same run gave 3 µV or less. That tie-off was a diagnostic only and is not kept.

We raised gm at the same β. The pair already runs in weak inversion, so gm costs current. The tail was doubled to 200 µA (M18 200 µm), the pair was doubled to 400 µm so that it stays in weak inversion, and M10 and M11 were widened to 150 µm to carry the extra 50 µA a side. The pair's added gate capacitance is small against the summing node's, so β barely moves. The cascode and sink currents are unchanged.

The settling bench drives the whole path with the symbols +3 -3 after 8 idle steps and prints the worst residual on a moving step of each bank, gain and offset fitted, and the shape error of the short pattern. Its figures from `signoff sim` at four corners are below (bank a, bank b).

| corner | first cut, moving residual (µV) | first cut, shape error (dB) | 200 µA tail, moving residual (µV) | 200 µA tail, shape error (dB) |
|---|---|---|---|---|
| tt | 364, 362 | -67.87 | 219, 218 | -72.30 |
| ss_cold | 437, 417 | -66.48 | 261, 249 | -71.01 |
| ss_hot | 470, 449 | -65.87 | 282, 277 | -70.26 |
| ff_cold | 267, 268 | -70.51 | 161, 161 | -74.96 |

Doubling gm took 4.4 dB off the residual, not 6 dB. Two other sizes were run at ss_hot only:

- M10 and M11 at 144 µm pulled the output common mode down to 1.601 V, and the residual rose to 314 and 306 µV (-69.32 dB). The residual depends on where the common mode sits, so M10 must not be trimmed low.
- A 300 µA tail (pair 600 µm, M10 216 µm) gave 239 and 236 µV (-71.72 dB), but drew another 0.2 mA from vdd. We kept 200 µA, which leaves more power and phase margin in hand.

With the 200 µA tail, ota_loop gives these figures.

| corner | phase margin, worst of 16 (deg) | loop gain drop, ±0.2 to ±0.6 V (%) |
|---|---|---|
| tt | 82.7 | 0.59 |
| ss_cold | 87.7 | 0.94 |
| ss_hot | 86.5 | 3.11 |
| ff_cold | 77.3 | 0.43 |

The gain drop at ss_hot rose from 1.69% to 3.11%. It stays within the 5% budget.

The two OTAs now draw 0.21 mA more from vdd at tt (1.278 against 1.069 mA, averaged over the settling run), about 0.69 mW, which puts the path near 4.0 mW against the 6 mW budget. The noise bench gives snr_db of 76.10 at tt, 77.37 at ss_cold, 75.45 at ss_hot and 77.02 at ff_cold, slightly above the first cut.

The output common mode now sits higher. A development copy of the settling bench that also saves it gave 1.654 V at tt in the first cut, and now 1.676 V at tt, 1.672 V at ss_cold, 1.662 V at ss_hot and 1.692 V at ff_cold, averaged over the last 7 µs. The sink current is the difference between the source current and half the tail, so the common mode is now twice as sensitive to the width of M10 (about 10 mV per µm). A trim of M10 toward 148 µm has not been run.

The CMFB phase changes still kick the differential output in hold, and the kick recovers faster with the larger gm. In hold steps of bank a, 200 ns after the falling clk edge, the output was within 10 to 12 µV of its sampled value at tt and 15 to 20 µV at ss_hot in the first cut, against 0.5 to 1.7 µV and 5 to 8 µV now.


### Output branches starved by the difference of two mirrors

Each folded-cascode branch carried what was left of M10's current after the input device took its share. At tt that was about 11 µA of 112 µA, and at ss with bcs passives, 85 C and 3.0 V the ota_loop bench read 16.2 and 12.9 µA against 158 µA (8.1% of the fold source). The branch current was the small difference between a PMOS mirror from M3 and an NMOS mirror from M1, so any shortfall of M10 against the tail starved it. In the same run the loop gain fell 11.2% between ±0.2 V and ±0.6 V per side.

We gave the branch a designed share. M10 and M11 are 224 µm (16 times M3, 167 µA at tt), so 40% of the fold source goes down the branch. The sinks M16 and M17 are 6.6 times M1 and M14 and M15 are sized at M7's density for the 66 µA they then take. ota_loop now prints the smallest branch current and its share of the fold source over the hold, swing and reset states of both sides (row ota_branch, at least 25%).

A larger branch alone made the swing loss worse. With the cascodes M12 and M13 at M5's density and R1 unchanged, the loss at ss, bcs, 85 C rose to 14.8% (ff, 85 C, 3.0 V: 9.7%). The operating point at +0.6 V showed why: M10 kept 253 mV of source-drain voltage above its saturation voltage while M12 kept 69 mV, and its output conductance rose 14 times against the other side. The 0.75 V between a +0.6 V output and a 3.0 V supply was split unevenly, and R1 sets the split through the cascode gate. The attempts below were run with `signoff sim benches/crossings.toml ota_loop --corner ss_bcs_hot` on development copies of the netlist, with the 40% branch in each.

| attempt | change | loss at ±0.6 V (%) | phase margin (deg) |
|---|---|---|---|
| 1 | R1 105 µm, M12 200 µm | 14.84 | 64.4 |
| 2 | R1 92 µm | 6.82 | 64.4 |
| 3 | R1 86 µm | 5.10 | 64.5 |
| 4 | R1 86 µm, M12 264 µm | 4.68 | 61.8 |
| 5 | R1 84 µm, M10 280 µm with M3 and M6 at 17.5 µm | 4.59 | 64.1 |
| 6 | R1 84 µm, M12 264 µm (kept) | 4.27 | 61.8 |

In attempt 6 both devices keep about 0.16 V of margin at +0.6 V. The same copy gave these ota_loop figures at the four corners and at ff, 85 C, 3.0 V with bcs passives.

| corner | branch, smallest (µA) | share of M10 (%) | phase margin, worst of 16 (deg) | loop gain drop (%) |
|---|---|---|---|---|
| tt | 65.2 | 39.0 | 75.8 | 0.67 |
| ss_cold | 48.5 | 38.8 | 77.8 | 0.94 |
| ss_hot | 64.4 | 38.4 | 70.9 | 1.84 |
| ff_cold | 67.4 | 39.9 | 78.4 | 0.60 |
| ff_hot_low | 85.0 | 38.2 | 67.6 | 3.21 |

The phase margin is lower than before (82.7 deg at tt) because the branch's larger gm moves the fold pole up and the loop crossing with it. Each OTA draws about 110 µA more from vdd.

The operating point in ota_loop was found by bisecting the CMFB level, fed to the cmfb node through 1 Gohm. With the wider sinks the output common mode moves steeply with that level. At tt one state sat at an output common mode of 1.43 V, because its narrow bracket missed, and a search over the whole supply range after such a miss made operating points with the outputs at a rail. At -40 C those did not converge ("Transient op failed, timestep too small"), and `make crossings` lost ota_loop at ss_cold, at ss with bcs passives and at ff with wcs passives. The bench now puts the level where the settled switched-capacitor CMFB puts it: C1 and C2 hold vcm - v(ibias), so cmfb sits at v(ibias) plus the output common mode less vcm. A behavioural source gives the 1 Gohm that level, the common mode settles 6 to 8 mV above vcm as it does in the clocked circuit, and every corner and crossing runs through. On the same netlist the figures at tt moved from 75.84 to 75.83 deg and from 0.669% to 0.682%.
