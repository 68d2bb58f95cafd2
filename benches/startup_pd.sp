Ashfir bias start-up from a supply ramp in power-down, pd released 2 us after the ramp
.param vdd=3.3 tramp=1u
.include ../spice/filter.sp

.options klu

* SUPPLY RAMP FROM 0 V
vvdd vdd_source 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_source vdd 1
* The chip's decoupling on vdd. Without it the 1 ms ramp at ss_cold stopped with "timestep
* too small" on node vdd 0.54 us after pd fell, where the op-amp's output devices turn on.
cvdd vdd 0 1n

vvcm vcm_source 0 pwl(0 0 {tramp} 1.65)
rvcm vcm_source vcm 100
cvcm vcm 0 100p

* POWER-DOWN AT VDD LEVEL
* pd follows the ramp and falls 2 us after it ends
vpd pd 0 pwl(0 0 {tramp} {vdd} {tramp+2u} {vdd} {tramp+2.002u} 0)
vpd_b pd_b 0 pwl(0 0 {tramp+2u} 0 {tramp+2.002u} {vdd})

* BIAS AND ITS LOADS
* each output reaches its load through a 0 V source, so its current can be read
xbias vdd 0 pd pd_b ib_ota_a ib_ota_b ib_opamp clamp clamp_b bias
vmeter_a ib_ota_a load_a 0
vmeter_b ib_ota_b load_b 0
vmeter_opamp ib_opamp load_opamp 0

* OTAs in unity gain with clocks held in phase 1, the filter with its inputs at vcm
xota_a vdd 0 load_a vcm vdd 0 0 vdd ota_a_n ota_a_p ota_a_p ota_a_n ota_a_p ota_a_n clamp clamp_b ota
xota_b vdd 0 load_b vcm vdd 0 0 vdd ota_b_n ota_b_p ota_b_p ota_b_n ota_b_p ota_b_n clamp clamp_b ota
xfilter vdd 0 load_opamp vcm vcm vcm vcm vcm outp outn pd_b clamp clamp_b filter
rload outp outn 10k
cload outp outn 20p

* The start-up bench's 50 ns maximum step stopped the 1 ms ramp at ss_cold and ff_cold with
* "timestep too small" 0.4 us after pd fell, where the op-amp's output devices turn on.
.tran 1n {tramp+32u} 0 {min(tramp/100, 10n)} uic

.control
set num_threads=1
save vmeter_a#branch vmeter_b#branch vmeter_opamp#branch
run
let ib_ota_a = vmeter_a#branch
let ib_ota_b = vmeter_b#branch
let ib_opamp = vmeter_opamp#branch
write startup_pd.raw ib_ota_a ib_ota_b ib_opamp
rusage time traniter tranpoints
.endc
.end
