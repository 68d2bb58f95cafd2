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
| pd | input | vddd | power-down, high = off |
| sel_a0 to sel_a15, sign_a, rst_a | input | vddd | bank a unit selects, sign and reset |
| sel_b0 to sel_b15, sign_b, rst_b | input | vddd | bank b unit selects, sign and reset |
| refp, refn, vcm | input | analog | references |
| outp, outn | output | analog | smoothed differential output |

Select bits 0 to 7 move the a-units of groups 0 to 7 (one unit each), and bits 8 to 15 their b-unit pairs (two units each). A +-1 symbol moves the a-units alone and a +-3 symbol both. Bank a takes the even symbols and bank b the odd ones, and symbol k starts at step 16k. Within a bank's 32-step cycle, group j moves at step j and back at step 16 + j, the reset is asserted in steps 24 to 30, and the sign changes at step 25 while the bank is in reset. Every input moves 2 ns after the rising clk edge. The sequencer (rtl/sequencer.sv) produces these selects from a 2-bit code and a strobe.

## Function

A +-3 plateau is 1.2 V differential at the summed bank outputs and 1.5 V at outp - outn. The output common mode is vcm. Each bank resets its summing nodes and feedback capacitors between its symbols, so leakage never accumulates and each bank's offset is the same in reset and in hold.

| block | circuit |
|---|---|
| bias | beta multiplier with start-up, 10 uA outputs for both OTAs and the op-amp, and the clamp that holds the outputs at vcm in power-down |
| clockgen | non-overlapping two-phase generator for the OTAs' switched-capacitor CMFB, stopped in power-down |
| unitdrive, levelshift | vddd-to-vdd level shifter and bottom-plate switch driver, one a select |
| array | 2 x (24 + 20) cap_cmim units a bank in common centroid, drawn and extracted |
| ota | folded-cascode summing OTA with switched-capacitor CMFB, one a bank |
| filter, opamp | second-order multiple-feedback active-RC low-pass, gain 1.25 a bank, around a two-stage Miller op-amp with continuous CMFB |

## Results

