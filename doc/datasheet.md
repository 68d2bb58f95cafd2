# Ashfir datasheet

Ashfir is a 2B1Q transmit pulse-shaping filter for a two-wire line transceiver on IHP SG13G2. It turns 80 kbaud quaternary symbols into a smoothed trapezoidal differential waveform for the line driver. Two ping-pong switched-capacitor banks build each pulse as a staircase by charge redistribution at 1280 kHz, 16 steps a symbol, and an active-RC filter sums the banks and smooths the steps. Each pulse rises in eight steps, holds for eight and falls in eight, so successive symbols overlap for eight steps and sum. Nothing is trimmed.

## Operating conditions

| condition | range |
|---|---|
| analog supply vdd | 3.0 to 3.6 V (3.3 V typical) |
| logic supply vddd | 1.08 to 1.32 V (1.2 V typical) |
| temperature | -40 to 85 C |
| step clock clk | 1280 kHz, from vddd logic |
| references refp, refn, vcm | 2.15, 1.15 and 1.65 V, each decoupled with 100 pF outside the IP |
| load | 20 pF and 10 kohm differential |

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddd | supply | 1.08 to 1.32 V | logic level of the inputs |
| clk | input | vddd | 1280 kHz step clock |
| sel_a0 to sel_a15, sign_a, rst_a | input | vddd | bank a unit selects, sign and reset |
| sel_b0 to sel_b15, sign_b, rst_b | input | vddd | bank b unit selects, sign and reset |
| refp, refn, vcm | input | analog | references |
| outp, outn | output | analog | smoothed differential output |

Select bits 0 to 7 move the a-units of groups 0 to 7 (one unit each), and bits 8 to 15 their b-unit pairs (two units each). A +-1 symbol moves the a-units alone and a +-3 symbol both. Bank a takes the even symbols and bank b the odd ones, and symbol k starts at step 16k. Within a bank's 32-step cycle, group j moves at step j and back at step 16 + j, the reset is asserted in steps 24 to 30, and the sign changes at step 25 while the bank is in reset. Every input moves 2 ns after the rising clk edge. The sequencer (rtl/sequencer.sv) produces these selects from a 2-bit code and a strobe.

## Function

A +-3 plateau is 1.2 V differential at the summed bank outputs and 1.5 V at outp - outn. The output common mode is vcm. Each bank resets its summing nodes and feedback capacitors between its symbols, so leakage never accumulates and each bank's offset is the same in reset and in hold.

| block | circuit |
|---|---|
| bias | beta multiplier with start-up, 10 uA outputs for both OTAs and the op-amp |
| clockgen | non-overlapping two-phase generator for the OTAs' switched-capacitor CMFB |
| unitdrive, levelshift | vddd-to-vdd level shifter and bottom-plate switch driver, one a select |
| array | 2 x (24 + 20) cap_cmim units a bank in common centroid, drawn and extracted |
| ota | folded-cascode summing OTA with switched-capacitor CMFB, one a bank |
| filter, opamp | second-order multiple-feedback active-RC low-pass, gain 1.25 a bank, around a two-stage Miller op-amp with continuous CMFB |

## Results

The figures come from the clean-clone CI run of 22 December 2026 that started at 21:03 on commit b6d0794 (`.ci/run`, which runs `signoff run` on each configuration in signoff/), in which both configurations ended SIGNOFF PASS. The leaf cells are simulated from their xschem schematics with junction areas and estimated wire loads, and the capacitor array from its extracted layout (capacitance only). The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives) and ff_cold (3.6 V, -40 C, bcs passives).

| figure | limit | tt | ss_cold | ss_hot | ff_cold | simulated on |
|---|---|---|---|---|---|---|
| shape error of the summed banks (dB) | at most -60 | -74.06 | -72.73 | -71.95 | -76.82 | transistors, extracted array |
| power, load included (mW) | at most 6 at tt | 4.22 | 2.89 | 3.87 | 4.63 | transistors, extracted array |
| clock image at 1280 kHz (dB) | at most -55 (stretch) | -68.4 | -71.5 | -71.9 | -64.8 | transistors, extracted array |
| worst plateau error (%) | at most 0.15 | 0.0026 | 0.0062 | 0.0047 | 0.0026 | transistors, extracted array |
| gain error of the +-3 plateau (%) | at most 2 | 0.455 | 0.450 | 0.484 | 0.423 | transistors, extracted array |
| worst plateau over 20 mismatch seeds (%) | at most 0.15 | 0.0566 (seed 9) | | | | transistors, extracted array |
| in-band SNR (dB) | at least 70 | 76.10 | 77.37 | 75.45 | 77.02 | transistors, estimate |
| OTA phase margin, worst of 16 cases (deg) | at least 60 | 82.7 | 87.7 | 86.5 | 77.3 | transistors |
| op-amp phase margin, differential (deg) | at least 60 | 95.9 | 97.2 | 97.2 | 94.8 | transistors |
| op-amp phase margin, common mode (deg) | at least 60 | 79.0 | 80.7 | 80.3 | 77.6 | transistors |
| bias start-up after a 1 us ramp (us) | at most 10 | 0.20 | 0.24 | 0.37 | 0.00 | transistors |
| bias start-up after a 1 ms ramp (us) | at most 10 | 0.00 | 0.00 | 0.00 | 0.00 | transistors |
| OTA loop gain drop, +-0.2 to +-0.6 V (%) | at most 5 (own row) | 0.59 | 0.94 | 3.11 | 0.43 | transistors |
| op-amp loop gain drop, 0 to +-0.75 V (%) | at most 5 (own row) | 2.29 | 3.01 | 2.36 | 2.41 | transistors |
| clock non-overlap gap (ns) | at least 5 (own row) | 9.41 | 9.45 | 14.21 | 5.77 | transistors |
| unit driver and level shifter delay (ns) | at most 50 (own row) | 3.79 | 5.46 | 7.06 | 2.38 | transistors |
| switch overlap in a unit driver (ns) | 0 (own row) | 0.00 | 0.00 | 0.00 | 0.00 | transistors |
| model against transistors, worst sample (% of peak) | at most 0.3 | 0.1215 |  |  |  | model and transistors |
| sequencer bench failures, reset unknowns | 0, 0 | 0, 0 | | | | Icarus |
| sequencer setup, hold slack (ns), slow and fast corners with 5% derate | at least 0 | 18.744, 0.119 | | | | OpenROAD, routed |
| sequencer routing violations | 0 | 0 | | | | OpenROAD, routed |

