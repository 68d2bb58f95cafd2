Ashfir capacitor array alone: charge of each bottom-plate step into its held summing node
.param vdd=3.3

* SUPPLIES AND REFERENCES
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

* STATIC CONTROLS THROUGH 1 KOHM
* The reset stays open. Bus p sits on refp and bus n on refn, so side p steps up by 0.5 V and side n down.
vrst rst_source 0 0
rrst rst_source rst 1k
vrstb rstb_source 0 {vdd}
rrstb rstb_source rstb 1k
vsgn sgn_source 0 0
rsgn sgn_source sgn 1k
vsgnb sgnb_source 0 {vdd}
rsgnb sgnb_source sgnb 1k

* NODE STEPS
* Node k leaves vcm at 200 ns + k * 800 ns, break before make, and returns 400 ns later.
vcon0 con0_source 0 pwl(0 {vdd} 200n {vdd} 202n 0 610n 0 612n {vdd})
rcon0 con0_source con0 1k
vbon0 bon0_source 0 pwl(0 0 210n 0 212n {vdd} 600n {vdd} 602n 0)
rbon0 bon0_source bon0 1k
vbonb0 bonb0_source 0 pwl(0 {vdd} 210n {vdd} 212n 0 600n 0 602n {vdd})
rbonb0 bonb0_source bonb0 1k
vcon1 con1_source 0 pwl(0 {vdd} 1000n {vdd} 1002n 0 1410n 0 1412n {vdd})
rcon1 con1_source con1 1k
vbon1 bon1_source 0 pwl(0 0 1010n 0 1012n {vdd} 1400n {vdd} 1402n 0)
rbon1 bon1_source bon1 1k
vbonb1 bonb1_source 0 pwl(0 {vdd} 1010n {vdd} 1012n 0 1400n 0 1402n {vdd})
rbonb1 bonb1_source bonb1 1k
vcon2 con2_source 0 pwl(0 {vdd} 1800n {vdd} 1802n 0 2210n 0 2212n {vdd})
rcon2 con2_source con2 1k
vbon2 bon2_source 0 pwl(0 0 1810n 0 1812n {vdd} 2200n {vdd} 2202n 0)
rbon2 bon2_source bon2 1k
vbonb2 bonb2_source 0 pwl(0 {vdd} 1810n {vdd} 1812n 0 2200n 0 2202n {vdd})
rbonb2 bonb2_source bonb2 1k
vcon3 con3_source 0 pwl(0 {vdd} 2600n {vdd} 2602n 0 3010n 0 3012n {vdd})
rcon3 con3_source con3 1k
vbon3 bon3_source 0 pwl(0 0 2610n 0 2612n {vdd} 3000n {vdd} 3002n 0)
rbon3 bon3_source bon3 1k
vbonb3 bonb3_source 0 pwl(0 {vdd} 2610n {vdd} 2612n 0 3000n 0 3002n {vdd})
rbonb3 bonb3_source bonb3 1k
vcon4 con4_source 0 pwl(0 {vdd} 3400n {vdd} 3402n 0 3810n 0 3812n {vdd})
rcon4 con4_source con4 1k
vbon4 bon4_source 0 pwl(0 0 3410n 0 3412n {vdd} 3800n {vdd} 3802n 0)
rbon4 bon4_source bon4 1k
vbonb4 bonb4_source 0 pwl(0 {vdd} 3410n {vdd} 3412n 0 3800n 0 3802n {vdd})
rbonb4 bonb4_source bonb4 1k
vcon5 con5_source 0 pwl(0 {vdd} 4200n {vdd} 4202n 0 4610n 0 4612n {vdd})
rcon5 con5_source con5 1k
vbon5 bon5_source 0 pwl(0 0 4210n 0 4212n {vdd} 4600n {vdd} 4602n 0)
rbon5 bon5_source bon5 1k
vbonb5 bonb5_source 0 pwl(0 {vdd} 4210n {vdd} 4212n 0 4600n 0 4602n {vdd})
rbonb5 bonb5_source bonb5 1k
vcon6 con6_source 0 pwl(0 {vdd} 5000n {vdd} 5002n 0 5410n 0 5412n {vdd})
rcon6 con6_source con6 1k
vbon6 bon6_source 0 pwl(0 0 5010n 0 5012n {vdd} 5400n {vdd} 5402n 0)
rbon6 bon6_source bon6 1k
vbonb6 bonb6_source 0 pwl(0 {vdd} 5010n {vdd} 5012n 0 5400n 0 5402n {vdd})
rbonb6 bonb6_source bonb6 1k
vcon7 con7_source 0 pwl(0 {vdd} 5800n {vdd} 5802n 0 6210n 0 6212n {vdd})
rcon7 con7_source con7 1k
vbon7 bon7_source 0 pwl(0 0 5810n 0 5812n {vdd} 6200n {vdd} 6202n 0)
rbon7 bon7_source bon7 1k
vbonb7 bonb7_source 0 pwl(0 {vdd} 5810n {vdd} 5812n 0 6200n 0 6202n {vdd})
rbonb7 bonb7_source bonb7 1k
vcon8 con8_source 0 pwl(0 {vdd} 6600n {vdd} 6602n 0 7010n 0 7012n {vdd})
rcon8 con8_source con8 1k
vbon8 bon8_source 0 pwl(0 0 6610n 0 6612n {vdd} 7000n {vdd} 7002n 0)
rbon8 bon8_source bon8 1k
vbonb8 bonb8_source 0 pwl(0 {vdd} 6610n {vdd} 6612n 0 7000n 0 7002n {vdd})
rbonb8 bonb8_source bonb8 1k
vcon9 con9_source 0 pwl(0 {vdd} 7400n {vdd} 7402n 0 7810n 0 7812n {vdd})
rcon9 con9_source con9 1k
vbon9 bon9_source 0 pwl(0 0 7410n 0 7412n {vdd} 7800n {vdd} 7802n 0)
rbon9 bon9_source bon9 1k
vbonb9 bonb9_source 0 pwl(0 {vdd} 7410n {vdd} 7412n 0 7800n 0 7802n {vdd})
rbonb9 bonb9_source bonb9 1k
vcon10 con10_source 0 pwl(0 {vdd} 8200n {vdd} 8202n 0 8610n 0 8612n {vdd})
rcon10 con10_source con10 1k
vbon10 bon10_source 0 pwl(0 0 8210n 0 8212n {vdd} 8600n {vdd} 8602n 0)
rbon10 bon10_source bon10 1k
vbonb10 bonb10_source 0 pwl(0 {vdd} 8210n {vdd} 8212n 0 8600n 0 8602n {vdd})
rbonb10 bonb10_source bonb10 1k
vcon11 con11_source 0 pwl(0 {vdd} 9000n {vdd} 9002n 0 9410n 0 9412n {vdd})
rcon11 con11_source con11 1k
vbon11 bon11_source 0 pwl(0 0 9010n 0 9012n {vdd} 9400n {vdd} 9402n 0)
rbon11 bon11_source bon11 1k
vbonb11 bonb11_source 0 pwl(0 {vdd} 9010n {vdd} 9012n 0 9400n 0 9402n {vdd})
rbonb11 bonb11_source bonb11 1k
vcon12 con12_source 0 pwl(0 {vdd} 9800n {vdd} 9802n 0 10210n 0 10212n {vdd})
rcon12 con12_source con12 1k
vbon12 bon12_source 0 pwl(0 0 9810n 0 9812n {vdd} 10200n {vdd} 10202n 0)
rbon12 bon12_source bon12 1k
vbonb12 bonb12_source 0 pwl(0 {vdd} 9810n {vdd} 9812n 0 10200n 0 10202n {vdd})
rbonb12 bonb12_source bonb12 1k
vcon13 con13_source 0 pwl(0 {vdd} 10600n {vdd} 10602n 0 11010n 0 11012n {vdd})
rcon13 con13_source con13 1k
vbon13 bon13_source 0 pwl(0 0 10610n 0 10612n {vdd} 11000n {vdd} 11002n 0)
rbon13 bon13_source bon13 1k
vbonb13 bonb13_source 0 pwl(0 {vdd} 10610n {vdd} 10612n 0 11000n 0 11002n {vdd})
rbonb13 bonb13_source bonb13 1k
vcon14 con14_source 0 pwl(0 {vdd} 11400n {vdd} 11402n 0 11810n 0 11812n {vdd})
rcon14 con14_source con14 1k
vbon14 bon14_source 0 pwl(0 0 11410n 0 11412n {vdd} 11800n {vdd} 11802n 0)
rbon14 bon14_source bon14 1k
vbonb14 bonb14_source 0 pwl(0 {vdd} 11410n {vdd} 11412n 0 11800n 0 11802n {vdd})
rbonb14 bonb14_source bonb14 1k
vcon15 con15_source 0 pwl(0 {vdd} 12200n {vdd} 12202n 0 12610n 0 12612n {vdd})
rcon15 con15_source con15 1k
vbon15 bon15_source 0 pwl(0 0 12210n 0 12212n {vdd} 12600n {vdd} 12602n 0)
rbon15 bon15_source bon15 1k
vbonb15 bonb15_source 0 pwl(0 {vdd} 12210n {vdd} 12212n 0 12600n 0 12602n {vdd})
rbonb15 bonb15_source bonb15 1k