The figures come from the clean-clone CI run that started at 21:59 on 23 December 2026 on commit 78690ac (`.ci/run`, which runs `signoff run` on each configuration in signoff/). It ended SIGNOFF PASS for the array and SIGNOFF FAIL for ashfir on the two supply order rows at ss_cold alone, where the bench stopped with "timestep too small". The bench now takes at most 10 ns a step (abf731c), and the power-up benches at most 5 ns (99223e9). The clean-clone CI run of 99223e9 (24 December 2026, 03:07) ended SIGNOFF PASS for the array and for ashfir, 41 of 41 spec items, and the worst figure of every row in its report agrees with the tables below to the digits they show. The leaf cells are simulated from their xschem schematics with junction areas and estimated wire loads, and the capacitor array from its extracted layout (capacitance only). The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives), ss_hot (3.0 V, 85 C, wcs passives) and ff_cold (3.6 V, -40 C, bcs passives).

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Simulated on |
|---|---|---|---|---|---|---|
| shape error of the summed banks (dB) | at most -60 | -76.64 | -76.31 | -73.19 | -80.87 | transistors, extracted array |
| power, load included (mW) | at most 6 at tt | 4.95 | 3.89 | 3.83 | 6.60 | transistors, extracted array |
| clock image at 1280 kHz (dB) | at most -55 (stretch) | -68.4 | -71.3 | -72.2 | -64.5 | transistors, extracted array |
| worst plateau error (%) | at most 0.15 | 0.0011 | 0.0014 | 0.0022 | 0.0009 | transistors, extracted array |
| gain error of the +-3 plateau (%) | at most 2 | 0.360 | 0.326 | 0.428 | 0.299 | transistors, extracted array |
| worst plateau over 20 mismatch seeds (%) | at most 0.15 | 0.0715 (seed 7) | | | | transistors, extracted array |
| in-band SNR (dB) | at least 70 | 76.08 | 77.35 | 75.43 | 77.00 | transistors, estimate |
| OTA phase margin, worst of 16 cases (deg) | at least 60 | 75.8 | 73.7 | 76.0 | 72.9 | transistors |
| op-amp phase margin, differential (deg) | at least 60 | 95.9 | 96.3 | 98.6 | 93.4 | transistors |
| op-amp phase margin, common mode (deg) | at least 60 | 79.0 | 81.3 | 79.6 | 78.4 | transistors |
| bias start-up after a 1 us ramp (us) | at most 10 | 0.20 | 0.24 | 0.41 | 0.00 | transistors |
| bias start-up after a 1 ms ramp (us) | at most 10 | 0.00 | 0.00 | 0.00 | 0.00 | transistors |
| bias start-up after a 1 us ramp with pd high, from pd falling (us) | at most 10 (own row) | 0.475 | 0.466 | 0.619 | 0.357 | transistors |
| bias start-up after a 1 ms ramp with pd high, from pd falling (us) | at most 10 (own row) | 0.475 | 0.469 | 0.618 | 0.356 | transistors |
| OTA loop gain drop, +-0.2 to +-0.6 V (%) | at most 5 (own row) | 0.68 | 1.06 | 1.26 | 0.58 | transistors |
| OTA cascode branch, smallest share of its fold source (%) | at least 25 (own row) | 39.0 | 38.9 | 38.2 | 39.9 | transistors |
| op-amp loop gain drop, 0 to +-0.75 V (%) | at most 5 (own row) | 2.32 | 2.42 | 2.94 | 1.94 | transistors |
| clock non-overlap gap (ns) | at least 5 (own row) | 9.41 | 9.46 | 14.18 | 5.76 | transistors |
| unit driver and level shifter delay (ns) | at most 50 (own row) | 3.80 | 5.47 | 7.07 | 2.38 | transistors |
| switch overlap in a unit driver (ns) | 0 (own row) | 0.00 | 0.00 | 0.00 | 0.00 | transistors |
| bank a, worst single-group step against the mean (%) | at most 5 (own row) | 0.0297 | 0.0252 | 0.0345 | 0.0225 | transistors, extracted array |
| isolated pulses, shape error over their steps (dB) | at most -60 (own row) | -82.24 | -81.92 | -78.79 | -86.55 | transistors, extracted array |
| quiet slot mean against the fitted offset (% of the +-3 plateau) | at most 0.01 (own row) | 0.0005 | 0.0009 | 0.0014 | 0.0003 | transistors, extracted array |
| supply current in power-down, the larger window (nA) | at most 1000 (own row) | 541 | 396 | 677 | 406 | transistors, extracted array |
| wake time from pd falling (us) | at most 10 (own row) | 5.01 | 5.01 | 2.67 | 4.23 | transistors, extracted array |
| clamp release ahead of the first reset, wake (us) | at least 0 (own row) | 12.07 | 12.01 | 11.84 | 12.29 | transistors, extracted array |
| first symbol after the wake against a later one (%) | at most 0.01 (own row) | 4.3e-05 | 2.6e-05 | 1.2e-05 | 1.1e-05 | transistors, extracted array |
| first symbol after the wake against its plateau (%) | at most 2 (own row) | 0.325 | 0.291 | 0.381 | 0.272 | transistors, extracted array |
| output after pd rises mid-symbol, against the pulse's peak | at most 1 (own row) | 0.934 | 0.947 | 0.951 | 0.913 | transistors, extracted array |
| wake time from the end of a 1 us supply ramp, pd low (us) (b) | at most 10 (own row) | 4.45 | 4.45 | 2.105 | 5.23 | transistors, extracted array |
| clamp release ahead of the first reset, power-up (us) (b) | at least 0 (own row) | 12.58 | 12.48 | 12.30 | 12.85 | transistors, extracted array |
| first symbol after power-up against a later one (%) (b) | at most 0.01 (own row) | 2.8e-05 | 4.0e-05 | 1.6e-05 | 2.2e-05 | transistors, extracted array |
| first symbol after power-up against its plateau (%) (b) | at most 2 (own row) | 0.325 | 0.291 | 0.381 | 0.272 | transistors, extracted array |
| vdd before vddd, switch overlap (ns) | 0 (own row) | 0.00 | 0.00 (a) | 0.00 | 0.00 | transistors, extracted array |
| vdd before vddd, supply current while vddd is absent (nA) | at most 1000 (own row) | 48 | 70 (a) | 103 | 25 | transistors, extracted array |
| model against transistors, worst sample (% of peak) | at most 0.3 | 0.1096 | | | | model and transistors |
| committed model parameters that differ from this circuit's | 0 (own row) | 0 | | | | model bench |
| sequencer bench failures, reset unknowns | 0, 0 | 0, 0 | | | | Icarus |
| sequencer setup, hold slack (ns), slow and fast corners with 5% derate | at least 0 | 18.739, 0.101 | | | | OpenROAD, routed |
| sequencer routing violations | 0 | 0 | | | | OpenROAD, routed |

