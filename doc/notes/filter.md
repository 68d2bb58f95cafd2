# Smoothing filter

The filter is a fully differential second-order multiple-feedback low-pass around the op-amp. It sums the two bank outputs with a gain of 1.25 each and smooths the steps. Every resistor is built from one rppd unit of 100 kohm (w = 2.2 um, l = 848 um), each unit its own instance. On each half-circuit the two input resistors are four units in series, the feedback resistor is five, and the resistor into the summing node is one. The gain is therefore set by a ratio of identical units. The stage inverts, so inap and inbp feed the half that drives outn, and outp - outn = +1.25 ((inap - inan) + (inbp - inbn)).

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| ibias | input | 10 uA for the op-amp |
| vcm | input | common-mode reference, 1.65 V |
| inap, inan | input | bank A output |
| inbp, inbn | input | bank B output |
| outp, outn | output | to 20 pF and 10 kohm differential |

| part | value |
|---|---|
| input resistors, per bank and side | 400 kohm (4 units) |
| feedback resistors | 500 kohm (5 units) |
| summing node resistors | 100 kohm (1 unit) |
| xc1, across midp and midn | 1.42 pF (30.7 um square) |
| xc2, xc3, output to summing node | 1.16 pF (27.8 um square) |

The filter holds 28 rppd units, 3 cap_cmim and the op-amp, with estimated wire loads of 30 fF on midp and midn, 20 fF on the summing nodes and 50 fF on the outputs.

## Matching

The PDK gives rppd a local sheet-resistance sigma of 1.5 % um and a width sigma of 0.01 um^1.5. For one unit that is 0.035 % and 0.016 %, or 0.038 % together. An input resistor of four units has 0.019 %, and since each bank's differential gain averages two of them while the ratio of the bank gains takes two banks, the bank-to-bank gain ratio also has 0.019 % sigma. A 60-seed run with the PDK's resistor mismatch models gave 0.0193 % against the limit of 0.02 %. The margin is small, so the unit must not shrink.

## Results

These figures come from the block's standalone development testbenches, which are not kept in the project. The project's own benches and the figures of their runs are in the README.

All figures are from the schematic with both banks driven through 100 ohm and the output loaded with 20 pF and 10 kohm differential. f0 and Q are fitted to a second-order low-pass below 25 kHz. The distributed capacitance of the resistor chains adds excess phase, so Q read from the gain at the -90 degree frequency is higher and is given as well. The noise is integrated from 1 Hz to 80 kHz at the differential output from .noise, with the filter resistors and the op-amp as its only sources. The step is a +3 plateau of bank A (0 to 1.2 V differential in 2 ns).

| corner | gain per bank | f0 (kHz) | Q, fit | Q at f0 | noise (uV rms) | step overshoot |
|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 1.2490 | 250.0 | 0.600 | 0.647 | 93.6 | 0.42 % |
| ss, 3.0 V, -40 C | 1.2491 | 218.1 | 0.582 | 0.622 | 85.3 | 0.17 % |
| ss, 3.0 V, 85 C | 1.2488 | 207.8 | 0.587 | 0.629 | 107.4 | 0.22 % |
| ff, 3.6 V, -40 C | 1.2491 | 304.9 | 0.616 | 0.668 | 78.2 | 0.76 % |

The gain sits 0.08 % below 1.25 because of the op-amp's finite loop gain. The pole pair moves with the resistor and capacitor corners, as expected of an active-RC filter, and the model takes them from a block run at each corner. During the step the output common mode stays within 1.3 mV of vcm at every corner run.

Not yet run: the crossing corners (fast and hot at low supply), the filter driven by the real banks, and noise with the bias cell in place.

## Design notes

- The first capacitor values came from the ideal multiple-feedback formulas and gave f0 = 189 kHz and Q = 0.80. Each 100 kohm unit carries about 0.21 pF of area and fringe capacitance to the substrate, and the chains put as much capacitance on midp and midn as the intended xc1. We set xc1 to xc3 by simulation instead.
- The first tuning aimed at Q = 0.6 as read from the gain at the -90 degree frequency. A step then showed almost no overshoot, and a fit at low frequency gave Q = 0.56. The excess phase of the chains was inflating the reading at f0, so we retuned to the low-frequency fit.
