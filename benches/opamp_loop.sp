Ashfir filter op-amp loop gain with both banks as sources, differential and common mode, at zero and at the +-3 plateau
.param vdd=3.3
.csparam vdd_value = {vdd}
.include ../spice/filter.sp

* Sparse finds no operating point at ss_cold with pivrel 0.15 or more, so this deck keeps 0.1
.options pivrel=0.1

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
* Bank a takes its selects, sign and reset from the control script. Bank b stays in reset
* with every unit at vcm, as it is while bank a holds a plateau.
vbon_a bon_a_source 0 0
rbon_a bon_a_source bon_a 1k
vbonb_a bonb_a_source 0 {vdd}
rbonb_a bonb_a_source bonb_a 1k
vcon_a con_a_source 0 {vdd}
rcon_a con_a_source con_a 1k
vbon_b bon_b_source 0 0
rbon_b bon_b_source bon_b 1k
vbonb_b bonb_b_source 0 {vdd}
rbonb_b bonb_b_source bonb_b 1k
vcon_b con_b_source 0 {vdd}
rcon_b con_b_source con_b 1k
vrst rst_source 0 {vdd}
rrst rst_source rst 1k
vrstb rstb_source 0 0
rrstb rstb_source rstb 1k
vsgn sgn_source 0 {vdd}
rsgn sgn_source sgn 1k
vsgnb sgnb_source 0 0
rsgnb sgnb_source sgnb 1k
vidle_bon idle_bon_source 0 0
ridle_bon idle_bon_source idle_bon 1k
vidle_bonb idle_bonb_source 0 {vdd}
ridle_bonb idle_bonb_source idle_bonb 1k
vidle_con idle_con_source 0 {vdd}
ridle_con idle_con_source idle_con 1k
vidle_rst idle_rst_source 0 {vdd}
ridle_rst idle_rst_source idle_rst 1k
vidle_rstb idle_rstb_source 0 0
ridle_rstb idle_rstb_source idle_rstb 1k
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
xarray_b vdd 0 vcm refp refn sum_bp sum_bn ob_p ob_n idle_rst idle_rstb sgn sgnb
+ idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon
+ idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb
+ idle_con idle_con idle_con idle_con idle_con idle_con idle_con idle_con idle_con idle_con idle_con idle_con idle_con idle_con idle_con idle_con
+ array
xota_b vdd 0 ib_ota_b vcm p1 p1b p2 p2b sum_bn sum_bp ob_p ob_n ob_p ob_n 0 vdd ota

* HELD CHARGE OF BANK A AT DC
* A capacitor-only summing node has no DC level in an operating point. These resistors
* copy the capacitor ratios (1 ms per unit) to give the held level, so the bank is right
* from about 1 kHz up. They are altered for each state and are shorted by the reset switch.
rhold_fp oa_p sum_ap 231.5meg
rhold_fn oa_n sum_an 231.5meg
rhold_rp sum_ap refn 1e15
rhold_rn sum_an refp 1e15
rhold_vp sum_ap vcm 179meg
rhold_vn sum_an vcm 179meg

* CMFB LEVELS AT DC
* The OTAs' switched-capacitor CMFB node holds its level only by charge. The control
* script sets each where its bank's outputs sit at vcm. The 1 GH choke gives the node its
* level at DC, where 1 Gohm alone left gmin stepping unsolved at ss_cold and the transient
* fallback returned it unsettled. From 100 Hz up only the 1 Gohm is seen.
vcmfb_level_a cmfb_level_a 0 0.8
rcmfb_level_a cmfb_level_a xota_a.cmfb 1g
lcmfb_level_a cmfb_level_a xota_a.cmfb 1g
vcmfb_level_b cmfb_level_b 0 0.8
rcmfb_level_b cmfb_level_b xota_b.cmfb 1g
lcmfb_level_b cmfb_level_b xota_b.cmfb 1g

* FILTER, PROBES AT THE OP-AMP PINS
* The op-amp's supply passes through vmeter_opamp, so that its current can be read.
xnetwork 0 oa_p oa_n ob_p ob_n sump sumn outp outn cms_network filter_network
xamp vdd_opamp 0 ib_opamp vcm cms_amp sump sumn amp_p amp_n vdd 0 vdd opamp
vmeter_opamp vdd vdd_opamp 0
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
set num_threads=1
let unit = 4.63e9
let parasitic = 3.3e9
let level_a = vdd_value/2
let level_b = vdd_value/2
let span = vdd_value/2
set iterations = 20
set pm_worst = 1000
set cm_pm_worst = 1000
set lost = 0

* Vectors belong to the plot of their analysis, so results that outlive a state are kept
* in variables.