(a) This run of supply_order at ss_cold stopped with "timestep too small" in the CI run, and the figure is from `signoff sim signoff/ashfir.toml supply_order` on abf731c, which takes at most 10 ns a step (doc/notes/supply.md).

(b) From `signoff sim signoff/ashfir.toml powerup` at each corner on 24 December 2026, with the power-up deck at most 5 ns a step; the CI run of 78690ac ran the deck at 10 ns, which stopped at two crossings (doc/notes/powerup.md). The figures agree but for the wake time at ff_cold, 5.23 us in place of 4.45 us, one step later.

- The shape error compares the summed bank outputs, sampled 20 ns before each rising clk edge, with the ideal staircase of the 16-symbol path pattern, gain and offset fitted.
- The plateau errors are taken at the smoothed output over the last four hold steps of every symbol whose level repeats, on both banks and both signs, gain and offset fitted. The gain error sets the +-3 plateau against 1.5 V differential.
- The SNR is an estimate from .noise with both banks holding a symbol, plus the kT/C of every bottom-plate move and reset release, over 0 to 80 kHz against the RMS 2B1Q signal. ngspice has no periodic noise analysis.
- The clock image is the largest line from 1200 to 1360 kHz of a Hann-windowed DFT over the 264 steps of the path pattern, against the +-3 plateau. The image of a symbol stream is a band, so the figure depends on the pattern and on the record's length.
- A start-up of 0 us means that every bias output was within 1% of its final value when the supply ramp ended.
- The model row drives the real-number model and the transistor path with the same 16-symbol table and compares outp - outn at all 264 samples, against the transistors' peak.
- The power is set at tt only. At ff_cold the bias runs 22% above its 10 uA, so the power reads 6.59 mW there.

The extracted array alone (signoff/array.toml, SIGNOFF PASS in the same run) is DRC clean in the PDK's deck, matches its schematic in LVS, covers 54,804 um², and meets its own step bench.

## Power-down and wake

