# Real-number model

model/ashfir.sv is the IP written as its equations, for chip simulation in SystemVerilog. It has the IP's logic ports (clk, pd and each bank's sel, sign and rst) and gives outp and outn as reals. Nothing in it is fitted to a transistor waveform of the path. Its parameters come from two block simulations, which the model bench makes at the corner of its run.

## Equations

Each bank output is the charge sum of the units it has moved since its reset was released, where an a-unit counts one unit and a b-unit pair two, with the sign taken from the bank's sign input:

    v_bank = offset_hold + unit_gain m + square m^2 + cube m^3

While rst is high the bank output is offset_reset. A select, sign or reset edge sets a new target, which takes effect delay ns later. The output then settles to it with a single time constant tau, solved exactly over each time step.

The filter takes the sum of the two bank outputs. It is a second-order low-pass with gain, f0 and Q, in series with one real pole that stands for the excess phase of the long rppd resistor chains. The input is taken as linear over each 1 ns step, and the state-space system is discretised exactly from the matrix exponential of the augmented system (scaling and squaring of a Taylor series). outp and outn are vcm plus and minus half of the differential output.

## Power-down

While pd is high, both bank outputs, the filter's states and its input are held at zero, and outp and outn sit at vcm with no offset. After pd falls the model holds that state for wake_us, and then the banks settle from zero to their targets with tau. The targets keep following the bank inputs throughout, so a bank that is in reset when the wake time ends starts from its reset level as usual.

A bank whose reset falls while pd is high or before the wake time has passed starts a symbol that the IP can't send, and the model prints a warning with the time and the margin that was missing. The model sees the bank pins, not the strobes. The sequencer opens a bank's reset 15 steps (11.7 us) after its strobe, so a strobe made after the wake time is never flagged. An unknown pd after time 0 is taken as high, with a message, and the X that pd holds before a testbench first drives it at time 0 is ignored.

## Parameters

benches/model.tcl runs the block simulations through the corner header and netlist that signoff gives it.

| block simulation | what it holds | parameters |
|---|---|---|
| model_bank | bank a with the clock generator, bias and the filter as its load, bank b left out. It steps through the path's rise and fall one group a step, then holds whole-bank levels of +24, +8, 0, -8 and -24 units | unit_gain, square, cube and offset_hold from a least-squares cubic through the held levels. offset_reset from the reset. delay and tau from the 16 one-group moves |
| model_filter | the filter with its transistor op-amp, the OTAs as the bias cell's other loads, both bank inputs driven from one source | gain from the response at 1 kHz, f0, Q and pole from a fit up to 5 MHz, offset_filter and vcm from the operating point |
| model_wake | bias, bank a's OTA in unity gain and the filter with the clock generator running and pd through its level shifter, pd high at the operating point with nothing preset and falling at 2 us | wake_us, printed by the deck |

The wake deck samples each bias current and each output common mode 20 ns before every rising clk edge, where the CMFB's switching has settled, and takes the sample 32 steps in as the settled value. wake_us runs from pd falling to the first sample after which every current stays within 1% and every common mode within 1 mV. A run that is still moving in its last 8 samples prints no wake_us, and the bench stops.

The deck takes pd through the IP's own level shifter and feeds the bias, the OTA and the filter with pd_hv, pd_hv_b, clamp and clamp_b as spice/ashfir.sp does. Bank b's bias output feeds a diode of the OTA's M1 size.

We checked the deck's control block in ngspice with behavioural stand-ins for the cells, each with the planned ports and a first-order wake from pd:

| stand-in time constants (bias, amplifiers) | expected | wake_us |
|---|---|---|
| 1 us, 2 us | common mode within 1 mV 14.82 us after pd falls, next sample at 15.17 us | 15.1675 |
| 1 us, 0.5 us | bias currents within 1% after 4.61 us, next sample at 5.01 us | 5.01125 |
| 1 us, 4 us | 29.6 us, beyond the run | none printed |

For each move we normalise the step response s(t) from the select edge. The area over it equals delay + tau and it crosses one half at delay + ln 2 tau, which gives both. The filter fit minimises the complex error over the gain at 1 kHz by Nelder-Mead on the logarithms of f0, Q and pole, with a fixed count of 3,000 evaluations.

