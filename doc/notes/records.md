# Model records

The records that take too long for CI come from the real-number model (model/ashfir.sv), which benches/model_records_tb.sv runs in Icarus and benches/records.tcl measures. The testbench reads a select table written by table::build, so the model sees exactly the rows of the transistor benches. clk rises at the start of every 781.25 ns step, the selects, signs and resets move 2 ns after the rising edge, and outp - outn is sampled 20 ns before the next rising edge. For the spectrum the testbench also writes outp - outn at a fixed number of points a step, counted from time 0. Every wait in the testbench runs to an absolute time, so rounding to the 1 ps grid does not build up over a long run.

The model's parameters come from a parameter file with one +ashfir_NAME=VALUE a line, and lines that start with # are comments. Every name must be one that the model reads through its argument function, every value must be a plain decimal number, and no name may appear twice. A missing, empty or garbled file stops the record before Icarus runs.

Each record is written as name = value lines to build/records/NAME.txt and to stdout. It states that its figures come from the model and names the parameter file and the plusargs of the run. A figure that misses its line is still written, with the verdict missed, and the make target ends normally. A run that cannot finish exits non-zero and leaves no record. This covers a missing or garbled parameter file, an Icarus error, a time-out of 1800 s and a sample file cut short.

| command | record | what Icarus runs |
|---|---|---|
| `make linearity` | build/records/linearity.txt | 2048 random symbols |
| `make spectrum` | build/records/spectrum.txt and spectrum_data.txt | 1024 random symbols, then the path pattern |
| `make budget` | build/records/budget.txt | make linearity first |
| `make records` | all three | both runs, side by side with `make -j2` |

| make variable | default | meaning |
|---|---|---|
| MODEL_ARGS | model/typical.args | parameter file of the model |
| NOISE_DB | 76.10 | in-band SNR in dB, the transistor estimate from the noise bench at tt |

## Random sequence

The symbols come from xorshift32 (shifts 13, 17 and 5) with seed 1. The top two bits of each state give one symbol (00 is -3, 01 is -1, 10 is +1, 11 is +3). The generator is written out in Tcl because the sequence must not depend on the rand() of a Tcl version. The sequence starts -3 -3 +1 -3 +1 -3 -3 -3, which tests/records.test checks along with the generator's published first states.

## Linearity

- The plateaus are those of table::plateaus, the last four hold steps of every symbol whose previous symbol has the same level. The held level of a plateau is the mean of its four samples.
- Every plateau is one point of a least-squares fit P = G L + O against its ideal level L.
- plateau_error_pct is the worst |P - G L - O| in percent of the +-3 plateau, 3 G.
- level_nonlinearity_db is the RMS of P - G L - O over the plateaus, in dB below the RMS signal sqrt(5) G. Its line is 67 dB.

Note that the levels bench divides each plateau error by its own level, so plateau_error_pct cannot be set against the specification's 0.15% row.

## Spectrum

The random run writes 16 points a step, and 2^18 of them from the first pattern step (1024 symbols, 12.8 ms) go into one FFT. The rate is 20.48 MHz and a bin is 78.125 Hz wide. The mean is removed and a Hann window applied, and the FFT is a radix-2 FFT in Tcl.

- gain_v is G fitted from the run's own plateaus, as in the linearity record, and the +-3 plateau is 3 G.
- clock_image_db is the largest 78 Hz bin from 1200 to 1360 kHz against the +-3 plateau, with a bin read as 2 |X| over the sum of the window's weights, as measure::clock_image reads a line. The image of a symbol stream is a band, so this bin is a piece of it, and the record sets it against no line: the -55 dB line is not a per-bin limit.
- clock_image_path_db is the path pattern run in the model at 32 points a step and read by measure::clock_image itself, the measure of the path bench: the largest line from 1200 to 1360 kHz of a Hann-windowed DFT over the 264 steps of the path pattern. The image of random data is spread over the band, so a bin of 78 Hz reads lower than the path bench's bins of 4.85 kHz, by about 18 dB for an evenly spread image. This figure is the one to set beside the transistor figure and against the -55 dB line.
- inband_rms_v is the RMS of the bins from 0 to 80 kHz, the band over which the noise bench integrates, and inband_share_pct is their share of the whole power.
- spectrum_data.txt holds every bin up to 10.24 MHz as frequency in Hz and line level in dB against the +-3 plateau.

## Budget

The budget sums noise and level nonlinearity as powers, each in dB below the RMS signal, and judges each against its line.

| figure | source | line |
|---|---|---|
| noise_db | NOISE_DB, the transistor estimate from the noise bench at tt (.noise plus kT/C), not the model | at least 70 dB |
| level_nonlinearity_db | the model, from build/records/linearity.txt | at least 67 dB |
| total_db | both, as powers | at least 65.2 dB |

The budget refuses a linearity record whose plusargs differ from those of MODEL_ARGS, so `make budget` runs the linearity record first.

## Cost

The model's own run of the path pattern (213 us) takes 1.4 CPU-seconds in Icarus at its 1 ns step. The step is never raised for speed, because a 2 ns step moved the samples of the path pattern by up to 0.45 mV. `make -j2 records` took 3.2 minutes on two cores (4.9 CPU-minutes). Most of the Tcl work of the linearity record is table::build, whose sign loop runs to the end of the table for every symbol, so its cost grows with the square of the symbol count.

## Results

`make records NOISE_DB=76.08` with model/typical.args of this circuit (the model bench's parameters at tt), on 25 December 2026. Every figure comes from the model except noise_db, which is the transistor estimate of the noise bench at tt in the CI run of 78690ac.

| record | figure | value | line | verdict |
|---|---|---|---|---|
| linearity | plateaus | 501 | | |
| linearity | gain_v | 0.49832 | | |
| linearity | plateau_error_pct | 0.0015 | | |
| linearity | level_nonlinearity_db | 96.38 | at least 67 | met |
| spectrum | clock_image_db, the largest 78 Hz bin (at 1243.5 kHz) | -79.52 | none: not a per-bin limit | |
| spectrum | clock_image_path_db | -69.73 | at most -55 | met |
| spectrum | inband_rms_v | 1.0038 | | |
| spectrum | inband_share_pct | 99.31 | | |
| budget | noise_db (transistor estimate) | 76.08 | at least 70 | met |
| budget | total_db | 76.04 | at least 65.2 | met |

The model's level nonlinearity holds only the bank's own curvature (the square and cube terms of its held levels), which is far below the line. Capacitor and resistor mismatch are not in the model. The 20-seed levels run on transistors bounds them instead (worst plateau error 0.0715% in the CI run of 78690ac, which leaves a fitted residual of about 73 dB below the RMS signal).

The test parameters of the first development run (square = 1e-6 and cube = 2e-7) gave 63.86 dB and missed the line, as they were chosen to.
