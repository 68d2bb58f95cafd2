# Sequencer

The sequencer (rtl/sequencer.sv) drives the two ping-pong banks from a 2B1Q code stream, in place of the stored select table. A 5-bit counter steps through a frame of two 16-step slots. Bank a takes the codes strobed at the first step of even slots and bank b those of odd slots. A symbol strobed in one slot runs on its bank in the next: rise over steps 0 to 7, hold over 8 to 15, fall over 16 to 23 with the first group in the first out, then reset over 24 to 30. The sign for the next symbol is set at step 25, while the bank is in reset with every select low.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | step clock, 1280 kHz |
| rst_n | input | 1 | asynchronous reset, active low |
| pd | input | 1 | power-down, active high, clears as rst_n does |
| strobe | input | 1 | a code is present at this edge |
| code | input | 2 | 2B1Q code (10 = +3, 11 = +1, 01 = -1, 00 = -3) |
| sel_a, sel_b | output | 16 | unit selects, groups 0 to 7 in bits 7:0 and 15:8 |
| sign_a, sign_b | output | 1 | bank sign, 1 for a positive symbol |
| rst_a, rst_b | output | 1 | bank reset, active high |

## Power-down

pd and rst_n form one asynchronous clear (clear_n), which every register takes. While pd is high the counter sits at 31 and both banks are in reset with every select low and both signs high, whatever arrives on strobe and code. When pd falls the sequencer is where a reset release leaves it, so the first rising edge brings the count to 0 and takes its strobe as bank a's code, and that symbol goes out as the first symbol after a reset does.

We chose an asynchronous clear over sampling pd on clk because the banks must go to reset even if the chip stops clk during power-down. Like rst_n, pd comes from a register of the chip's logic on clk, so its release is timed in the flow as recovery and removal against clk, with the same input delay of half a step. The chip counts slots from the first rising edge after pd falls, and it must leave the IP its wake time before the first strobe.

Note that pd rising sets both signs high in the same instant as it drops the selects and raises the resets. This is the one case where a sign moves without a reset that was already there. The IP is powered down by then, and the bank is in reset for at least 15 steps before its next symbol.

## Verification

benches/logic.tcl writes the stored tables for the path and levels patterns with 16 idle steps and runs two testbenches in Icarus. sequencer_tb runs each table three times:

- from a reset release,
- from a second reset release, with pd raised in the middle of step 68 (symbol 2 falling, symbol 3 rising) and held for 24 steps while strobe and code take random values, with a strobe at the last edge before the release,
- from the release of pd, between edges.

It compares every select, sign and reset with the table at every step outside power-down, and checks that each sign edge falls while its bank is in reset with every select low, except in the row where pd rises. During power-down it checks the cleared outputs 1 ns after pd rises and at every step. sequencer_reset_tb holds rst_n low with pd, strobe, code and clk unknown or moving, releases it between edges, and counts every unknown output bit at each edge over the path pattern. It runs twice, with pd low at the release and with pd high for 24 steps after it.

| run | result |
|---|---|
| logic.tcl, with model/ashfir.sv and model/typical.args | failures = 0 (path 654 steps, levels 526), unknowns = 0 (281 steps with pd low, 305 with pd high for the first 24) |
| logic.tcl with tests/faults/logic_reset_idle.patch | failures = 433 |
| logic.tcl with tests/faults/logic_pd_count.patch (counter cleared by rst_n alone) | failures = 1824 |
| logic.tcl on copies with pd left out of every clear, or of bank b's clear | failures = 1956 (unknowns = 306), 194 |
| yosys read_slang and synth | 142 cells |

## Path bench through d_cosim

benches/path_cosim.sp is the path bench with the stored table replaced by the sequencer, run in Icarus through ngspice's d_cosim (simulation "ivlng"). `make cosim` compiles the sequencer with a wrapper from benches/cosim.tcl, writes the stimulus and runs the bench at tt with `signoff sim`. The IP, load, supplies, saved vectors and options are those of the path bench.

The clk source is the table's, edge for edge. An adc_bridge takes clk (at the IP's pin), rst_n, pd, strobe and code at vddd/2 into d_cosim's one input vector. The bridge's pd input is node 0, so the sequencer never powers down in this bench. Strobe and code change on falling clk edges, where the clk source already has breakpoints. A dac_bridge with 2 ns edges drives each select, sign and reset at vddd levels, through 1 kohm into its pin, where the table's PWL sources sit in the path bench.

| signal | source | timing |
|---|---|---|
| rst_n | PWL | high at the operating point, falls in the first 0.4 ns, rises at the first falling clk edge |
| pd | node 0 at the bridge | low throughout |
| strobe | PWL | high from the falling edge before step 1 + 16k to the next falling edge |
| code | PWL | code k from that falling edge on |
| selects, signs, resets | d_cosim, 0.8 ns output delay | dac_bridge ramps from about 2 to 4 ns after the rising clk edge |