The development run below (`signoff sim signoff/ashfir.toml model --corner tt`, 22 December 2026) gave these values, which model/typical.args holds for the records and the sequencer's bench. The model has no defaults of its own, and a run that leaves out a parameter stops with an error.

| parameter | value |
|---|---|
| unit_gain | 49.805 mV a unit |
| square, cube | 0.064 uV, 0.0015 uV |
| offset_hold, offset_reset | -18.9 uV, 0.0 uV |
| delay, tau | 7.20 ns, 11.32 ns |
| gain | 1.24957 |
| f0, Q | 292.44 kHz, 0.5705 |
| pole | 1.523 MHz |
| offset_filter | 0.8 uV |

## Agreement with the transistors

The model bench starts the whole path on transistors first and runs the block simulations and the model in Icarus (benches/model_tb.sv) beside it, with the same 16-symbol table in the text form that the sequencer's bench reads (benches/table_rows.svh), and compares outp - outn at the 264 samples, 20 ns before each rising clk edge.

| run | error_pct (of peak) | model CPU | path CPU | ratio |
|---|---|---|---|---|
| development run above, tt | 0.1215% | 1.44 s | 685.5 s | 476 |
| run with pd in the model and the wake deck left out (wake_us = 10, wake_measured = 0), tt | 0.1215% | 1.71 s | 972.6 s | 569 |

The transistor path runs in four parts side by side, symbols 0 to 4, 4 to 8, 8 to 12 and 12 to 15, each from its own 8 idle steps, because the model bench is among the last long runs of CI and its planted fault runs it a second time at the end. Each part starts on bank a, as the whole pattern does. The model runs on the same four tables. A part gives the samples from the rise of its second symbol (the first part from its start) to the rise of the symbol after its last, where its selects stop being the whole pattern's. A part lacks only the fall of the symbol before its first, which ends 8 steps before its first sample. The parts hold 96, 96, 96 and 80 steps against 272 for the whole pattern, so the bench spends about 35% more CPU on the path and its wall time falls to that of 96 steps. An earlier version ran two halves (symbols 0 to 8 and 8 to 15), 160 and 144 steps. In a development run of the four parts at tt with pivrel = 0.2, beside other runs, the model read 0.1094% (as the two halves did in the CI run of 9e0ea1b), and the parts took 87,610, 87,573, 87,744 and 73,014 Newton iterations, with the whole bench ending in 372 s.

The second run shared the machine with other work, so its CPU times are only a rough guide. Its bank parameters differ from model/typical.args in the fourth digit (delay 7.2048 ns, tau 11.318 ns), most likely because the file was written before KLU's pivoting was set to pivrel = 0.1. The file keeps its values and gains the line +ashfir_wake_us=10.

The model row's limit is 0.3% at tt. The largest differences sit on the steps where both banks move, and they come from the bank's settling, which depends on the level. On the rise, the one-group moves fit tau from 10.7 ns at the first group to 19.3 ns at the last, and on the fall from 8.0 to 10.0 ns. The model takes the mean. A whole-bank move lags by 57 ns (delay + tau), but the path never moves more than one group a step.

The model has no noise, no clock feedthrough and no CMFB disturbance, so a clock image from the model holds the staircase alone.

## Problems met

- Every output of the model stayed at its reset value in Icarus 13. $isunknown of a concatenation of the bank's ports read true for known values, so every select edge was taken as unknown and ignored. The same happens with a memory word at a variable index in the testbench. Both now test the reduction XOR against x.
- The first filter fit weighted each frequency by its own response and read 19% RMS error, because it chased the phase of the resistor chains far out of band, where the response is below 1e-4. Weighting by the gain at 1 kHz puts the error where the signal is, and the fit reads 0.30% RMS.
- With gain fitted along with f0 and Q, the plateaus came out 0.09% high. The gain is now the measured response at 1 kHz.
- Delay and tau first came from whole-bank moves, which settle about twice as slowly as one group, and the model lagged the transistors on every moving step (0.478% of peak). The bank simulation now steps one group a step as the path does (0.1215%).
