Ashfir unit driver and reset level shifter driving their bank's array: delay and break-before-make
.param vdd=3.3 vddd=1.2
.csparam vdd_value = {vdd}
.csparam vddd_value = {vddd}
.options klu

* SUPPLIES, REFERENCES AND BIAS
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
xbias vdd 0 0 vdd ib_ota ib_spare ib_opamp clamp_open clamp_b_open bias
xspare ib_spare ib_spare 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xspare_opamp ib_opamp ib_opamp 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* LOGIC INPUTS THROUGH 1 KOHM, 2 NS EDGES
* The reset opens at 100 ns, node 8 moves out at 300 ns and back at 700 ns, and the reset
* closes again at 900 ns.
vsel sel_source 0 pwl(0 0 300n 0 302n {vddd} 700n {vddd} 702n 0)
rsel sel_source sel 1k
vrst rst_source 0 pwl(0 {vddd} 100n {vddd} 102n 0 900n 0 902n {vddd})
rrst rst_source rst 1k

* DRIVERS UNDER TEST, VDDD_OFF LOW
xdrive vdd 0 vddd sel bon bonb con 0 unitdrive
xshift vdd 0 vddd rst reset reset_b 0 levelshift

* STATIC CONTROLS THROUGH 1 KOHM
* Every other node stays at vcm, the sign is positive and the CMFB clocks sit in p1.
vidle_bon idle_bon_source 0 0
ridle_bon idle_bon_source idle_bon 1k
vidle_bonb idle_bonb_source 0 {vdd}
ridle_bonb idle_bonb_source idle_bonb 1k
vidle_con idle_con_source 0 {vdd}
ridle_con idle_con_source idle_con 1k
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

* BANK: ARRAY AND OTA, NODE 8 (TWO UNITS) ON THE UNIT DRIVER
xarray vdd 0 vcm refp refn sump sumn outp outn reset reset_b sgn sgnb
+ idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon idle_bon
+ idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb idle_bonb
+ idle_con idle_con idle_con idle_con idle_con idle_con idle_con idle_con con idle_con idle_con idle_con idle_con idle_con idle_con idle_con
+ array
xota vdd 0 ib_ota vcm p1 p1b p2 p2b sumn sump outp outn outp outn 0 vdd ota

* CMFB LEVEL AT DC
* The switched-capacitor CMFB node holds its level only by charge. The control script sets it
* where the outputs sit at vcm in reset, through 1 Gohm, which holds it over the run.
vcmfb_level cmfb_level 0 0.8
rcmfb_level cmfb_level xota.cmfb 1g

.control
set num_threads=1

* CMFB level by bisection, with the reset closed as at the start of the run
let low = 0
let high = vdd_value
repeat 20
  let level = (low + high)/2
  alter vcmfb_level dc = level
  op
  if (v(outp) + v(outn))/2 > 1.65
    let low = level
  else
    let high = level
  end
end
alter vcmfb_level dc = level

save v(sel) v(rst) v(bon) v(bonb) v(con) v(reset) v(reset_b)
tran 0.05n 1.1u 0 1n
let logic_half = vddd_value/2
let gate_half = vdd_value/2
set lost = 0
set delay = 0

* DELAYS
* Each is taken from the input at vddd/2 to the output at vdd/2.
foreach edge rise fall
  let input_edge = -1
  meas tran input_edge when v(sel)=logic_half $edge=1
  foreach line bon bonb con
    let output_edge = -1
    meas tran output_edge when v($line)=gate_half cross=1 from=input_edge
    let delay_now = 1e9*(output_edge - input_edge)
    let missing = (input_edge lt 0) + (output_edge lt 0)
    let lost_now = $lost + missing
    set lost = "$&lost_now"
    echo "sel $edge to $line: $&delay_now ns"
    if delay_now > $delay
      set delay = "$&delay_now"
    end
  end
  let input_edge = -1
  meas tran input_edge when v(rst)=logic_half $edge=1
  foreach line reset reset_b
    let output_edge = -1
    meas tran output_edge when v($line)=gate_half cross=1 from=input_edge
    let delay_now = 1e9*(output_edge - input_edge)
    let missing = (input_edge lt 0) + (output_edge lt 0)
    let lost_now = $lost + missing
    set lost = "$&lost_now"
    echo "rst $edge to $line: $&delay_now ns"
    if delay_now > $delay
      set delay = "$&delay_now"
    end
  end
end

* BREAK BEFORE MAKE
* A bottom plate sits between refn (1.15 V) and refp (2.15 V), and no switch threshold is
* below 0.7 V at any corner. A gate that is on the conducting side of vcm (1.65 V) is
* therefore counted as conducting, which errs towards overlap.
let vcm_switch_on = v(con) gt 1.65
let bus_switch_on = ((v(bon) gt 1.65) + (v(bonb) lt 1.65)) gt 0
let both_on = vcm_switch_on * bus_switch_on
let overlap = -1
meas tran overlap integ both_on from=50n to=1.1u
let lost_now = $lost + (overlap lt 0)
set lost = "$&lost_now"

* A delay or overlap that a run does not measure leaves no figure, so either voids the run.
if $lost > 0
  echo "error: $lost driver edges or integrals were not found"
else
  let delay_ns = $delay
  let overlap_ns = 1e9*overlap
  print delay_ns overlap_ns
end
.endc
.end
