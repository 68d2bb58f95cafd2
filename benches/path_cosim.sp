Ashfir whole path driven by the sequencer in d_cosim, 16-symbol pattern at the smoothed output
.param vdd=3.3 vddd=1.2
.include ../spice/ashfir.sp
.include ../spice/bank.sp
.include ../spice/filter.sp
.include ../build/cosim/path_stimulus.sp

.options klu

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vrefp refp_source 0 2.15
rrefp refp_source refp 100
crefp refp 0 100p
vrefn refn_source 0 1.15
rrefn refn_source refn 100
crefn refn 0 100p
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100
cvcm vcm 0 100p

* SEQUENCER
* pd is tied low at the bridge, so the sequencer never powers down in this run
ainputs [clk rst_n 0 strobe code1 code0] [clk_d rst_n_d pd_d strobe_d code1_d code0_d] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=1p fall_delay=1p

* The clk pin crosses vddd/2 about 1 ns into its edge and the shim adds a little more, so a
* 0.8 ns output delay starts each bridge ramp 2 ns after the clk edge, as the table's sources do.
asequencer [clk_d rst_n_d pd_d strobe_d code1_d code0_d]
+ [sel_a15_d sel_a14_d sel_a13_d sel_a12_d sel_a11_d sel_a10_d sel_a9_d sel_a8_d sel_a7_d sel_a6_d sel_a5_d sel_a4_d sel_a3_d sel_a2_d sel_a1_d sel_a0_d sign_a_b rst_a_b
+ sel_b15_d sel_b14_d sel_b13_d sel_b12_d sel_b11_d sel_b10_d sel_b9_d sel_b8_d sel_b7_d sel_b6_d sel_b5_d sel_b4_d sel_b3_d sel_b2_d sel_b1_d sel_b0_d sign_b_b rst_b_b] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/sequencer.vvp"] delay=0.8n

* BRIDGES INTO THE IP
aoutputs [sel_a15_d sel_a14_d sel_a13_d sel_a12_d sel_a11_d sel_a10_d sel_a9_d sel_a8_d sel_a7_d sel_a6_d sel_a5_d sel_a4_d sel_a3_d sel_a2_d sel_a1_d sel_a0_d ~sign_a_b ~rst_a_b
+ sel_b15_d sel_b14_d sel_b13_d sel_b12_d sel_b11_d sel_b10_d sel_b9_d sel_b8_d sel_b7_d sel_b6_d sel_b5_d sel_b4_d sel_b3_d sel_b2_d sel_b1_d sel_b0_d ~sign_b_b ~rst_b_b]
+ [sel_a15_source sel_a14_source sel_a13_source sel_a12_source sel_a11_source sel_a10_source sel_a9_source sel_a8_source sel_a7_source sel_a6_source sel_a5_source sel_a4_source sel_a3_source sel_a2_source sel_a1_source sel_a0_source sign_a_source rst_a_source
+ sel_b15_source sel_b14_source sel_b13_source sel_b12_source sel_b11_source sel_b10_source sel_b9_source sel_b8_source sel_b7_source sel_b6_source sel_b5_source sel_b4_source sel_b3_source sel_b2_source sel_b1_source sel_b0_source sign_b_source rst_b_source] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
rsel_a0 sel_a0_source sel_a0 1k
rsel_a1 sel_a1_source sel_a1 1k
rsel_a2 sel_a2_source sel_a2 1k
rsel_a3 sel_a3_source sel_a3 1k
rsel_a4 sel_a4_source sel_a4 1k
rsel_a5 sel_a5_source sel_a5 1k
rsel_a6 sel_a6_source sel_a6 1k
rsel_a7 sel_a7_source sel_a7 1k
rsel_a8 sel_a8_source sel_a8 1k
rsel_a9 sel_a9_source sel_a9 1k
rsel_a10 sel_a10_source sel_a10 1k
rsel_a11 sel_a11_source sel_a11 1k
rsel_a12 sel_a12_source sel_a12 1k
rsel_a13 sel_a13_source sel_a13 1k
rsel_a14 sel_a14_source sel_a14 1k
rsel_a15 sel_a15_source sel_a15 1k
rsign_a sign_a_source sign_a 1k
rrst_a rst_a_source rst_a 1k
rsel_b0 sel_b0_source sel_b0 1k
rsel_b1 sel_b1_source sel_b1 1k
rsel_b2 sel_b2_source sel_b2 1k
rsel_b3 sel_b3_source sel_b3 1k
rsel_b4 sel_b4_source sel_b4 1k
rsel_b5 sel_b5_source sel_b5 1k
rsel_b6 sel_b6_source sel_b6 1k
rsel_b7 sel_b7_source sel_b7 1k
rsel_b8 sel_b8_source sel_b8 1k
rsel_b9 sel_b9_source sel_b9 1k
rsel_b10 sel_b10_source sel_b10 1k
rsel_b11 sel_b11_source sel_b11 1k
rsel_b12 sel_b12_source sel_b12 1k
rsel_b13 sel_b13_source sel_b13 1k
rsel_b14 sel_b14_source sel_b14 1k
rsel_b15 sel_b15_source sel_b15 1k
rsign_b sign_b_source sign_b 1k
rrst_b rst_b_source rst_b 1k

vpd pd 0 0
xdut vdd 0 vddd clk pd sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15 sign_a rst_a sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sign_b rst_b refp refn vcm outp outn ashfir

* LINE DRIVER LOAD
rload outp outn 10k
cload outp outn 20p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.oa_p) v(xdut.oa_n) v(xdut.ob_p) v(xdut.ob_n) v(vdd) v(vddd)
+ vvdd#branch vvddd#branch vrefp#branch vrefn#branch vvcm#branch
* XSPICE devices cut trtol to 1, and the step with it, unless xtrtol keeps the project's 50
set xtrtol=50
* 17 idle steps instead of path's 8, so the run is 9 steps longer
tran 2n 220.3125u 0 20n
let bank_a = v(xdut.oa_p) - v(xdut.oa_n)
let bank_b = v(xdut.ob_p) - v(xdut.ob_n)
let out = v(outp) - v(outn)
let power = -(v(vdd)*vvdd#branch + v(vddd)*vvddd#branch + 2.15*vrefp#branch + 1.15*vrefn#branch + 1.65*vvcm#branch)
write path.raw bank_a bank_b out power
let time_points = length(time)
print time_points
rusage time traniter tranpoints
.endc
.end
