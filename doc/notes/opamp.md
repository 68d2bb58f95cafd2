# Op-amp

The op-amp is a fully differential two-stage Miller amplifier. An NMOS pair (M1, M2) with PMOS loads (M3, M4) drives two PMOS common-source output devices (M6, M7), each with a class-A NMOS sink (M8, M9). The output common mode is held at vcm by a continuous loop. Two 110 kohm rppd resistors sense it at cms, with 0.94 pF across each. They sit in the filter's network, outside the cell, so that a loop bench can break the common-mode loop at the cms pin. An NMOS pair (M10, M11) compares cms with vcm, and the diode M13 on the sense side sets the gate (pg) of the first-stage loads. The diode M14 keeps both CMFB drains at the same voltage. Each side is compensated by 3 pF (Cc1, Cc2) in series with 2.1 kohm of rppd (Rz1, Rz2).

The 10 uA that enters ibias ends in the diode Mb. Mb is copied twice for each tail (M5, M12) and thirty times for each output sink.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| ibias | input | 10 uA into the cell from the bias |
| vcm | input | output common-mode reference, 1.65 V |
| cms | input | output common mode, sensed in the filter network |
| inp, inn | input | outp rises when inp is above inn |
| outp, outn | output | class A, 300 uA per side |

## Sizes

| device | W / L (um) | copies | current |
|---|---|---|---|
| Mb | 4 / 2 | 1 | 10 uA |
| M5, M12 | 4 / 2 | 2 each | 20 uA each |
| M8, M9 | 4 / 2 | 30 each | 300 uA each |
| M1, M2 | 60 / 6, 4 fingers | 1 | 10 uA |
| M3, M4, M13, M14 | 8 / 6 | 1 | 10 uA |
| M6, M7 | 300 / 0.6, 20 fingers | 1 | 300 uA |
| M10, M11 | 20 / 2, 2 fingers | 1 | 10 uA |

The cell has 15 MOSFETs. Estimated wire loads are 20 fF on each input, 30 fF on each output and 10 fF on each first-stage output.

## Results

These figures come from the block's standalone development testbenches, which are not kept in the project. The project's own benches and the figures of their runs are in the README.

All figures are from the schematic inside the smoothing filter, loaded with 20 pF and 10 kohm differential and with vcm = 1.65 V. The DC gain is the ratio of the differential output to the differential input at 10 Hz. The loop figures come from Middlebrook's double injection. The differential loop is broken at the output pins, with equal and opposite probes on both sides. The common-mode loop was broken at pg, between M13 and the gates of M3 and M4, because the sense resistors then sat inside the cell. They have since moved to the filter network, and the opamp_loop bench breaks the loop at the cms pin.

| corner | DC gain (dB) | loop gain, diff (dB) | phase margin, diff (deg) | loop gain, CM (dB) | phase margin, CM (deg) |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 76.1 | 65.2 | 93.1 | 54.2 | 72.6 |
| ss, 3.0 V, -40 C | 77.1 | 66.1 | 92.5 | 53.5 | 76.7 |
| ss, 3.0 V, 85 C | 73.4 | 62.5 | 94.7 | 53.6 | 74.7 |
| ff, 3.6 V, -40 C | 78.2 | 67.3 | 91.8 | 54.6 | 70.4 |

The differential loop crosses unity at 2.4 MHz at tt. The supply current is 654 uA from vdd plus the 10 uA of ibias. With the outputs held at vcm +-0.8 V by a DC input, every MOSFET stays saturated at ss, 3.0 V, at both -40 C and 85 C. The smallest margin of |vds| over vdsat is 0.37 V (M6 or M7) at -40 C and 0.18 V (M3, M4) at 85 C.

Not yet run: offset and CMFB accuracy with mismatch, the crossing corners (fast and hot at low supply), and power-up.

## Design notes

- The first draft had 66 dB of DC gain. The 10 kohm load leaves the output stage about 19 dB, and the 2 um input pair gave the first stage only 47 dB. We lengthened the input pair and loads to 6 um and widened M6 and M7 to 300 um, which gives 76 dB at tt and 73 dB at ss, 85 C.
- The phase margin at unity feedback was 51 degrees with Rz close to 1/gm6. Raising Rz to 2.1 kohm and Cc to 3 pF moved the zero into the left half plane and gave about 70 degrees before the filter was closed around it.
- The common-mode loop had 40 degrees of phase margin in the filter at tt. The 55 kohm at cms and the gate capacitance of a 60 / 6 um CMFB pair made a pole near 3.6 MHz. We shrank the pair to 20 / 2 um and put 0.94 pF across each sense resistor, which gives 70 degrees or more at every corner.
