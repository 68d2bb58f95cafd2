Ashfir wake from power-down with the clock running, then three symbols and power-down in the last
.param vdd=3.3 vddd=1.2
.include ../spice/ashfir.sp
.include ../spice/bank.sp
.include ../spice/filter.sp
.include ../build/tables/wake_stimulus.sp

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

* POWER-DOWN
* pd falls at 2 us, 12.8 us before the first reset opens (20 idle steps), and rises again a
* quarter step into step 17 of the last symbol, where its pulse has begun to fall, so that
* a glitch above the pulse's own peak stands out. From step 70 the table holds both banks
* in reset. The run goes on 4 us after pd rises, for the current of the off state entered
* from operation. No node is preset, so the run starts from the operating point of the off state.
vpd pd_source 0 pwl(0 {vddd} 2u {vddd} 2.002u 0 54.1015625u 0 54.1035625u {vddd})
rpd pd_source pd 1k

xdut vdd 0 vddd clk pd sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15 sign_a rst_a sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sign_b rst_b refp refn vcm outp outn ashfir

* LINE DRIVER LOAD
rload outp outn 10k
cload outp outn 20p

.control
set num_threads=1
save v(pd) v(outp) v(outn) v(vcm) v(xdut.oa_p) v(xdut.oa_n) v(xdut.ob_p) v(xdut.ob_n)
+ vvdd#branch vvddd#branch vrefp#branch vrefn#branch vvcm#branch
+ v(xdut.clamp) @n.xdut.xbias.xm5.nsg13_hv_pmos[ids] @n.xdut.xbias.xm6.nsg13_hv_pmos[ids] @n.xdut.xbias.xm7.nsg13_hv_pmos[ids]
tran 2n 58.125u 0 20n
let bank_a = v(xdut.oa_p) - v(xdut.oa_n)
let bank_b = v(xdut.ob_p) - v(xdut.ob_n)
let out = v(outp) - v(outn)
let cm_ota_a = (v(xdut.oa_p) + v(xdut.oa_n))/2 - v(vcm)
let cm_ota_b = (v(xdut.ob_p) + v(xdut.ob_n))/2 - v(vcm)
let cm_opamp = (v(outp) + v(outn))/2 - v(vcm)
* currents drawn from each source, positive out of its plus terminal
let i_vdd = -vvdd#branch
let i_vddd = -vvddd#branch
let i_refp = -vrefp#branch
let i_refn = -vrefn#branch
let i_vcm = -vvcm#branch
let ib_ota_a = @n.xdut.xbias.xm5.nsg13_hv_pmos[ids]
let ib_ota_b = @n.xdut.xbias.xm6.nsg13_hv_pmos[ids]
let ib_opamp = @n.xdut.xbias.xm7.nsg13_hv_pmos[ids]
let pd = v(pd)
let clamp = v(xdut.clamp)
write wake.raw pd bank_a bank_b out cm_ota_a cm_ota_b cm_opamp i_vdd i_vddd i_refp i_refn i_vcm ib_ota_a ib_ota_b ib_opamp clamp
let time_points = length(time)
print time_points
rusage time traniter tranpoints
.endc
.end