* ARRAY WITH ITS SUMMING NODES AND OUTPUTS HELD
* Each summing node sits at vcm on an ideal source, which stands for the amplifier's virtual
* ground. A copy of its current charges 1 pF, so v(qp) and v(qn) read the charge in 1 pC per volt.
* The outputs step by 0.5 V at 13 us, once every node is back at vcm, to measure Cf.
xarray vdd 0 vcm refp refn sump sumn outp outn rst rstb sgn sgnb
+ bon0 bon1 bon2 bon3 bon4 bon5 bon6 bon7 bon8 bon9 bon10 bon11 bon12 bon13 bon14 bon15
+ bonb0 bonb1 bonb2 bonb3 bonb4 bonb5 bonb6 bonb7 bonb8 bonb9 bonb10 bonb11 bonb12 bonb13 bonb14 bonb15
+ con0 con1 con2 con3 con4 con5 con6 con7 con8 con9 con10 con11 con12 con13 con14 con15
+ array
vsump sump 0 1.65
vsumn sumn 0 1.65
voutp outp 0 pwl(0 1.65 13u 1.65 13.002u 2.15)
voutn outn 0 pwl(0 1.65 13u 1.65 13.002u 1.15)
fqp 0 qp vsump 1
cqp qp 0 1p
rqp qp 0 1e12
fqn 0 qn vsumn 1
cqn qn 0 1p
rqn qn 0 1e12