* 0: both banks in reset, outputs at vcm. 3: bank a holds +3, outputs at vcm +-0.75 V.
foreach state 0 3
  alter vbon_a dc = 0
  alter vbonb_a dc = vdd_value
  alter vcon_a dc = vdd_value
  alter vbon_b dc = 0
  alter vbonb_b dc = vdd_value
  alter vcon_b dc = vdd_value
  alter vrst dc = vdd_value
  alter vrstb dc = 0
  alter rhold_rp = 1e15
  alter rhold_rn = 1e15
  alter rhold_vp = 1/(24/unit + 1/parasitic)
  alter rhold_vn = 1/(24/unit + 1/parasitic)
  if $state = 3
    alter vbon_a dc = vdd_value
    alter vbonb_a dc = 0
    alter vcon_a dc = 0
    alter vbon_b dc = vdd_value
    alter vbonb_b dc = 0
    alter vcon_b dc = 0
    alter vrst dc = 0
    alter vrstb dc = vdd_value
    alter rhold_rp = unit/24
    alter rhold_rn = unit/24
    alter rhold_vp = parasitic
    alter rhold_vn = parasitic
  end

  * CMFB levels for a bank common mode of 1.65 V, both bisected together
  let low_a = max(level_a - span, 0)
  let high_a = min(level_a + span, vdd_value)
  let low_b = max(level_b - span, 0)
  let high_b = min(level_b + span, vdd_value)
  repeat $iterations
    let level_a = (low_a + high_a)/2
    let level_b = (low_b + high_b)/2
    alter vcmfb_level_a dc = level_a
    alter vcmfb_level_b dc = level_b
    op
    if (v(oa_p) + v(oa_n))/2 > 1.65
      let low_a = level_a
    else
      let high_a = level_a
    end
    if (v(ob_p) + v(ob_n))/2 > 1.65
      let low_b = level_b
    else
      let high_b = level_b
    end
  end
  let span = 0.05
  set iterations = 12
  alter vcmfb_level_a dc = level_a
  alter vcmfb_level_b dc = level_b
  op
  let output_v = v(outp) - v(outn)
  let supply = 1e6*i(vmeter_opamp)
  set output_{$state} = "$&output_v"
  set supply_{$state} = "$&supply"
  echo "state $state operating point: banks $&v(oa_p) $&v(oa_n) $&v(ob_p) $&v(ob_n), outputs $&v(outp) $&v(outn), op-amp supply $&supply uA"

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
  let gain_1k = -1e30
  let crossing = -1e30
  let phase = -1e30
  meas ac gain_1k find loop_db at=1k
  meas ac crossing when loop_db=0
  meas ac phase find loop_deg when loop_db=0
  let lost_now = $lost + (gain_1k lt -1e29) + (crossing lt -1e29) + (phase lt -1e29)
  set lost = "$&lost_now"
  let margin = 180 + phase
  set gain_{$state} = "$&gain_1k"
  set crossing_{$state} = "$&crossing"
  echo "state $state differential: gain $&gain_1k dB at 1 kHz, crossing $&crossing Hz, margin $&margin deg"
  wrdata opamp_loop_state{$state}.txt loop_db loop_deg
  if margin < $pm_worst
    set pm_worst = "$&margin"
  end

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
  alter iprobe_c acmag = 0
  let loop_cm_db = db(loop_cm)
  let loop_cm_deg = 180/pi*cph(loop_cm)
  let cm_gain_1k = -1e30
  let cm_crossing = -1e30
  let cm_phase = -1e30
  meas ac cm_gain_1k find loop_cm_db at=1k
  meas ac cm_crossing when loop_cm_db=0
  meas ac cm_phase find loop_cm_deg when loop_cm_db=0
  let lost_now = $lost + (cm_gain_1k lt -1e29) + (cm_crossing lt -1e29) + (cm_phase lt -1e29)
  set lost = "$&lost_now"
  let cm_margin = 180 + cm_phase
  set cm_gain_{$state} = "$&cm_gain_1k"
  echo "state $state common mode: gain $&cm_gain_1k dB at 1 kHz, crossing $&cm_crossing Hz, margin $&cm_margin deg"
  if cm_margin < $cm_pm_worst
    set cm_pm_worst = "$&cm_margin"
  end
end

* A loop that a sweep does not find leaves no figure, and a plateau far from 1.5 V
* measures the wrong point, so either voids the run.
let output_swing_v = $output_3
if $lost > 0
  echo "error: $lost loop measurements found nothing"
else
  if abs(output_swing_v - 1.5) > 0.05
    echo "error: bank a at +3 puts $output_3 V across the outputs, not 1.5 V"
  else
    let dm_gain_db = $gain_0
    let dm_gain_swing_db = $gain_3
    let dm_gain_drop_pct = 100*(1 - 10^((dm_gain_swing_db - dm_gain_db)/20))
    let pm_deg = $pm_worst
    let cm_pm_deg = $cm_pm_worst
    let dm_crossing_hz = $crossing_0
    let cm_gain_db = $cm_gain_0
    let supply_ua = $supply_0
    print dm_gain_db dm_gain_swing_db dm_gain_drop_pct output_swing_v
    print pm_deg cm_pm_deg dm_crossing_hz cm_gain_db supply_ua
  end
end
.endc
.end
