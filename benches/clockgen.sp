Ashfir clock generator driving both OTAs' CMFB switches: non-overlap gap and phase levels
.param vdd=3.3 vddd=1.2
.csparam vdd_value = {vdd}
.options klu

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100
cvcm vcm 0 100p
xbias vdd 0 0 vdd ib_ota_a ib_ota_b ib_opamp clamp_open clamp_b_open bias
xspare ib_opamp ib_opamp 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* CLOCK AT 1280 KHZ THROUGH 1 KOHM
vclk clk_source 0 pulse(0 {vddd} 100n 2n 2n 388.625n 781.25n)
rclk clk_source clk 1k

* pd and vddd_off low
xclock vdd 0 vddd clk 0 p1 p1b p2 p2b 0 clockgen

* PHASE LOADS: THE CMFB SWITCHES OF BOTH OTAS
* Each OTA sits in unity gain, as its bank does in reset.
xota_a vdd 0 ib_ota_a vcm p1 p1b p2 p2b ota_a_n ota_a_p ota_a_p ota_a_n ota_a_p ota_a_n 0 vdd ota
xota_b vdd 0 ib_ota_b vcm p1 p1b p2 p2b ota_b_n ota_b_p ota_b_p ota_b_n ota_b_p ota_b_n 0 vdd ota

* CMFB LEVEL AT DC
* The switched-capacitor CMFB node holds its level only by charge. The control script sets it
* where the outputs sit at vcm, and the clocked loop then holds it. Each 1 GH choke gives the
* node its level at DC, where 1 Gohm alone left gmin stepping unsolved at ss_cold and the
* transient fallback returned it unsettled. In the run only the 1 Gohm is seen.
vcmfb_level cmfb_level 0 0.8
rcmfb_level_a cmfb_level xota_a.cmfb 1g
lcmfb_level_a cmfb_level xota_a.cmfb 1g
rcmfb_level_b cmfb_level xota_b.cmfb 1g
lcmfb_level_b cmfb_level xota_b.cmfb 1g

.control
set num_threads=1

* CMFB level by bisection, with clk low as at the start of the run
let low = 0
let high = vdd_value
repeat 20
  let level = (low + high)/2
  alter vcmfb_level dc = level
  op
  if (v(ota_a_p) + v(ota_a_n))/2 > 1.65
    let low = level
  else
    let high = level
  end
end
alter vcmfb_level dc = level

* Six clock periods. A generator that moves its phases at rising edges only takes two
* periods for a full cycle, so the window after the first period holds at least two of each
* phase change.
save v(p1) v(p1b) v(p2) v(p2b)
tran 0.1n 4.8875u 0 1n
let low_level = 0.1*vdd_value
let high_level = 0.9*vdd_value
let start = 881.25e-9
set lost = 0
set gap = 1e30

* GAPS AT EACH PHASE CHANGE
* A phase is off once it is below 10% of vdd and its complement above 90%. The next phase is
* on once it leaves 10%, or its complement leaves 90%. Each search for the next phase starts
* 200 ns before the old one ends, so an overlap shows as a negative gap.
foreach change 1 2
  foreach occurrence 1 2
    if $change = 1
      let off_falls = -1
      meas tran off_falls when v(p1)=low_level fall=$occurrence from=start
      let from_time = max(off_falls - 200e-9, 0)
      let off_rises = -1
      let on_rises = -1
      let on_falls = -1
      meas tran off_rises when v(p1b)=high_level rise=1 from=from_time
      meas tran on_rises when v(p2)=low_level rise=1 from=from_time
      meas tran on_falls when v(p2b)=high_level fall=1 from=from_time
    else
      let off_falls = -1
      meas tran off_falls when v(p2)=low_level fall=$occurrence from=start
      let from_time = max(off_falls - 200e-9, 0)
      let off_rises = -1
      let on_rises = -1
      let on_falls = -1
      meas tran off_rises when v(p2b)=high_level rise=1 from=from_time
      meas tran on_rises when v(p1)=low_level rise=1 from=from_time
      meas tran on_falls when v(p1b)=high_level fall=1 from=from_time
    end
    let missing = (off_falls lt 0) + (off_rises lt 0) + (on_rises lt 0) + (on_falls lt 0)
    let lost_now = $lost + missing
    set lost = "$&lost_now"
    let gap_now = 1e9*(min(on_rises, on_falls) - max(off_falls, off_rises))
    echo "phase change $change, occurrence $occurrence: gap $&gap_now ns"
    if gap_now < $gap
      set gap = "$&gap_now"
    end
  end
end

* RAIL LEVELS
* Every phase line must come within 1% of both rails after the first period.
let rails = 1
foreach line p1 p1b p2 p2b
  let top = -1
  let bottom = -1
  meas tran top max v($line) from=start
  meas tran bottom min v($line) from=start
  echo "$line spans $&bottom V to $&top V"
  if top lt 0
    set lost = 1
  end
  if top lt 0.99*vdd_value
    let rails = 0
  end
  if bottom gt 0.01*vdd_value
    let rails = 0
  end
end

* A change that the run does not show leaves no figure, so a missing edge voids the run.
if $lost > 0
  echo "error: $lost phase edges were not found"
else
  let gap_ns = $gap
  let phases_at_rails = rails
  print gap_ns phases_at_rails
end
.endc
.end
