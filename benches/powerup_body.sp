.include ../spice/ashfir.sp
.include ../spice/bank.sp
.include ../spice/filter.sp

.options klu

* SUPPLIES AND REFERENCES
* vdd and the references come up together from one regulator; vddd is there from the start
vvdd vdd 0 pwl(0 0 {tramp} {vdd})
vvddd vddd 0 {vddd}
vrefp refp_source 0 pwl(0 0 {tramp} 2.15)
rrefp refp_source refp 100
crefp refp 0 100p
vrefn refn_source 0 pwl(0 0 {tramp} 1.15)
rrefn refn_source refn 100
crefn refn 0 100p
vvcm vcm_source 0 pwl(0 0 {tramp} 1.65)
rvcm vcm_source vcm 100
cvcm vcm 0 100p

* POWER-DOWN TIED LOW
vpd pd_source 0 0
rpd pd_source pd 1k

xdut vdd 0 vddd clk pd sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15 sign_a rst_a sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sign_b rst_b refp refn vcm outp outn ashfir

* LINE DRIVER LOAD
rload outp outn 10k
cload outp outn 20p
