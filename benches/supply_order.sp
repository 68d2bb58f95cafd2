Ashfir supply order: vdd up while vddd is absent, then vddd, and the reverse order
.param vdd=3.3 vddd=1.2
.param vdd_start=0.1u vddd_start=4u
.include ../spice/ashfir.sp
.include ../spice/bank.sp
.include ../spice/filter.sp

.options klu

* SUPPLIES AND REFERENCES, 1 US RAMPS
* The references come up with vdd, in proportion to it.
vvdd vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 1u} {vdd})
vvddd vddd 0 pwl(0 0 {vddd_start} 0 {vddd_start + 1u} {vddd})
erefp refp_follow 0 vdd 0 {2.15/vdd}
vrefp refp_follow refp_source 0
rrefp refp_source refp 100
crefp refp 0 100p
erefn refn_follow 0 vdd 0 {1.15/vdd}
vrefn refn_follow refn_source 0
rrefn refn_source refn 100
crefn refn 0 100p
evcm vcm_follow 0 vdd 0 {1.65/vdd}
vvcm vcm_follow vcm_source 0
rvcm vcm_source vcm 100
cvcm vcm 0 100p

* LOGIC INPUTS, FOLLOWING VDDD THROUGH 1 KOHM
* Once vddd is up, pd stays high (the IP stays in power-down), both resets are high and every
* select is low, as the sequencer holds them in power-down. Both signs are low, the opposite of
* the state that vddd_off presets, so the sign shifters must flip once vddd arrives.
epd pd_source 0 vddd 0 1
rpd pd_source pd 1k
erst rst_source 0 vddd 0 1
rrst_a rst_source rst_a 1k
rrst_b rst_source rst_b 1k
vclk_unit clk_unit 0 pulse(0 1 100n 2n 2n 388.625n 781.25n)
bclk clk_source 0 v = v(vddd)*v(clk_unit)
rclk clk_source clk 1k

xdut vdd 0 vddd clk pd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rst_a 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rst_b refp refn vcm outp outn ashfir

* LINE DRIVER LOAD
rload outp outn 10k
cload outp outn 20p

.control
set num_threads=1

* VDD FIRST
save v(vdd) v(vddd) v(vcm) v(xdut.vddd_off) v(xdut.pd_hv) v(xdut.xbank_a.sgn) v(xdut.xbank_b.sgn)
+ vvdd#branch vvddd#branch vrefp#branch vrefn#branch vvcm#branch
+ v(xdut.xbank_a.bon0) v(xdut.xbank_a.bonb0) v(xdut.xbank_a.con0) v(xdut.xbank_a.bon1)
+ v(xdut.xbank_a.bonb1) v(xdut.xbank_a.con1) v(xdut.xbank_a.bon2) v(xdut.xbank_a.bonb2)
+ v(xdut.xbank_a.con2) v(xdut.xbank_a.bon3) v(xdut.xbank_a.bonb3) v(xdut.xbank_a.con3)
+ v(xdut.xbank_a.bon4) v(xdut.xbank_a.bonb4) v(xdut.xbank_a.con4) v(xdut.xbank_a.bon5)
+ v(xdut.xbank_a.bonb5) v(xdut.xbank_a.con5) v(xdut.xbank_a.bon6) v(xdut.xbank_a.bonb6)
+ v(xdut.xbank_a.con6) v(xdut.xbank_a.bon7) v(xdut.xbank_a.bonb7) v(xdut.xbank_a.con7)
+ v(xdut.xbank_a.bon8) v(xdut.xbank_a.bonb8) v(xdut.xbank_a.con8) v(xdut.xbank_a.bon9)
+ v(xdut.xbank_a.bonb9) v(xdut.xbank_a.con9) v(xdut.xbank_a.bon10) v(xdut.xbank_a.bonb10)
+ v(xdut.xbank_a.con10) v(xdut.xbank_a.bon11) v(xdut.xbank_a.bonb11) v(xdut.xbank_a.con11)
+ v(xdut.xbank_a.bon12) v(xdut.xbank_a.bonb12) v(xdut.xbank_a.con12) v(xdut.xbank_a.bon13)
+ v(xdut.xbank_a.bonb13) v(xdut.xbank_a.con13) v(xdut.xbank_a.bon14) v(xdut.xbank_a.bonb14)
+ v(xdut.xbank_a.con14) v(xdut.xbank_a.bon15) v(xdut.xbank_a.bonb15) v(xdut.xbank_a.con15)
+ v(xdut.xbank_b.bon0) v(xdut.xbank_b.bonb0) v(xdut.xbank_b.con0) v(xdut.xbank_b.bon1)
+ v(xdut.xbank_b.bonb1) v(xdut.xbank_b.con1) v(xdut.xbank_b.bon2) v(xdut.xbank_b.bonb2)
+ v(xdut.xbank_b.con2) v(xdut.xbank_b.bon3) v(xdut.xbank_b.bonb3) v(xdut.xbank_b.con3)
+ v(xdut.xbank_b.bon4) v(xdut.xbank_b.bonb4) v(xdut.xbank_b.con4) v(xdut.xbank_b.bon5)
+ v(xdut.xbank_b.bonb5) v(xdut.xbank_b.con5) v(xdut.xbank_b.bon6) v(xdut.xbank_b.bonb6)
+ v(xdut.xbank_b.con6) v(xdut.xbank_b.bon7) v(xdut.xbank_b.bonb7) v(xdut.xbank_b.con7)
+ v(xdut.xbank_b.bon8) v(xdut.xbank_b.bonb8) v(xdut.xbank_b.con8) v(xdut.xbank_b.bon9)
+ v(xdut.xbank_b.bonb9) v(xdut.xbank_b.con9) v(xdut.xbank_b.bon10) v(xdut.xbank_b.bonb10)
+ v(xdut.xbank_b.con10) v(xdut.xbank_b.bon11) v(xdut.xbank_b.bonb11) v(xdut.xbank_b.con11)
+ v(xdut.xbank_b.bon12) v(xdut.xbank_b.bonb12) v(xdut.xbank_b.con12) v(xdut.xbank_b.bon13)
+ v(xdut.xbank_b.bonb13) v(xdut.xbank_b.con13) v(xdut.xbank_b.bon14) v(xdut.xbank_b.bonb14)
+ v(xdut.xbank_b.con14) v(xdut.xbank_b.bon15) v(xdut.xbank_b.bonb15) v(xdut.xbank_b.con15)
* At most 10 ns a step: with 20 ns the run stopped at ss_cold with "timestep too small" on
* refp as vddd rose and the shifters let go, once the bias had its supply check.
tran 2n 7u 0 10n
rusage time traniter tranpoints

