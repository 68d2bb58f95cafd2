.subckt ashfir vdd vss vddd clk pd sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15 sign_a rst_a sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sign_b rst_b refp refn vcm outp outn

* LOGIC SUPPLY ABSENT
* vddd_off is high while vdd is up and vddd is not. It holds every level shifter in the
* power-down state, because with vddd at 0 no shifter input can pull either side down.
xsense vdd vss vddd vddd_off vdddsense

* POWER-DOWN
* clamp stays high for about 1 us after pd falls, until the bias runs, and holds the OTA
* and op-amp outputs at vcm and each cmfb at its ibias gate meanwhile
xshift_pd vdd vss vddd pd pd_hv pd_hv_b vddd_off levelshift
xbias vdd vss pd_hv pd_hv_b ib_ota_a ib_ota_b ib_opamp clamp clamp_b bias

* CLOCK PHASES, STOPPED IN POWER-DOWN
xclock vdd vss vddd clk pd p1 p1b p2 p2b vddd_off clockgen

* BANKS
xbank_a vdd vss vddd vcm refp refn ib_ota_a p1 p1b p2 p2b sel_a0 sel_a1 sel_a2 sel_a3 sel_a4 sel_a5 sel_a6 sel_a7 sel_a8 sel_a9 sel_a10 sel_a11 sel_a12 sel_a13 sel_a14 sel_a15 sign_a rst_a oa_p oa_n clamp clamp_b vddd_off bank
xbank_b vdd vss vddd vcm refp refn ib_ota_b p1 p1b p2 p2b sel_b0 sel_b1 sel_b2 sel_b3 sel_b4 sel_b5 sel_b6 sel_b7 sel_b8 sel_b9 sel_b10 sel_b11 sel_b12 sel_b13 sel_b14 sel_b15 sign_b rst_b ob_p ob_n clamp clamp_b vddd_off bank

* BANK TO FILTER ROUTING
xwire_oa_p oa_p vss cparasitic c=60f
xwire_oa_n oa_n vss cparasitic c=60f
xwire_ob_p ob_p vss cparasitic c=60f
xwire_ob_n ob_n vss cparasitic c=60f

* FILTER
xfilter vdd vss ib_opamp vcm oa_p oa_n ob_p ob_n outp outn pd_hv_b clamp clamp_b filter
.ends ashfir
