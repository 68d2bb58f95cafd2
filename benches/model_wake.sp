Ashfir wake from power-down, bias, OTA and op-amp with the clock running, for the real-number model
.param vdd=3.3 vddd=1.2
.include ../spice/filter.sp

.options klu

* SUPPLIES AND REFERENCE
vvdd vdd 0 {vdd}
vvddd vddd 0 {vddd}
vvcm vcm_source 0 1.65
rvcm vcm_source vcm 100
cvcm vcm 0 100p

* CLOCK AND POWER-DOWN
* pd is high at the operating point, so the run starts from the off state with nothing
* preset, and it falls at 2 us.
vclk clk_source 0 pulse(0 {vddd} 0 2n 2n 388.625n 781.25n)
rclk clk_source clk 1k
vpd pd_source 0 pwl(0 {vddd} 2u {vddd} 2.002u 0)
rpd pd_source pd 1k
xshift_pd vdd 0 vddd pd pd_hv pd_hv_b 0 levelshift
xclock vdd 0 vddd clk pd p1 p1b p2 p2b 0 clockgen

* BLOCKS
* Bank b's OTA is left out, so its bias output feeds a diode as the OTA's M1 would.
xbias vdd 0 pd_hv pd_hv_b ib_ota_a ib_ota_b ib_opamp clamp clamp_b bias
xspare ib_ota_b ib_ota_b 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
vmeter_ota ib_ota_a load_ota 0
vmeter_opamp ib_opamp load_opamp 0
xota vdd 0 load_ota vcm p1 p1b p2 p2b ota_n ota_p ota_p ota_n ota_p ota_n clamp clamp_b ota
xfilter vdd 0 load_opamp vcm vcm vcm vcm vcm outp outn pd_hv_b clamp clamp_b filter
rload outp outn 10k
cload outp outn 20p

.control
set num_threads=1
save vmeter_ota#branch vmeter_opamp#branch v(ota_p) v(ota_n) v(outp) v(outn)
tran 2n 25u 0 10n
let ib_ota = vmeter_ota#branch
let ib_opamp = vmeter_opamp#branch
let cm_ota = (v(ota_p) + v(ota_n)) / 2
let cm_opamp = (v(outp) + v(outn)) / 2

* SETTLED VALUES
* Samples sit 20 ns before rising clk edges, where the CMFB's switching has settled. The
* last one, 32 steps in, gives the settled values.
let period = 781.25e-9
let release = 2e-6
let sample = 32 * period - 20e-9
meas tran ib_ota_end find ib_ota at=$&sample
meas tran ib_opamp_end find ib_opamp at=$&sample
meas tran cm_ota_end find cm_ota at=$&sample
meas tran cm_opamp_end find cm_opamp at=$&sample

* WAKE TIME
* from pd falling to the first sample after which every current stays within 1% and every
* common mode within 1 mV of its settled value
let sample = 3 * period - 20e-9
let settled = sample
while sample < 32 * period
  meas tran ib_ota_now find ib_ota at=$&sample
  meas tran ib_opamp_now find ib_opamp at=$&sample
  meas tran cm_ota_now find cm_ota at=$&sample
  meas tran cm_opamp_now find cm_opamp at=$&sample
  let far = 0
  if abs(ib_ota_now - ib_ota_end) > 0.01 * abs(ib_ota_end)
    let far = 1
  end
  if abs(ib_opamp_now - ib_opamp_end) > 0.01 * abs(ib_opamp_end)
    let far = 1
  end
  if abs(cm_ota_now - cm_ota_end) > 1e-3
    let far = 1
  end
  if abs(cm_opamp_now - cm_opamp_end) > 1e-3
    let far = 1
  end
  if far > 0
    let settled = sample + period
  end
  let sample = sample + period
end
* A wake that ends in the last 8 samples is not shown to hold, so no figure is printed.
if settled < 24 * period
  let wake_us = (settled - release) * 1e6
  print wake_us
else
  echo "no settling: a sample after 24 steps is still off its settled value"
end
rusage time traniter tranpoints
.endc
.end
