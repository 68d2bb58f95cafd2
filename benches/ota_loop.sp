Ashfir summing OTA loop gain in its bank, filter as load, differential and common mode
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
xbias vdd 0 0 vdd ib_ota ib_spare ib_opamp clamp_open clamp_b_open bias
xspare ib_spare ib_spare 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* STATIC CONTROLS THROUGH 1 KOHM
* Group a (nodes 0 to 7) and group b (nodes 8 to 15) each share one set of gate lines.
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
vrst rst_source 0 0
rrst rst_source rst 1k
vrstb rstb_source 0 {vdd}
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

* BANK: ARRAY AND OTA, PROBES AT THE SUMMING NODES AND THE CMFB SENSE PINS
xarray vdd 0 vcm refp refn sump sumn outp outn rst rstb sgn sgnb
+ bon_a bon_a bon_a bon_a bon_a bon_a bon_a bon_a bon_b bon_b bon_b bon_b bon_b bon_b bon_b bon_b
+ bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_a bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b bonb_b
+ con_a con_a con_a con_a con_a con_a con_a con_a con_b con_b con_b con_b con_b con_b con_b con_b
+ array
xota vdd 0 ib_ota vcm p1 p1b p2 p2b ota_inp ota_inn outp outn sensep sensen 0 vdd ota

vprobe_p ota_inn sump dc 0 ac 0
iprobe_p 0 sump dc 0 ac 0
vprobe_n ota_inp sumn dc 0 ac 0
iprobe_n 0 sumn dc 0 ac 0
vprobe_cp sensep outp dc 0 ac 0
iprobe_cp 0 outp dc 0 ac 0
vprobe_cn sensen outn dc 0 ac 0
iprobe_cn 0 outn dc 0 ac 0

* HELD CHARGE AT DC
* A capacitor-only summing node has no DC level in an operating point. These resistors
* copy the capacitor ratios (1 ms per unit) to give the held level, so the loop is right
* from about 1 kHz up. They are altered for each state.
rhold_fp outp sump 231.5meg
rhold_fn outn sumn 231.5meg
rhold_rp sump refn 1e15
rhold_rn sumn refp 1e15
rhold_vp sump vcm 179meg
rhold_vn sumn vcm 179meg

* CMFB LEVEL AT DC
* The switched-capacitor CMFB node holds its level only by charge, so an operating point
* needs it from outside. Settled, the CMFB holds vcm - v(ibias) across C1 and C2, so cmfb
* sits at v(ibias) plus the output common mode less vcm, and this source puts it there.
* Through 1 Gohm it leaves the loop alone above about 1 kHz. A bisection on a fixed level
* stopped at -40 C, because the wide sinks turn a millivolt of cmfb into a large output move
* and the operating points at the rails did not converge.
bcmfb_level cmfb_level 0 v = v(ib_ota) + (v(outp) + v(outn))/2 - v(vcm)
rcmfb_level cmfb_level xota.cmfb 1g

* FILTER AS LOAD, THE OTHER BANK AT VCM
xfilter vdd 0 ib_opamp vcm outp outn vcm vcm filter_p filter_n vdd 0 vdd filter
rload filter_p filter_n 10k
cload filter_p filter_n 20p

