Ashfir output noise with bank a holding +3 and bank b holding -3, an estimate from .noise plus kT/C
.param vdd=3.3
.csparam vdd_value = {vdd}
.include ../spice/filter.sp

* SUPPLIES, REFERENCES AND BIAS
vvdd vdd 0 {vdd}
vrefp refp_source 0 2.15
rrefp refp_source refp 100
crefp refp 0 100p
vrefn refn_source 0 1.15
rrefn refn_source refn 100
crefn refn 0 100p
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100
cvcm vcm 0 100p
xbias vdd 0 0 vdd ib_ota_a ib_ota_b ib_opamp clamp_open clamp_b_open bias

* STATIC CONTROLS THROUGH 1 KOHM
* Bank a holds +3 and bank b holds -3: every node on its bus, reset open.
vbon_a bon_a_source 0 {vdd}
rbon_a bon_a_source bon_a 1k
vbonb_a bonb_a_source 0 0
rbonb_a bonb_a_source bonb_a 1k
vcon_a con_a_source 0 0
rcon_a con_a_source con_a 1k
vbon_b bon_b_source 0 {vdd}
rbon_b bon_b_source bon_b 1k
vbonb_b bonb_b_source 0 0
rbonb_b bonb_b_source bonb_b 1k
vcon_b con_b_source 0 0
rcon_b con_b_source con_b 1k
vrst rst_source 0 0
rrst rst_source rst 1k
vrstb rstb_source 0 {vdd}
rrstb rstb_source rstb 1k
vsgn sgn_source 0 {vdd}
rsgn sgn_source sgn 1k
vsgnb sgnb_source 0 0
rsgnb sgnb_source sgnb 1k
vsgn_b sgn_b_source 0 0
rsgn_b sgn_b_source sgn_b 1k
vsgnb_b sgnb_b_source 0 {vdd}
rsgnb_b sgnb_b_source sgnb_b 1k
vp1 p1_source 0 {vdd}
rp1 p1_source p1 1k
vp1b p1b_source 0 0
rp1b p1b_source p1b 1k
vp2 p2_source 0 0
rp2 p2_source p2 1k
vp2b p2b_source 0 {vdd}
rp2b p2b_source p2b 1k

* BANKS AS SOURCES
xarray_a vdd 0 vcm refp refn sum_ap sum_an oa_p oa_n rst rstb sgn sgnb
+ bon_a bon_a bon_a bon_a bon_a bon_a bon_a bon_a bon_b bon_b bon_b bon_b bon_b bon_b bon_b bon_b
+ bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b
+ con_a con_a con_a con_a con_a con_a con_a con_a con_b con_b con_b con_b con_b con_b con_b con_b
+ array
xota_a vdd 0 ib_ota_a vcm p1 p1b p2 p2b sum_an sum_ap oa_p oa_n oa_p oa_n 0 vdd ota
xarray_b vdd 0 vcm refp refn sum_bp sum_bn ob_p ob_n rst rstb sgn_b sgnb_b
+ bon_a bon_a bon_a bon_a bon_a bon_a bon_a bon_a bon_b bon_b bon_b bon_b bon_b bon_b bon_b bon_b
+ bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b
+ con_a con_a con_a con_a con_a con_a con_a con_a con_b con_b con_b con_b con_b con_b con_b con_b
+ array
xota_b vdd 0 ib_ota_b vcm p1 p1b p2 p2b sum_bn sum_bp ob_p ob_n ob_p ob_n 0 vdd ota

* HELD CHARGE AT DC
* Noiseless resistors that copy the capacitor ratios (0.1 ms per unit) give the held level
* of each bank in the operating point. Below their 1.6 kHz corner they set the same gain.
rhold_ap oa_p sum_ap 23.15meg noisy=0
rhold_an oa_n sum_an 23.15meg noisy=0
rhold_rap sum_ap refn 19.29meg noisy=0
rhold_ran sum_an refp 19.29meg noisy=0
rhold_vap sum_ap vcm 330meg noisy=0
rhold_van sum_an vcm 330meg noisy=0
rhold_bp ob_p sum_bp 23.15meg noisy=0
rhold_bn ob_n sum_bn 23.15meg noisy=0
rhold_rbp sum_bp refp 19.29meg noisy=0
rhold_rbn sum_bn refn 19.29meg noisy=0
rhold_vbp sum_bp vcm 330meg noisy=0
rhold_vbn sum_bn vcm 330meg noisy=0

* CAPACITOR VALUES AND TEMPERATURE FOR THE KT/C TERM
* A unit is 12 x 12 um of cap_cmim with its edge; Cp is the summing node's estimated
* parasitic (OTA input, reset switch, wiring).
bunit unit_probe 0 v={cap_carea*144 + 40e-18*48}
runit unit_probe 0 1
btemperature temperature_probe 0 v=temper
rtemperature temperature_probe 0 1

* .noise needs an input source with an AC value; this one drives nothing
vnoise_input noise_input 0 dc 0 ac 1
rnoise_input noise_input 0 1k

* CMFB LEVEL AT DC
* The OTAs' switched-capacitor CMFB node holds its level only by charge. The control
* script sets it where the bank outputs sit at vcm, through 10 Mohm (common mode only).
vcmfb_level cmfb_level 0 0.8
rcmfb_level_a cmfb_level xota_a.cmfb 10meg noisy=0
rcmfb_level_b cmfb_level xota_b.cmfb 10meg noisy=0

* FILTER
xfilter vdd 0 ib_opamp vcm oa_p oa_n ob_p ob_n outp outn vdd 0 vdd filter

* LINE DRIVER LOAD
rload outp outn 10k
cload outp outn 20p

.control
set num_threads=1
let low = 0
let high = vdd_value
repeat 20
  let level = (low + high)/2
  alter vcmfb_level dc = level
  op
  if (v(oa_p) + v(oa_n))/2 > 1.65
    let low = level
  else
    let high = level
  end
end
alter vcmfb_level dc = level
op
echo "operating point: banks $&v(oa_p) $&v(oa_n) $&v(ob_p) $&v(ob_n), outputs $&v(outp) $&v(outn)"
let unit = v(unit_probe)
let temperature = v(temperature_probe)
set operating_plot = $curplot

noise v(outp,outn) vnoise_input dec 20 1 80k
let cu = {$operating_plot}.unit
let cf = 20*{$operating_plot}.unit
let cp = 0.3e-12
let temp_c = {$operating_plot}.temperature
write noise.raw onoise_total cu cf cp temp_c
.endc
.end