pd powers the IP down while the transceiver has deactivated the line. While pd is high, the bias core and its start-up, both OTAs and the op-amp carry no current, the clock phases stop although clk keeps running, and a clamp holds outp, outn and both OTA outputs at vcm and each OTA's cmfb node at its ibias gate. After pd falls, the bias starts and the clamp opens about 0.7 us after the bias core runs, so each OTA's switched-capacitor CMFB starts from its settled charge. The first strobe must come at least 10 us after pd falls, and clk must run meanwhile. pd may rise at any time, and the outputs then go to vcm without passing the pulse's own peak.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Simulated on |
|---|---|---|---|---|---|---|
| bias start-up after a 1 us ramp with pd high, from pd falling (us) | at most 10 (own row) | 0.475 | 0.466 | 0.619 | 0.357 | transistors |
| bias start-up after a 1 ms ramp with pd high, from pd falling (us) | at most 10 (own row) | 0.475 | 0.469 | 0.618 | 0.356 | transistors |
| supply current in power-down, the larger window (nA) | at most 1000 (own row) | 541 | 396 | 677 | 406 | transistors, extracted array |
| wake time from pd falling (us) | at most 10 (own row) | 5.01 | 5.01 | 2.67 | 4.23 | transistors, extracted array |
| clamp release ahead of the first reset, wake (us) | at least 0 (own row) | 12.07 | 12.01 | 11.84 | 12.29 | transistors, extracted array |
| first symbol after the wake against a later one (%) | at most 0.01 (own row) | 4.3e-05 | 2.6e-05 | 1.2e-05 | 1.1e-05 | transistors, extracted array |
| first symbol after the wake against its plateau (%) | at most 2 (own row) | 0.325 | 0.291 | 0.381 | 0.272 | transistors, extracted array |
| output after pd rises mid-symbol, against the pulse's peak | at most 1 (own row) | 0.934 | 0.947 | 0.951 | 0.913 | transistors, extracted array |

The power-down current is the larger of the last 1 us before pd falls and the window 3 to 4 us after pd rises from operation. In the second window the OTAs' PMOS bias lines still release a subthreshold current that decays roughly as 1/t (doc/notes/powerdown.md).

## Power-up

The supplies may come up in either order, with pd high or tied low.

| order | pd | behaviour |
|---|---|---|
| vdd before vddd | any | while vddd is absent, every level shifter is held in power-down (pd asserted, selects low, resets and signs high, clock phase 1 on), so no bottom-plate switch pair conducts and the IP draws under 1 uA; the inputs take over once vddd passes 0.65 to 0.78 V |
| vddd before vdd | any | the level shifters follow their inputs as vdd ramps |
| either | high | the IP stays off until pd falls, then wakes as from power-down |
| either | tied low | the bias starts near 1.1 V, the clamp holds the amplifiers at vcm until vdd passes 2.3 to 2.4 V and a further 0.7 us, and the wake then proceeds as after pd falls |

clk must run through every wake, from pd falling or from the end of the supply ramp, because the OTAs' switched-capacitor CMFB settles over clock periods. The first strobe must come at least 10 us after pd falls, or after vdd has reached 3.0 V with pd low. vddd must not be removed while vdd stays up, because the sense cell that holds the level shifters presets itself only as vdd ramps.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Simulated on |
|---|---|---|---|---|---|---|
| wake time from the end of a 1 us supply ramp, pd low (us) (b) | at most 10 (own row) | 4.45 | 4.45 | 2.105 | 5.23 | transistors, extracted array |
| clamp release ahead of the first reset, power-up (us) (b) | at least 0 (own row) | 12.58 | 12.48 | 12.30 | 12.85 | transistors, extracted array |
| first symbol after power-up against a later one (%) (b) | at most 0.01 (own row) | 2.8e-05 | 4.0e-05 | 1.6e-05 | 2.2e-05 | transistors, extracted array |
| first symbol after power-up against its plateau (%) (b) | at most 2 (own row) | 0.325 | 0.291 | 0.381 | 0.272 | transistors, extracted array |
| vdd before vddd, switch overlap (ns) | 0 (own row) | 0.00 | 0.00 (a) | 0.00 | 0.00 | transistors, extracted array |
| vdd before vddd, supply current while vddd is absent (nA) | at most 1000 (own row) | 48 | 70 (a) | 103 | 25 | transistors, extracted array |

The 1 ms supply ramp with pd low (`make powerup-slow`, 24 December 2026, decks of commit 99223e9, leaf cells from their schematics and the array extracted) met the same limits at tt, ss_cold and ss_hot: wake time from the end of the ramp 0 to 1.54 us, first symbol within 1.8e-5% of the next one and within 0.381% of its plateau, clamp open 215 to 303 us before the first reset. At ff_cold the simulation stopped with "timestep too small" at 943 us, so that corner is not shown on the slow ramp.

