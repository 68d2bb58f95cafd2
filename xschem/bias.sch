v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p_pd lab=pd}
C {ipin.sym} -400 -500 0 0 {name=p_pd_b lab=pd_b}
C {opin.sym} -400 -520 0 0 {name=p_ib_ota_a lab=ib_ota_a}
C {opin.sym} -400 -480 0 0 {name=p_ib_ota_b lab=ib_ota_b}
C {opin.sym} -400 -440 0 0 {name=p_ib_opamp lab=ib_opamp}
C {opin.sym} -400 -400 0 0 {name=p_clamp lab=clamp}
C {opin.sym} -400 -360 0 0 {name=p_clamp_b lab=clamp_b}
T {CORE} -100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -430 2 0 {name=l1 sig_type=std_logic lab=vn}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 -370 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 2 0 {name=l4 sig_type=std_logic lab=vss}
T {long L against mismatch} 140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.08p ad=2.72p ps=26.04u pd=17.36u}
C {lab_pin.sym} 20 -230 2 0 {name=l5 sig_type=std_logic lab=vp}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=vn}
C {lab_pin.sym} 20 -170 2 0 {name=l7 sig_type=std_logic lab=rs}
C {lab_pin.sym} 20 -200 2 0 {name=l8 sig_type=std_logic lab=vss}
T {four times M1} 140 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=36.25e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 2 0 {name=l9 sig_type=std_logic lab=rs}
C {lab_pin.sym} 0 30 2 0 {name=l10 sig_type=std_logic lab=rtc}
T {with R2, sets 10 uA at tt} 140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=R2 w=0.5e-6 l=68.5e-6 model=rsil body=vss b=9 m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 2 0 {name=l90 sig_type=std_logic lab=rtc}
C {lab_pin.sym} 0 230 2 0 {name=l91 sig_type=std_logic lab=vss}
T {half of the 18.7k in rsil, whose +3100 ppm/K takes back part of the core's rise with temperature} 140 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -400 0 0 {name=M3 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 420 -430 2 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l12 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 -370 2 0 {name=l13 sig_type=std_logic lab=vn}
C {lab_pin.sym} 420 -400 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=M4 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 420 -230 2 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l16 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 -170 2 0 {name=l17 sig_type=std_logic lab=vp}
C {lab_pin.sym} 420 -200 2 0 {name=l18 sig_type=std_logic lab=vdd}
T {long against supply drift} 540 -220 0 0 0.2 0.2 {}
T {OUTPUTS} 700 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -400 0 0 {name=M5 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 820 -430 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l20 sig_type=std_logic lab=vp}
C {lab_pin.sym} 820 -370 2 0 {name=l21 sig_type=std_logic lab=ib_ota_a}
C {lab_pin.sym} 820 -400 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=M6 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 820 -230 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l24 sig_type=std_logic lab=vp}
C {lab_pin.sym} 820 -170 2 0 {name=l25 sig_type=std_logic lab=ib_ota_b}
C {lab_pin.sym} 820 -200 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M7 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 820 -30 2 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l28 sig_type=std_logic lab=vp}
C {lab_pin.sym} 820 30 2 0 {name=l29 sig_type=std_logic lab=ib_opamp}
C {lab_pin.sym} 820 0 2 0 {name=l30 sig_type=std_logic lab=vdd}
T {START-UP} 1100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M8 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1220 -430 2 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l32 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 -370 2 0 {name=l33 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 -400 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {weak pull-up, 0.6 to 1.5 uA, off in power-down} 1340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 -230 2 0 {name=l35 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1180 -200 0 0 {name=l36 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 -170 2 0 {name=l37 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -200 2 0 {name=l38 sig_type=std_logic lab=vss}
T {holds kick low once the core runs} 1340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=M10 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1220 -30 2 0 {name=l39 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1180 0 0 0 {name=l40 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 30 2 0 {name=l41 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1220 0 2 0 {name=l42 sig_type=std_logic lab=vss}
T {pulls vp down, lifts vn} 1340 -20 0 0 0.2 0.2 {}
T {POWER-DOWN} 1700 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -400 0 0 {name=M11 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 -430 2 0 {name=lpd1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=lpd2 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 1820 -370 2 0 {name=lpd3 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1820 -400 2 0 {name=lpd4 sig_type=std_logic lab=vdd}
T {vp to vdd, outputs and M3 off} 1940 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=M12 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 -230 2 0 {name=lpd5 sig_type=std_logic lab=vn}
C {lab_pin.sym} 1780 -200 0 0 {name=lpd6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 -170 2 0 {name=lpd7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -200 2 0 {name=lpd8 sig_type=std_logic lab=vss}
T {vn to vss, M2 off} 1940 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=M13 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 -30 2 0 {name=lpd9 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1780 0 0 0 {name=lpd10 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 30 2 0 {name=lpd11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 0 2 0 {name=lpd12 sig_type=std_logic lab=vss}
T {kick low, so M10 cannot fight M11} 1940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -400 0 0 {name=M14 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 -430 2 0 {name=lpd13 sig_type=std_logic lab=ib_ota_a}
C {lab_pin.sym} 2280 -400 0 0 {name=lpd14 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2320 -370 2 0 {name=lpd15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -400 2 0 {name=lpd16 sig_type=std_logic lab=vss}
T {each output to 0 V, so every mirror in its consumer is off} 2440 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -200 0 0 {name=M15 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 -230 2 0 {name=lpd17 sig_type=std_logic lab=ib_ota_b}
C {lab_pin.sym} 2280 -200 0 0 {name=lpd18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2320 -170 2 0 {name=lpd19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 -200 2 0 {name=lpd20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=M16 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 -30 2 0 {name=lpd21 sig_type=std_logic lab=ib_opamp}
C {lab_pin.sym} 2280 0 0 0 {name=lpd22 sig_type=std_logic lab=pd}
C {lab_pin.sym} 2320 30 2 0 {name=lpd23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 0 2 0 {name=lpd24 sig_type=std_logic lab=vss}
T {CLAMP RELEASE} 1700 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 400 0 0 {name=M17 l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1820 370 2 0 {name=lpd25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1780 400 0 0 {name=lpd26 sig_type=std_logic lab=vp}
C {lab_pin.sym} 1820 430 2 0 {name=lpd27 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1820 400 2 0 {name=lpd28 sig_type=std_logic lab=vdd}
T {1/16 of M4, charges C1 only once the core runs; at 1 um wide its load on vp slowed the start-up} 1940 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1820 570 2 0 {name=lpd29 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1780 600 0 0 {name=lpd30 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1820 630 2 0 {name=lpd31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 2 0 {name=lpd32 sig_type=std_logic lab=vss}
T {empties C1 in nanoseconds when pd rises} 1940 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C1 model=cap_cmim w=14u l=14u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 770 2 0 {name=lpd33 sig_type=std_logic lab=timer}
C {lab_pin.sym} 1800 830 2 0 {name=lpd34 sig_type=std_logic lab=vss}
T {0.3 pF: clamp falls about 0.7 us after the core runs and M27 lets go} 1940 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 400 0 0 {name=M19 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 370 2 0 {name=lpd35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 400 0 0 {name=lpd36 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2320 430 2 0 {name=lpd37 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2320 400 2 0 {name=lpd38 sig_type=std_logic lab=vdd}
T {long, for the slow ramp on timer} 2440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 600 0 0 {name=M20 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 570 2 0 {name=lpd39 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2280 600 0 0 {name=lpd40 sig_type=std_logic lab=timer}
C {lab_pin.sym} 2320 630 2 0 {name=lpd41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 600 2 0 {name=lpd42 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 800 0 0 {name=M21 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2320 770 2 0 {name=lpd43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2280 800 0 0 {name=lpd44 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2320 830 2 0 {name=lpd45 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 2320 800 2 0 {name=lpd46 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1000 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 970 2 0 {name=lpd47 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 2280 1000 0 0 {name=lpd48 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2320 1030 2 0 {name=lpd49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2320 1000 2 0 {name=lpd50 sig_type=std_logic lab=vss}
T {SUPPLY CHECK} 2900 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 400 0 0 {name=M23 l=6u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 370 2 0 {name=lsc1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 400 0 0 {name=lsc2 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3020 430 2 0 {name=lsc3 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3020 400 2 0 {name=lsc4 sig_type=std_logic lab=vdd}
T {diode; 6 um long puts the release at 2.3 to 2.4 V of vdd, 4 um gave 2.1 V and 12 um 2.9 V} 3140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 800 0 0 {name=M24 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3020 770 2 0 {name=lsc9 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2980 800 0 0 {name=lsc10 sig_type=std_logic lab=vn}
C {lab_pin.sym} 3020 830 2 0 {name=lsc11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3020 800 2 0 {name=lsc12 sig_type=std_logic lab=vss}
T {1/8 of M1, about 1.2 uA; holds sense low until vdd can carry it through M23} 3140 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 400 0 0 {name=M25 l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3520 370 2 0 {name=lsc13 sig_type=std_logic lab=low_supply}
C {lab_pin.sym} 3480 400 0 0 {name=lsc14 sig_type=std_logic lab=sense}
C {lab_pin.sym} 3520 430 2 0 {name=lsc15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 400 2 0 {name=lsc16 sig_type=std_logic lab=vss}
T {trips at an NMOS threshold on sense; short, so it wins over M26 at once} 3640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3500 600 0 0 {name=M26 l=50u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3520 570 2 0 {name=lsc17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3480 600 0 0 {name=lsc18 sig_type=std_logic lab=pd}
C {lab_pin.sym} 3520 630 2 0 {name=lsc19 sig_type=std_logic lab=low_supply}
C {lab_pin.sym} 3520 600 2 0 {name=lsc20 sig_type=std_logic lab=vdd}
T {weak pull-up as M8, on before the core runs and off in power-down} 3640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 800 0 0 {name=M27 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 3520 770 2 0 {name=lsc21 sig_type=std_logic lab=timer}
C {lab_pin.sym} 3480 800 0 0 {name=lsc22 sig_type=std_logic lab=low_supply}
C {lab_pin.sym} 3520 830 2 0 {name=lsc23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3520 800 2 0 {name=lsc24 sig_type=std_logic lab=vss}
T {minimum, holds C1 empty against the 0.6 uA of M17} 3640 780 0 0 0.2 0.2 {}
