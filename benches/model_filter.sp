Ashfir smoothing filter with its op-amp, from the summed bank outputs to outp - outn, for the real-number model
.param vdd=3.3
.include ../spice/filter.sp

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100
cvcm vcm 0 100p
xbias vdd 0 0 vdd ib_ota_a ib_ota_b ib_opamp clamp_open clamp_b_open bias

* OTAs as the bias cell's other loads, in unity gain with the clocks held in phase 1
xota_a vdd 0 ib_ota_a vcm vdd 0 0 vdd ota_a_n ota_a_p ota_a_p ota_a_n ota_a_p ota_a_n 0 vdd ota
xota_b vdd 0 ib_ota_b vcm vdd 0 0 vdd ota_b_n ota_b_p ota_b_p ota_b_n ota_b_p ota_b_n 0 vdd ota

* BANK OUTPUTS
* Both banks see the same differential source through 100 ohm, about the OTA's output
* resistance in hold at the filter's corner. The response is taken from the voltage at the
* filter's pins, so the source resistance does not enter it.
vin_p in_p 0 dc 1.65 ac 0.5
vin_n in_n 0 dc 1.65 ac 0.5 180
rin_ap in_p oa_p 100
rin_an in_n oa_n 100
rin_bp in_p ob_p 100
rin_bn in_n ob_n 100
xwire_oa_p oa_p 0 cparasitic c=60f
xwire_oa_n oa_n 0 cparasitic c=60f
xwire_ob_p ob_p 0 cparasitic c=60f
xwire_ob_n ob_n 0 cparasitic c=60f

xfilter vdd 0 ib_opamp vcm oa_p oa_n ob_p ob_n outp outn vdd 0 vdd filter

* LINE DRIVER LOAD
rload outp outn 10k
cload outp outn 20p

.control
set num_threads=1
op
let offset_v = v(outp) - v(outn)
let common_v = (v(outp) + v(outn))/2
print offset_v common_v
ac dec 40 1k 20meg
let response = (v(outp) - v(outn))/(v(oa_p) - v(oa_n) + v(ob_p) - v(ob_n))
let response_re = real(response)
let response_im = imag(response)
set wr_singlescale
set wr_vecnames
wrdata model_filter.txt response_re response_im
let points = length(frequency)
print points
.endc
.end
