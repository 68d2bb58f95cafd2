Ashfir quiet line and isolated single pulses, 9-slot quiet pattern
.param vdd=3.3 vddd=1.2
.include ../spice/ashfir.sp
.include ../spice/bank.sp
.include ../spice/filter.sp
.include ../build/tables/quiet_stimulus.sp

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

vpd pd 0 0
xdut vdd 0 vddd clk pd sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15 sign_a rst_a sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sign_b rst_b refp refn vcm outp outn ashfir

* LINE DRIVER LOAD
rload outp outn 10k
cload outp outn 20p

.control
set num_threads=1
save v(outp) v(outn) v(xdut.oa_p) v(xdut.oa_n) v(xdut.ob_p) v(xdut.ob_n) v(vdd) v(vddd)
+ vvdd#branch vvddd#branch vrefp#branch vrefn#branch vvcm#branch
tran 2n 125.78125u 0 20n
let bank_a = v(xdut.oa_p) - v(xdut.oa_n)
let bank_b = v(xdut.ob_p) - v(xdut.ob_n)
let out = v(outp) - v(outn)
let power = -(v(vdd)*vvdd#branch + v(vddd)*vvddd#branch + 2.15*vrefp#branch + 1.15*vrefn#branch + 1.65*vvcm#branch)
write quiet.raw bank_a bank_b out power
let time_points = length(time)
print time_points
rusage time traniter tranpoints
.endc
.end
