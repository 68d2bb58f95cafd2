Ashfir power-up with pd low and the clock running, supplies from 0 V in 1 ms, then three symbols
.param vdd=3.3 vddd=1.2 tramp=1m
.include ../build/tables/powerup_slow_stimulus.sp
.include powerup_body.sp

* No node is preset, so the run starts from the operating point at vdd = 0. The first reset
* opens 12.5 us after the ramp ends (1297 idle steps), and the run ends with the table.
.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(xdut.oa_p) v(xdut.oa_n) v(xdut.ob_p) v(xdut.ob_n)
+ vvdd#branch vvddd#branch vrefp#branch vrefn#branch vvcm#branch
+ v(xdut.clamp) @n.xdut.xbias.xm5.nsg13_hv_pmos[ids] @n.xdut.xbias.xm6.nsg13_hv_pmos[ids] @n.xdut.xbias.xm7.nsg13_hv_pmos[ids]
* At most 5 ns a step. With 20 ns the 1 us ramp stopped with "timestep too small" 76 ns
* after the ramp at tt (KLU and Sparse) and 160 ns after it at ss_cold (Sparse), where each
* OTA's bias arrives under the clamp and its fold nodes leave the tail's level for vdd. With
* 10 ns it stopped at the crossings ff, -40 C, 3.6 V, wcs (0.97 us, the same place) and ff,
* 85 C, 3.6 V, bcs (7.42 us, a falling clk edge), and the 1 ms ramp at ff_cold at 359 us.
tran 2n 1057.8125u 0 5n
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
let clamp = v(xdut.clamp)
write powerup.raw bank_a bank_b out cm_ota_a cm_ota_b cm_opamp i_vdd i_vddd i_refp i_refn i_vcm ib_ota_a ib_ota_b ib_opamp clamp
let time_points = length(time)
print time_points
rusage time traniter tranpoints
.endc
.end