- The shape error compares the summed bank outputs, sampled 20 ns before each rising clk edge, with the ideal staircase of the 16-symbol path pattern, gain and offset fitted.
- The plateau errors are taken at the smoothed output over the last four hold steps of every symbol whose level repeats, on both banks and both signs, gain and offset fitted. The gain error sets the +-3 plateau against 1.5 V differential.
- The SNR is an estimate from .noise with both banks holding a symbol, plus the kT/C of every bottom-plate move and reset release, over 0 to 80 kHz against the RMS 2B1Q signal. ngspice has no periodic noise analysis.
- A start-up of 0 us means that every bias output was within 1% of its final value when the supply ramp ended.
- The model row drives the real-number model and the transistor path with the same 16-symbol table and compares outp - outn at all 264 samples, against the transistors' peak.

The extracted array alone (signoff/array.toml, SIGNOFF PASS in the same run) is DRC clean in the PDK's deck, matches its schematic in LVS, covers 54,804 um², and on its own step bench moves each unit's charge within 0.00087% of the mean unit and the mean unit within 0.033% of a twentieth of Cf (limits 0.05% and 0.1%, worst at ff_cold).

## Noise and linearity budget

What an echo canceller cannot remove must sit 65 dB below the RMS transmit signal. The budget gives 70 dB to noise and 67 dB to level nonlinearity, which together make 65.2 dB.

| term | figure (dB below RMS signal) | line | source |
|---|---|---|---|
| noise | 76.10 | at least 70 | transistors, noise bench at tt, estimate |
| level nonlinearity | 94.61 | at least 67 | model, `make linearity`, 2048 random symbols |
| total | 76.04 | at least 65.2 | both, summed as powers (`make budget`) |

The model's nonlinearity holds only the bank's own curvature, taken from its held levels. Capacitor and resistor mismatch are not in the model, and the 20 transistor seeds bound them instead: the worst plateau error of 0.0566% leaves a fitted residual of about 75 dB below the RMS signal. The noise figure at ss_hot, the worst corner, is 75.45 dB. The model's output spectrum (`make spectrum`) puts the clock image of the path pattern at -69.7 dB against the +-3 plateau, against -68.4 dB on transistors at tt, where clock feedthrough adds to the staircase.

## Plots

`make plots` draws these from the same CI run and the model's spectrum record.

![output at the corners](pulse_corners.png)

![loop gains](loop_gain.png)

![plateau error of the mismatch seeds](plateau_seeds.png)

![model against transistors](model_agreement.png)

![output spectrum of the model](spectrum.png)

![array layout](array_layout.png)

## Real-number model

model/ashfir.sv models the IP for chip simulation in SystemVerilog, with the same logic ports and outp and outn as reals. Each bank is the charge sum of its moved units with its gain, curvature, offsets, delay and settling time constant, and the filter is a second-order section with one excess pole, integrated exactly at a 1 ns step. Its parameters come from a bank and a filter block simulation at the corner of the run, and model/typical.args holds those of tt. In the CI run it matched the transistors within 0.1215% of peak and ran the 16-symbol path pattern in 1.48 CPU-seconds, against 822.5 s for the transistor path. Every parameter must be given as a plusarg (+ashfir_NAME=VALUE), because the model has no defaults. doc/notes/model.md gives its equations and how each parameter is taken.

## Sequencer

rtl/sequencer.sv turns a 2B1Q code stream into both banks' selects, signs and resets. A code is strobed with its strobe at the first step of a slot and runs on its bank in the next slot.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | step clock, 1280 kHz |
| rst_n | input | 1 | asynchronous reset, active low |
| strobe | input | 1 | a code is present at this edge |
| code | input | 2 | 2B1Q code (10 = +3, 11 = +1, 01 = -1, 00 = -3) |
| sel_a, sel_b | output | 16 | unit selects |
| sign_a, sign_b | output | 1 | bank sign, 1 for a positive symbol |
| rst_a, rst_b | output | 1 | bank reset, active high |

flow/run.sh hardens the sequencer with the PDK's stock OpenROAD flow. The development run recorded in doc/notes/flow.md placed 231 cells on 4,139 um².
