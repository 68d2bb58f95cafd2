Ashfir filter op-amp loop gain with both banks as sources, differential and common mode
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
xbias vdd 0 ib_ota_a ib_ota_b ib_opamp bias

* STATIC CONTROLS THROUGH 1 KOHM
* Both banks sit in reset with every unit at vcm, as between symbols.
vbon_a bon_a_source 0 0
rbon_a bon_a_source bon_a 1k
vbonb_a bonb_a_source 0 {vdd}
rbonb_a bonb_a_source bonb_a 1k
vcon_a con_a_source 0 {vdd}
rcon_a con_a_source con_a 1k
vconb_a conb_a_source 0 0
rconb_a conb_a_source conb_a 1k
vbon_b bon_b_source 0 0
rbon_b bon_b_source bon_b 1k
vbonb_b bonb_b_source 0 {vdd}
rbonb_b bonb_b_source bonb_b 1k
vcon_b con_b_source 0 {vdd}
rcon_b con_b_source con_b 1k
vconb_b conb_b_source 0 0
rconb_b conb_b_source conb_b 1k
vrst rst_source 0 {vdd}
rrst rst_source rst 1k
vrstb rstb_source 0 0
rrstb rstb_source rstb 1k
vsgn sgn_source 0 {vdd}
rsgn sgn_source sgn 1k
vsgnb sgnb_source 0 0
rsgnb sgnb_source sgnb 1k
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
+ conb_a conb_a conb_a conb_a conb_a conb_a conb_a conb_a conb_b conb_b conb_b conb_b conb_b conb_b conb_b conb_b
+ array
xota_a vdd 0 ib_ota_a vcm p1 p1b p2 p2b sum_an sum_ap oa_p oa_n oa_p oa_n ota
xarray_b vdd 0 vcm refp refn sum_bp sum_bn ob_p ob_n rst rstb sgn sgnb
+ bon_a bon_a bon_a bon_a bon_a bon_a bon_a bon_a bon_b bon_b bon_b bon_b bon_b bon_b bon_b bon_b
+ bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b
+ con_a con_a con_a con_a con_a con_a con_a con_a con_b con_b con_b con_b con_b con_b con_b con_b
+ conb_a conb_a conb_a conb_a conb_a conb_a conb_a conb_a conb_b conb_b conb_b conb_b conb_b conb_b conb_b conb_b
+ array
xota_b vdd 0 ib_ota_b vcm p1 p1b p2 p2b sum_bn sum_bp ob_p ob_n ob_p ob_n ota

* CMFB LEVEL AT DC
* The OTAs' switched-capacitor CMFB node holds its level only by charge. The control
* script sets it where the bank outputs sit at vcm, through 1 Gohm.
vcmfb_level cmfb_level 0 0.8
rcmfb_level_a cmfb_level xota_a.cmfb 1g
rcmfb_level_b cmfb_level xota_b.cmfb 1g

* FILTER, PROBES AT THE OP-AMP PINS
xnetwork 0 oa_p oa_n ob_p ob_n sump sumn outp outn cms_network filter_network
xamp vdd 0 ib_opamp vcm cms_amp sump sumn amp_p amp_n opamp
vprobe_p outp amp_p dc 0 ac 0
iprobe_p 0 amp_p dc 0 ac 0
vprobe_n outn amp_n dc 0 ac 0
iprobe_n 0 amp_n dc 0 ac 0
vprobe_c cms_amp cms_network dc 0 ac 0
iprobe_c 0 cms_network dc 0 ac 0

* LINE DRIVER LOAD
rload outp outn 10k
cload outp outn 20p

.control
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

* differential loop at the output pins
alter vprobe_p acmag = 0.5
alter vprobe_n acmag = 0.5
alter vprobe_n acphase = 180
ac dec 20 100 1g
let tv = -(v(amp_p) - v(amp_n))/(v(outp) - v(outn))
set voltage_plot = $curplot
alter vprobe_p acmag = 0
alter vprobe_n acmag = 0
alter iprobe_p acmag = 0.5
alter iprobe_n acmag = 0.5
alter iprobe_n acphase = 180
ac dec 20 100 1g
let delta = i(vprobe_p) - i(vprobe_n)
let ti = -(1 + delta)/delta
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
alter iprobe_p acmag = 0
alter iprobe_n acmag = 0
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)
meas ac dm_gain_db find loop_db at=1k
meas ac dm_crossing when loop_db=0
meas ac dm_phase find loop_deg when loop_db=0
let pm_deg = 180 + dm_phase
print pm_deg

* common-mode loop at the sense input
alter vprobe_c acmag = 1
ac dec 20 100 1g
let tvc = -v(cms_network)/v(cms_amp)
set voltage_plot = $curplot
alter vprobe_c acmag = 0
alter iprobe_c acmag = 1
ac dec 20 100 1g
let tic = -(1 + i(vprobe_c))/i(vprobe_c)
let loop_cm = ({$voltage_plot}.tvc*tic - 1)/({$voltage_plot}.tvc + tic + 2)
let loop_cm_db = db(loop_cm)
let loop_cm_deg = 180/pi*cph(loop_cm)
meas ac cm_gain_db find loop_cm_db at=1k
meas ac cm_crossing when loop_cm_db=0
meas ac cm_phase find loop_cm_deg when loop_cm_db=0
let cm_pm_deg = 180 + cm_phase
print cm_pm_deg
.endc
.end