.control
set num_threads=1
save v(qp) v(qn)
tran 1n 13.6u 0 20n
linearize v(qp) v(qn)

* STEP CHARGES
* Each step is read 5 ns before it starts and 5 ns before its node returns, on the 1 ns grid.
let charge_p = vector(16)
let charge_n = vector(16)
let units = vector(16)
let k = 0
while k < 16
  let before = 195 + 800 * k
  let after = 595 + 800 * k
  let charge_p[k] = v(qp)[after] - v(qp)[before]
  let charge_n[k] = v(qn)[after] - v(qn)[before]
  let units[k] = 1 + (k gt 7)
  let k = k + 1
end
let cf_p = v(qp)[13500] - v(qp)[12995]
let cf_n = v(qn)[13500] - v(qn)[12995]

* FIGURES
* A unit is a step's charge over its count of units, the mean unit a side's charge over 24,
* and the share of one Cf unit that side's Cf charge over 20.
let mean_p = mean(charge_p) * 16 / 24
let mean_n = mean(charge_n) * 16 / 24
let error_p = abs(charge_p / units / mean_p - 1)
let error_n = abs(charge_n / units / mean_n - 1)
let step_error_pct = 100 * max(vecmax(error_p), vecmax(error_n))
let ratio_error_pct = 100 * max(abs(mean_p / (cf_p / 20) - 1), abs(mean_n / (cf_n / 20) - 1))
let unit_charge_fc = 500 * (mean_p - mean_n)
let cf_charge_fc = 500 * (cf_p - cf_n)
let points = length(v(qp))

* A run that stopped short, or a side whose steps have the wrong sign, leaves no figure.
if points < 13601
  echo "error: the run ended at point $&points of 13601"
else
  if vecmin(charge_p) <= 0 or vecmax(charge_n) >= 0 or cf_p <= 0 or cf_n >= 0
    echo "error: a step moved its summing node's charge the wrong way"
  else
    print charge_p charge_n
    print step_error_pct ratio_error_pct unit_charge_fc cf_charge_fc
  end
end
.endc
.end
