# Op-amp

The op-amp is a fully differential two-stage Miller amplifier. An NMOS pair (M1, M2) with PMOS loads (M3, M4) drives two PMOS common-source output devices (M6, M7). Each output sinks a fixed current (M8, M9) plus half of the current of the opposite output device. M15 and M16 copy M7 and M6 at 1/20 of their width, and the mirrors M17 to M20 multiply their current by 10 onto outp and outn. As one output device takes more current, the sink on its own side therefore takes less, so both halves keep nearly the same gain at full swing.

The output common mode is held at vcm by a continuous loop. Two 110 kohm rppd resistors sense it at cms, with 0.94 pF across each. They sit in the filter's network, outside the cell, so that a loop bench can break the common-mode loop at the cms pin. An NMOS pair (M10, M11) compares cms with vcm, and the diode M13 on the sense side sets the gate (pg) of the first-stage loads. The diode M14 keeps both CMFB drains at the same voltage. Each side is compensated by 3 pF (Cc1, Cc2) in series with 2.1 kohm of rppd (Rz1, Rz2).

The 10 uA that enters ibias ends in the diode Mb. Mb is copied twice for each tail (M5, M12) and fifteen times for each fixed sink. The quiescent current of an output device is the fixed sink divided by one minus the fraction that the cross-coupled sink takes (0.52 at tt), which gives 321 uA at tt. That fraction must stay well below one, or the quiescent current runs away.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| ibias | input | 10 uA into the cell from the bias |
| vcm | input | output common-mode reference, 1.65 V |
| cms | input | output common mode, sensed in the filter network |
| inp, inn | input | outp rises when inp is above inn |
| outp, outn | output | 321 uA per side at tt, half of it in the cross-coupled sink |

## Sizes

| device | W / L (um) | copies | current at tt |
|---|---|---|---|
| Mb | 4 / 2 | 1 | 10 uA |
| M5, M12 | 4 / 2 | 2 each | 20 uA each |
| M8, M9 | 4 / 2 | 15 each | 154 uA each |
| M1, M2 | 60 / 6, 4 fingers | 1 | 10 uA |
| M3, M4, M13, M14 | 16 / 3 | 1 | 10 uA |
| M6, M7 | 300 / 0.6, 20 fingers | 1 | 321 uA |
| M10, M11 | 20 / 2, 2 fingers | 1 | 10 uA |
| M15, M16 | 15 / 0.6 | 1 | 16 uA |
| M17, M18 | 4 / 2 | 2 each | 16 uA each |
| M19, M20 | 4 / 2 | 20 each | 167 uA each |

The cell has 21 MOSFETs. Estimated wire loads are 20 fF on each input, 30 fF on each output, 15 fF on each first-stage output (d1 and d2 also reach the replicas) and 15 fF on each replica node (xp, xn).

## Results

These figures come from the opamp_loop testbench on the tree of commit 007c873 with this op-amp, the crossing corners from `make crossings` and tt, ss_hot and ff_cold from `signoff sim benches/crossings.toml opamp_loop --corner tt,ss_hot,ff_cold` (the corners are listed in the crossings note). The array is simulated from its extracted capacitance and the other cells from their schematics. The op-amp sits in the smoothing filter with both banks as sources, loaded with 20 pF and 10 kohm differential. The differential loop is broken at the output pins and the common-mode loop at the cms pin, both by Middlebrook's double injection. The gain is the differential loop gain at 1 kHz with both banks in reset (outputs at vcm) and with bank a holding +3 while bank b is in reset (outputs at vcm +-0.75 V, 1.495 V differential). Each margin is the worse of the two states. The supply is the op-amp's own current from vdd, without the 10 uA of ibias.