* Worst unit: the lower of its vcm switch's and its bus switch's gate drive past the level
* where it is counted as on. A bottom plate sits between refn and refp, which follow vdd, and no
* switch threshold is below 0.7 V. An NMOS gate therefore counts as on above both vcm and 0.7 V,
* and a PMOS gate below both vcm and vdd - 0.7 V, which errs towards overlap.
let nmos_on = (v(vcm) gt 0.7)*v(vcm) + (v(vcm) le 0.7)*0.7
let pmos_on = (v(vcm) lt v(vdd) - 0.7)*v(vcm) + (v(vcm) ge v(vdd) - 0.7)*(v(vdd) - 0.7)
let overlap_gate = 0*time - 10
foreach unit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bus = v(xdut.xbank_a.bon$unit) - nmos_on
  let mirrored = pmos_on - v(xdut.xbank_a.bonb$unit)
  let bus = (bus gt mirrored)*bus + (bus le mirrored)*mirrored
  let con = v(xdut.xbank_a.con$unit) - nmos_on
  let both = (bus lt con)*bus + (bus ge con)*con
  let overlap_gate = (overlap_gate gt both)*overlap_gate + (overlap_gate le both)*both
  let bus = v(xdut.xbank_b.bon$unit) - nmos_on
  let mirrored = pmos_on - v(xdut.xbank_b.bonb$unit)
  let bus = (bus gt mirrored)*bus + (bus le mirrored)*mirrored
  let con = v(xdut.xbank_b.con$unit) - nmos_on
  let both = (bus lt con)*bus + (bus ge con)*con
  let overlap_gate = (overlap_gate gt both)*overlap_gate + (overlap_gate le both)*both
end
let i_vdd = -vvdd#branch
let i_vddd = -vvddd#branch
let i_refp = -vrefp#branch
let i_refn = -vrefn#branch
let i_vcm = -vvcm#branch
let supply = v(vdd)
let logic = v(vddd)
let vddd_off = v(xdut.vddd_off)
let pd_hv = v(xdut.pd_hv)
let sgn_a = v(xdut.xbank_a.sgn)
let sgn_b = v(xdut.xbank_b.sgn)
write supply_order.raw supply logic vddd_off pd_hv sgn_a sgn_b overlap_gate i_vdd i_vddd i_refp i_refn i_vcm

* VDDD FIRST
* vddd_off must stay low, so the level shifters run as in operation from the start.
destroy all
alterparam vddd_start=0.1u
alterparam vdd_start=2u
reset
save v(vdd) v(xdut.vddd_off) vvdd#branch vrefp#branch vrefn#branch vvcm#branch
tran 2n 5u 0 20n
rusage time traniter tranpoints
let vddd_first_off = -1
meas tran vddd_first_off max v(xdut.vddd_off) from=3.5u to=5u
let drawn = abs(vvdd#branch) + abs(vrefp#branch) + abs(vrefn#branch) + abs(vvcm#branch)
let vddd_first_drawn = -1
meas tran vddd_first_drawn avg drawn from=4u to=5u
if (vddd_first_off lt 0) | (vddd_first_drawn lt 0)
  echo "error: the run with vddd first was not measured"
else
  let vddd_first_off_v = vddd_first_off
  let vddd_first_current_ua = 1e6*vddd_first_drawn
  print vddd_first_off_v vddd_first_current_ua
end
.endc
.end
