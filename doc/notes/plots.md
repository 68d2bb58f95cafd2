# Datasheet plots

The datasheet's plots are drawn by gnuplot from the run folder of a `signoff run signoff/ashfir.toml`, the one that CI makes, so that every plot shows the same circuit as the figures in the README. doc/plots/data.tcl reads the run's files, checks them and writes plain columns into build/plots, and a gnuplot script in doc/plots draws each PNG from them. Each plot names its source in its lower right corner, with the run folder and the time of its values.csv or the record and the time it was written.

    make plots RUN=build/signoff/ashfir

RUN defaults to build/signoff/ashfir. The spectrum comes from the model's record, so `make spectrum` must run first.

| plot | drawn from | what it shows |
|---|---|---|
| doc/pulse_corners.png | RUN/spec/path/CORNER/path.raw | outp - outn over the first six symbols after the idle steps, at tt, ss_cold, ss_hot and ff_cold |
| doc/loop_gain.png | RUN/spec/ota_loop/CORNER/ota_loop_state3.txt, RUN/spec/opamp_loop/CORNER/opamp_loop_state0.txt | differential loop gain and phase of the summing OTA (holding +3, phase 1) and of the filter op-amp (output at zero), at the four corners |
| doc/plateau_seeds.png | RUN/spec/values.csv and RUN/spec/levels/tt_sample_N/ | worst plateau error of each mismatch seed against the specification's limit |
| doc/model_agreement.png | RUN/spec/model/tt/model_against_path.txt | transistor and model outp - outn at the 264 samples of the path pattern, and their difference in mV |
| doc/spectrum.png | build/records/spectrum_data.txt | output spectrum of the real-number model against the +-3 plateau |

## Loop data

ota_loop writes ota_loop_stateN.txt for each held state in phase 1, and opamp_loop writes opamp_loop_stateN.txt for each of its states, with `wrdata` into the run folder. Each line holds the frequency, the loop gain in dB, the frequency again and the phase in degrees. The plot takes state 3 of the OTA (holding +3) and state 0 of the op-amp (output at zero). The writes change nothing that the benches measure or print (pm_ota 82.717 deg, pm_opamp 95.921 deg and both swing budgets read the same at tt before and after).

## Mismatch seeds

signoff puts sample N of a bench in the folder CORNER_sample_N and runs it with seed N, and values.csv names it "tt sample N". When one sample of a row fails, values.csv holds none of that row's samples, so data.tcl also reads the plateau error that the levels post script prints into each sample's post.log. A seed counts as missing when its post.log has no figure or its run.log shows an ngspice stop. Missing seeds are drawn as dotted lines and named in the key, never as points. The sample count and the limit are read from row plateau_mismatch in signoff/ashfir.limits.toml.

We saw this layout with `signoff sim --samples` on short benches. doc/plateau_seeds.png is drawn from the clean-clone CI run of b6d0794, in which every seed has a figure.

## Failures

A plot is drawn only when every one of its inputs is present and reads cleanly. A missing file stops make with its name, and data.tcl refuses a raw file that stops before the end of the sixth symbol, a model record of other than 264 samples, any line that is not all numbers and a seed plot in which no seed has a figure. gnuplot checks each data file again before it draws, because it only warns about a missing one. The PNGs are drawn again on every `make plots`, since RUN can name an older run than the last one drawn.
