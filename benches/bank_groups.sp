Ashfir bank a moving one more group a step, group 0 to 15, with the filter as its load
.param vdd=3.3 vddd=1.2
.include ../spice/bank.sp
.include ../spice/filter.sp
.include ../build/tables/groups_stimulus.sp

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

* The same circuit as the model's bank block run. Bank b is left out: its filter inputs sit
* at vcm, where its reset puts them.
.subckt bank_bench vdd vss vddd clk sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15 sign_a rst_a refp refn vcm outp outn
xbias vdd vss vss vdd ib_ota_a ib_ota_b ib_opamp clamp clamp_b bias
xclock vdd vss vddd clk vss p1 p1b p2 p2b vss clockgen
xbank_a vdd vss vddd vcm refp refn ib_ota_a p1 p1b p2 p2b sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15 sign_a rst_a oa_p oa_n clamp clamp_b vss bank
xwire_oa_p oa_p vss cparasitic c=60f
xwire_oa_n oa_n vss cparasitic c=60f
xfilter vdd vss ib_opamp vcm oa_p oa_n vcm vcm outp outn vdd clamp clamp_b filter
.ends bank_bench

xdut vdd 0 vddd clk sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15 sign_a rst_a refp refn vcm outp outn bank_bench

* LINE DRIVER LOAD
rload outp outn 10k
cload outp outn 20p

* 26 steps: 8 in reset, reset open, 16 group moves and one hold
.control
set num_threads=1
save v(xdut.oa_p) v(xdut.oa_n)
tran 1n 20.3125u 0 20n
let bank_a = v(xdut.oa_p) - v(xdut.oa_n)
write bank_groups.raw bank_a
rusage time traniter tranpoints
.endc
.end
