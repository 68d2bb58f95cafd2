# Sequencer

The sequencer (rtl/sequencer.sv) drives the two ping-pong banks from a 2B1Q code stream, in place of the stored select table. A 5-bit counter steps through a frame of two 16-step slots. Bank a takes the codes strobed at the first step of even slots and bank b those of odd slots. A symbol strobed in one slot runs on its bank in the next: rise over steps 0 to 7, hold over 8 to 15, fall over 16 to 23 with the first group in the first out, then reset over 24 to 30. The sign for the next symbol is set at step 25, while the bank is in reset with every select low.

| port | direction | width | function |
|---|---|---|---|
| clk | input | 1 | step clock, 1280 kHz |
| rst_n | input | 1 | asynchronous reset, active low |
| strobe | input | 1 | a code is present at this edge |
| code | input | 2 | 2B1Q code (10 = +3, 11 = +1, 01 = -1, 00 = -3) |
| sel_a, sel_b | output | 16 | unit selects, groups 0 to 7 in bits 7:0 and 15:8 |
| sign_a, sign_b | output | 1 | bank sign, 1 for a positive symbol |
| rst_a, rst_b | output | 1 | bank reset, active high |

## Verification

tcl/logic.tcl writes the stored tables for the path and levels patterns with 16 idle steps and runs two testbenches in Icarus. sequencer_tb compares every select, sign and reset with the table at every step and checks that each sign edge falls while its bank is in reset with every select low. sequencer_reset_tb holds rst_n low with the inputs and clk unknown or moving, releases it between edges, and counts every unknown output bit at each edge over the path pattern.

| run | result |
|---|---|
| logic.tcl, stand-in model with the ports of model/ashfir.sv | failures = 0 (path 281 steps, levels 217), unknowns = 0 (281 steps) |
| logic.tcl with tests/faults/logic_reset_idle.patch | failures = 202 |
| yosys read_slang and synth | 141 cells |

## Problems met

- Under ngspice's d_cosim with Icarus (ivlng) every output stayed unknown. The shim sets every input to 0 at the start of simulation, before any process waits on it, and passes only later changes. A rst_n that is low at the operating point therefore gives no falling edge, and the asynchronous reset never fires. This cause is read from the shim's source and matches the logs, but no fix has been run yet. The planned fix is to drive rst_n high at the operating point, then low, then high again before the first rising clk edge, with a time unit fine enough to keep these edges apart.