.control
set num_threads=1
let worst = 1000
let branch_least = 1
let share_least = 1000
let unit = 4.63e9
let parasitic = 3.3e9
* 0, 1 and 3 hold that symbol, 9 is reset
foreach state 0 1 3 9
  let moved = 0
  if $state = 1
    let moved = 8
  end
  if $state = 3
    let moved = 24
  end
  alter vbon_a dc = 0
  alter vbonb_a dc = vdd_value
  alter vcon_a dc = vdd_value
  alter vbon_b dc = 0
  alter vbonb_b dc = vdd_value
  alter vcon_b dc = vdd_value
  if moved > 0
    alter vbon_a dc = vdd_value
    alter vbonb_a dc = 0
    alter vcon_a dc = 0
  end
  if moved > 8
    alter vbon_b dc = vdd_value
    alter vbonb_b dc = 0
    alter vcon_b dc = 0
  end
  let at_reference = unit/max(moved, 1e-6)
  let at_vcm = 1/((24 - moved)/unit + 1/parasitic)
  alter rhold_rp = at_reference
  alter rhold_rn = at_reference
  alter rhold_vp = at_vcm
  alter rhold_vn = at_vcm
  alter vrst dc = 0
  alter vrstb dc = vdd_value
  if $state = 9
    alter vrst dc = vdd_value
    alter vrstb dc = 0
  end

  foreach phase 1 2
    alter vp1 dc = 0
    alter vp1b dc = vdd_value
    alter vp2 dc = vdd_value
    alter vp2b dc = 0
    if $phase = 1
      alter vp1 dc = vdd_value
      alter vp1b dc = 0
      alter vp2 dc = 0
      alter vp2b dc = vdd_value
    end

    op
    echo "state $state, p$phase operating point: outputs $&v(outp) $&v(outn), summing nodes $&v(sump) $&v(sumn)"

    * cascode branch against its fold source, both sides
    let branch_p = @n.xota.xm12.nsg13_hv_pmos[ids]
    let branch_n = @n.xota.xm13.nsg13_hv_pmos[ids]
    let share_p = 100*branch_p/@n.xota.xm10.nsg13_hv_pmos[ids]
    let share_n = 100*branch_n/@n.xota.xm11.nsg13_hv_pmos[ids]
    echo "state $state, p$phase branches: $&branch_p $&branch_n A, $&share_p $&share_n % of the fold sources, cmfb $&v(xota.cmfb) V against $&v(ib_ota) V"
    if branch_p < branch_least
      let branch_least = branch_p
    end
    if branch_n < branch_least
      let branch_least = branch_n
    end
    if share_p < share_least
      let share_least = share_p
    end
    if share_n < share_least
      let share_least = share_n
    end

    * differential loop at the summing nodes
    alter vprobe_p acmag = 0.5
    alter vprobe_n acmag = 0.5
    alter vprobe_n acphase = 180
    ac dec 20 100 1g
    let tv = -(v(sump) - v(sumn))/(v(ota_inn) - v(ota_inp))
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
    let pm = 180 + dm_phase
    echo "state $state, p$phase differential: gain $&dm_gain_db dB, crossing $&dm_crossing Hz, margin $&pm deg"
    if $phase = 1
      wrdata ota_loop_state{$state}.txt loop_db loop_deg
    end
    if pm < worst
      let worst = pm
    end
    if $phase = 1
      if $state = 0
        set gain_hold0 = "$&dm_gain_db"
      end
      if $state = 1
        set gain_hold1 = "$&dm_gain_db"
      end
      if $state = 3
        set gain_hold3 = "$&dm_gain_db"
      end
    end

    * common-mode loop at the CMFB sense pins
    alter vprobe_cp acmag = 0.5
    alter vprobe_cn acmag = 0.5
    ac dec 20 100 1g
    let tvc = -(v(outp) + v(outn))/(v(sensep) + v(sensen))
    set voltage_plot = $curplot
    alter vprobe_cp acmag = 0
    alter vprobe_cn acmag = 0
    alter iprobe_cp acmag = 0.5
    alter iprobe_cn acmag = 0.5
    ac dec 20 100 1g
    let sum = i(vprobe_cp) + i(vprobe_cn)
    let tic = -(1 + sum)/sum
    let loop_cm = ({$voltage_plot}.tvc*tic - 1)/({$voltage_plot}.tvc + tic + 2)
    alter iprobe_cp acmag = 0
    alter iprobe_cn acmag = 0
    let loop_cm_db = db(loop_cm)
    let loop_cm_deg = 180/pi*cph(loop_cm)
    meas ac cm_gain_db find loop_cm_db at=1k
    meas ac cm_crossing when loop_cm_db=0
    meas ac cm_phase find loop_cm_deg when loop_cm_db=0
    let pm = 180 + cm_phase
    echo "state $state, p$phase common mode: gain $&cm_gain_db dB, crossing $&cm_crossing Hz, margin $&pm deg"
    if pm < worst
      let worst = pm
    end
  end
end

let pm_deg = worst
print pm_deg
let gain_hold0_db = $gain_hold0
let gain_hold1_db = $gain_hold1
let gain_hold3_db = $gain_hold3
print gain_hold0_db gain_hold1_db gain_hold3_db
* loop gain at +-0.6 V per side against +-0.2 V
let gain_change_pct = 100*(1 - 10^((gain_hold3_db - gain_hold1_db)/20))
print gain_change_pct
let branch_ua = 1e6*branch_least
let branch_share_pct = share_least
print branch_ua branch_share_pct
.endc
.end