| corner | gain at 0 (dB) | gain at +-0.75 V (dB) | drop (%) | margin, diff (deg) | margin, CM (deg) | crossing (MHz) | supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | 62.69 | 62.49 | 2.29 | 95.9 | 79.0 | 2.51 | 714 |
| ss_cold | 61.18 | 60.91 | 3.01 | 97.2 | 80.7 | 2.16 | 541 |
| ss_hot | 60.83 | 60.62 | 2.36 | 97.2 | 80.3 | 2.17 | 721 |
| ff_cold | 64.63 | 64.41 | 2.41 | 94.8 | 77.6 | 2.91 | 716 |
| ff_hot_low | 63.72 | 63.47 | 2.83 | 94.5 | 77.0 | 2.92 | 954 |
| ff_hot_high | 64.07 | 63.85 | 2.41 | 94.4 | 77.0 | 2.95 | 963 |
| ss_bcs_cold | 64.15 | 63.93 | 2.48 | 95.2 | 78.1 | 2.90 | 741 |
| ss_bcs_hot | 63.70 | 63.48 | 2.60 | 94.7 | 77.5 | 2.95 | 1009 |
| ff_wcs_cold | 61.58 | 61.30 | 3.08 | 96.8 | 80.3 | 2.18 | 527 |
| ff_wcs_hot | 61.12 | 60.89 | 2.62 | 96.8 | 79.9 | 2.18 | 693 |

- The feedback factor of the filter is about 0.29 at low frequency, so the op-amp's own gain at 1 kHz is about 11 dB above the loop gain, at least 71.7 dB at every corner.
- The supply follows the bias cell, whose output is highest with bcs resistors at 85 C.
- The noise testbench gives snr_db = 76.10, 77.37, 75.45 and 77.02 dB at tt, ss_cold, ss_hot and ff_cold (`signoff sim benches/crossings.toml noise`, same tree), and at least 75.05 dB at the crossings (ss_bcs_hot). On the circuit of the first-cut runs below, the first cut gave 76.05, 77.33, 75.40 and 76.98 dB and this op-amp 75.99, 77.26, 75.33 and 76.93 dB. The output noise rises by about 2 uV rms.
- In the swing state every MOSFET keeps |vds| at least 0.37 V above vdsat (M4 at ff_hot_low), and 0.39 V at ss_hot (M6). These margins come from a development run of opamp_loop that prints each device's operating point, at tt, ss_cold, ss_hot and ff_hot_low.
- A DC development testbench of the filter alone, driven through 100 ohm at +-1 and +-3 plateau levels, puts the worst plateau 0.0003% of the +3 plateau off a fitted line at ff_hot_low, against 0.0086% with the first cut.

Not yet run: offset and CMFB accuracy with mismatch, and the path and levels benches with this op-amp.

## Design notes

- The first draft had 66 dB of DC gain. The 10 kohm load leaves the output stage about 19 dB, and the 2 um input pair gave the first stage only 47 dB. We lengthened the input pair and loads to 6 um and widened M6 and M7 to 300 um.
- The phase margin at unity feedback was 51 degrees with Rz close to 1/gm6. Raising Rz to 2.1 kohm and Cc to 3 pF moved the zero into the left half plane and gave about 70 degrees before the filter was closed around it.
- The common-mode loop had 40 degrees of phase margin in the filter at tt. The 55 kohm at cms and the gate capacitance of a 60 / 6 um CMFB pair made a pole near 3.6 MHz. We shrank the pair to 20 / 2 um and put 0.94 pF across each sense resistor.

### Loop gain fell with swing

The design review (fault R12) found 56 dB of differential loop gain at 1 kHz at ff and 85 C. The first cut (8 / 6 um loads, class-A sinks of 30 copies) gave these figures on opamp_loop (`signoff sim benches/crossings.toml opamp_loop` at all ten corners), with the array still simulated from its schematic and the summing OTA before its gm was doubled.