Because rising edge 0 falls inside the reset, code 0 is strobed at edge 1 and symbol 0 starts at step 17. The bench therefore has 17 idle steps and is measured with `tclsh tcl/measure.tcl path RAW -idle 17`. Its run is 9 steps (7.03 us) longer than the path bench's, so the tran line stops at 220.3125 us instead of 213.28125 us. With the path bench's stop time, the last 9 samples of the shape error would be missing and measure.tcl would refuse the run.

`tclsh benches/cosim.tcl edges path RAW` checks a short run that saves every pin. Each of the 36 pins must cross 0.6 V exactly once for every change in the stored table with 17 idle steps, within half a step after its rising clk edge.

| run | result |
|---|---|
| benches/path_cosim.sp to 30 us in ngspice alone (signoff's tt deck with every pin saved) | 36 pins and 43 edges, each on its table step, crossing 3.024 to 3.041 ns after the clk edge |
| the same run, from the operating point to 12 us | signs and resets at 1.2 V, selects at 0 V |
| sequencer, bridges and stimulus of the bench without the IP, to 30 us, after pd joined the input vector | 36 pins and 43 edges, each on its table step, 0.11 s CPU |

A table source ramps from 2 to 4 ns after the edge, so its midpoint is at 3 ns.

### Result at tt

Both runs were made with `signoff sim signoff/ashfir.toml BENCH --corner tt` on 22 December 2026, on commit d031df4 with this work on top. Other runs shared the machine, so the CPU times are only a rough guide.

| figure | path_cosim (sequencer, 17 idle steps) | path (stored table, 8 idle steps) |
|---|---|---|
| shape_error_db | -74.0532 | -74.0541 |
| bank_gain_v | 0.398446 | 0.398446 |
| bank_offset_mv | -0.00486 | -0.00429 |
| power_mw | 4.22095 | 4.22095 |
| clock_image_db | -68.4449 | -68.4455 |
| first_hold_change_mv | 0.00011 | -0.00038 |
| CPU time of the analysis (s) | 744.0 | 689.7 |

`make cosim` on commit 78690ac, the circuit with the supply check and the level shifters' vddd-absent state, read a shape error of -76.647 dB (bank gain 0.39879 V, power 4.9471 mW, clock image -68.4 dB) at tt, against -76.636 dB for the path bench with the stored table in the clean-clone CI run of the same commit. `make race` on the same commit read a worst plateau of 0.00107%, against 0.00110% for levels at tt in that CI run.
| time points (accepted, all) | 52,580, 67,962 | 50,346, 64,979 |
| Newton iterations | 269,889 | 260,003 |

The shape error agrees with the table's run to 0.001 dB. The twin has 3.3% more steps than the table's run, and it took 4.4% more accepted time points and 7.9% more CPU time.

## Problems met

- Icarus 13 stopped sequencer_tb with "$urandom's seed must be an integer/time variable or a register" on a constant seed. The bench uses the unseeded $urandom, as the reset bench does, which Icarus starts from the same seed in every run.

- Under d_cosim with Icarus (ivlng), every output stayed unknown. The shim sets every input to 0 at the start of simulation, before any process waits on it, and passes only later changes. A rst_n that is low at the operating point therefore gives no falling edge, and the asynchronous reset never fires. We now drive rst_n high at the operating point, low within 0.4 ns and high again at the first falling clk edge. The 30 us run above shows every pin on its table step.
- With one 36-bit output port, the run hung at the first output change after reset (12.5 us, when rst_a opens). A digital-only deck reached 12 us in 0.09 s and did not reach 13 us in 10 s. The shim keeps each port's value in 32 bits, and its scan of a wider port never ends (read from the shim's source, and it matches the hang). The wrapper now has two 18-bit output ports, one a bank. The shim joins all of a module's output ports into d_cosim's one output vector, in declaration order and with the most significant bit first, so the deck still has one input and one output vector. The stall that had been put down to 1 ps and 10 ps time units was most likely the same hang, because with two ports, units of 1 ns, 1 ps and 10 ps all ran. The wrapper now uses 1 ns with 1 ps precision. In the digital-only deck, a 1 ns precision spread the pin edges over 0.82 ns from step to step, against 0.06 ns with 1 ps.
- Signs and resets must be 1 at the operating point, but every d_cosim output starts at 0. The wrapper inverts them, and the deck inverts them back with `~` on the dac_bridge inputs. The 30 us run shows them at 1.2 V from the operating point on.
- ngspice cuts trtol to 1 in any circuit with XSPICE devices. A 15 us run took 15,844 time points and 138 CPU-seconds, against 4,308 points and 48 s with `set xtrtol=50`, which keeps the project's trtol of 50. The deck sets it before tran.
- With d_cosim's default output delay of 1 ns, the pins crossed vddd/2 3.22 ns after the clk edge in a 15 us run, 0.22 ns later than the table's sources. The delay is set to 0.8 ns, which gives 3.02 to 3.04 ns in the 30 us run. The clk pin crosses vddd/2 about 1 ns into its edge, and the output follows the first time point after that crossing.
