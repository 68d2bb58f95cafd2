Ashfir bias start-up from a supply ramp, with the OTAs and the op-amp as its loads
.param vdd=3.3 tramp=1u
.include ../spice/filter.sp

.options klu

* SUPPLY RAMP FROM 0 V
vvdd vdd_source 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_source vdd 1

vvcm vcm_source 0 pwl(0 0 {tramp} 1.65)
rvcm vcm_source vcm 100
cvcm vcm 0 100p

* BIAS AND ITS LOADS
* each output reaches its load through a 0 V source, so its current can be read
xbias vdd 0 0 vdd ib_ota_a ib_ota_b ib_opamp clamp_open clamp_b_open bias
vmeter_a ib_ota_a load_a 0
vmeter_b ib_ota_b load_b 0
vmeter_opamp ib_opamp load_opamp 0

* OTAs in unity gain with clocks held in phase 1, the filter with its inputs at vcm
xota_a vdd 0 load_a vcm vdd 0 0 vdd ota_a_n ota_a_p ota_a_p ota_a_n ota_a_p ota_a_n 0 vdd ota
xota_b vdd 0 load_b vcm vdd 0 0 vdd ota_b_n ota_b_p ota_b_p ota_b_n ota_b_p ota_b_n 0 vdd ota
xfilter vdd 0 load_opamp vcm vcm vcm vcm vcm outp outn vdd 0 vdd filter
rload outp outn 10k
cload outp outn 20p

.tran 1n {tramp+30u} 0 {min(tramp/100, 50n)} uic

.control
set num_threads=1
save vmeter_a#branch vmeter_b#branch vmeter_opamp#branch
run
let ib_ota_a = vmeter_a#branch
let ib_ota_b = vmeter_b#branch
let ib_opamp = vmeter_opamp#branch
write startup.raw ib_ota_a ib_ota_b ib_opamp
.endc
.end