| corner | gain at 0 (dB) | gain at +-0.75 V (dB) | drop (%) | margin, diff (deg) | margin, CM (deg) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 61.23 | 60.13 | 11.96 | 91.5 | 72.1 | 654 |
| ss_cold | 60.12 | 58.63 | 15.78 | 91.8 | 74.7 | 492 |
| ss_hot | 58.99 | 57.18 | 18.77 | 93.1 | 74.2 | 664 |
| ff_cold | 63.27 | 62.35 | 10.10 | 90.2 | 70.0 | 650 |
| ff_hot_low | 56.05 | 51.63 | 39.87 | 90.8 | 69.0 | 877 |
| ff_hot_high | 56.15 | 51.69 | 40.12 | 90.6 | 68.9 | 886 |
| ss_bcs_cold | 62.70 | 61.85 | 9.25 | 90.8 | 70.9 | 679 |
| ss_bcs_hot | 59.76 | 57.66 | 21.46 | 90.9 | 70.0 | 935 |
| ff_wcs_cold | 60.61 | 58.90 | 17.84 | 90.9 | 73.8 | 474 |
| ff_wcs_hot | 57.93 | 52.78 | 44.73 | 92.6 | 73.3 | 633 |

We found two causes.

- The loads ran out of headroom. At ff_hot_low an 8 / 6 um load needed 0.60 V of vdsat but had only the 0.73 V of vsg of M6 across it, and 0.67 V at full swing. Its output conductance rose from 0.51 to 1.23 uS, against 0.17 uS for the input device. This alone set the 56 dB.
- The CMFB turns the two halves' gains into their harmonic mean. Because it acts on the first-stage loads, a difference between the half-circuit gains Ap and An makes a common-mode output, and the loop removes it through pg, which moves each half in proportion to its own gain. What remains is 2 Ap An / (Ap + An), so the weaker half rules. At +-0.75 V per side M6 and M7 carry 470 and 143 uA at tt against 307 uA, their gm moves from 2.73 mS to 3.50 and 1.69 mS, and the gain fell by 12% at tt with the loads still saturated.

Each attempt below was run on opamp_loop at tt and ff_hot_low on that same circuit, with the op-amp netlist edited by hand, and the one taken was then drawn in the schematic.

| attempt | drop, tt / ff_hot_low (%) | margin, CM, tt / ff_hot_low (deg) | supply at tt (uA) | result |
|---|---|---|---|---|
| loads and M13, M14 at 32 / 6 um | 8.12 / 7.47 | 59.2 / 54.9 | 654 | failed on drop and margin |
| 32 / 6 um loads, cross-coupled sinks from a 1/10 replica | 1.94 / 2.35 | 58.3 / 53.9 | 743 | failed on margin |
| 8 / 6 um loads, cross-coupled sinks from a 1/10 replica | 2.83 / 15.68 | 71.0 / 67.9 | 743 | failed on drop |
| 16 / 3 um loads, cross-coupled sinks from a 1/10 replica | 2.23 / 2.80 | 78.9 / 76.9 | 743 | met |
| 16 / 3 um loads, cross-coupled sinks from a 1/20 replica | 2.23 / 2.77 | 79.0 / 77.0 | 714 | met, taken |

- Wide loads alone cut the drop by a third at tt and to a fifth at ff_hot_low, but four times the gate area on pg moved the pole of the M13 diode from 8.6 MHz to 4.4 MHz at tt (gm over node capacitance at the operating point of opamp_loop), and the common-mode margin fell below 60 degrees.
- The cross-coupled sinks remove most of the harmonic-mean loss, because each half's transconductance becomes gm6 + 0.5 gm7 on one side and gm7 + 0.5 gm6 on the other. They also cut the current swing that each output device must supply at tt from about 164 to about 107 uA.
- A 16 / 3 um load has the vdsat of a 32 / 6 um one (0.33 V at ff_hot_low) on the gate area of the first cut, so the pg pole moved up to 18 MHz rather than down.
- A replica at 1/20 of M7 gave the same figures as one at 1/10 for 29 uA less at tt. The pole of the M17 mirror sits at 35 MHz at tt, and at 26 MHz at ff_hot_low on the side with the least current at full swing, about ten times the loop crossing.
