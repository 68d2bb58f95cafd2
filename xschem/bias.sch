v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p_vss lab=vss}
C {opin.sym} -400 -520 0 0 {name=p_ib_ota_a lab=ib_ota_a}
C {opin.sym} -400 -480 0 0 {name=p_ib_ota_b lab=ib_ota_b}
C {opin.sym} -400 -440 0 0 {name=p_ib_opamp lab=ib_opamp}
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
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=72.5e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 2 0 {name=l9 sig_type=std_logic lab=rs}
C {lab_pin.sym} 0 30 2 0 {name=l10 sig_type=std_logic lab=vss}
T {sets 10 uA at tt} 140 -20 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1180 -400 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 -370 2 0 {name=l33 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 -400 2 0 {name=l34 sig_type=std_logic lab=vdd}
T {weak pull-up, 0.6 to 1.5 uA} 1340 -420 0 0 0.2 0.2 {}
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