## Quiet line and single pulses

With no symbol strobed, the banks stay in reset and the output sits at its offset. A single pulse is one strobe between quiet slots. On the slots 0 +3 0 -1 0 0 +1 0 -3 (0 = no symbol), with one gain and one offset fitted over the run, the isolated pulses keep a shape error of -78.79 dB at the worst corner (ss_hot, limit -60 dB over the pulses' own steps), and the mean of every quiet stretch stays within 0.0014% of the +-3 plateau from the fitted offset (limit 0.01%).

## Noise and linearity budget

What an echo canceller cannot remove must sit 65 dB below the RMS transmit signal. The budget gives 70 dB to noise and 67 dB to level nonlinearity, which together make 65.2 dB.

| term | figure (dB below RMS signal) | line | source |
|---|---|---|---|
| noise | 76.08 | at least 70 | transistors, noise bench at tt, estimate, CI run of 78690ac |
| level nonlinearity | 96.38 | at least 67 | model, `make linearity`, 2048 random symbols |
| total | 76.04 | at least 65.2 | both, summed as powers (`make budget`) |

The model's nonlinearity holds only the bank's own curvature, taken from its held levels. Capacitor and resistor mismatch are not in the model, and the 20 transistor seeds bound them instead: the worst plateau error of 0.0715% (CI run of 78690ac) leaves a fitted residual of about 73 dB below the RMS signal. The noise figure at ss_hot, the worst corner, is 75.43 dB in that run. The model's output spectrum (`make spectrum`) puts the clock image of the path pattern at -69.7 dB against the +-3 plateau, against -68.4 dB on transistors at tt, where clock feedthrough adds to the staircase.

## Plots

`make plots` draws these from the same CI run and the model's spectrum record.

![output at the corners](pulse_corners.png)

![isolated pulses at the corners](quiet_pulses.png)

![wake from power-down](wake.png)

![loop gains](loop_gain.png)

![plateau error of the mismatch seeds](plateau_seeds.png)

![model against transistors](model_agreement.png)

![output spectrum of the model](spectrum.png)

![array layout](array_layout.png)

## Real-number model

model/ashfir.sv models the IP for chip simulation in SystemVerilog, with the same logic ports and pd, and outp and outn as reals. Each bank is the charge sum of its moved units with its gain, curvature, offsets, delay and settling time constant, and the filter is a second-order section with one excess pole, integrated exactly at a 1 ns step. While pd is high, and for its wake time after pd falls, the model holds both outputs at vcm. Its parameters come from a bank, a filter and a wake block simulation at the corner of the run. model/typical.args holds those of tt from this circuit, and CI fails when its own model bench makes different ones (row model_args). model/ss_cold.args, ss_hot.args and ff_cold.args hold those of the other corners (`make model-corners`). In the CI run it matched the transistors within 0.1096% of peak at tt.  Every parameter must be given as a plusarg (+ashfir_NAME=VALUE), because the model has no defaults. doc/notes/model.md gives its equations and how each parameter is taken.

## Sequencer

rtl/sequencer.sv turns a 2B1Q code stream into both banks' selects, signs and resets. A code is strobed with its strobe at the first step of a slot and runs on its bank in the next slot.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | step clock, 1280 kHz |
| rst_n | input | 1 | asynchronous reset, active low |
| pd | input | 1 | power-down, active high, clears as rst_n does and holds both banks in reset |
| strobe | input | 1 | a code is present at this edge |
| code | input | 2 | 2B1Q code (10 = +3, 11 = +1, 01 = -1, 00 = -3) |
| sel_a, sel_b | output | 16 | unit selects |
| sign_a, sign_b | output | 1 | bank sign, 1 for a positive symbol |
| rst_a, rst_b | output | 1 | bank reset, active high |

flow/run.sh hardens the sequencer with the PDK's stock OpenROAD flow. The development run with pd recorded in doc/notes/flow.md placed 225 standard cells.
