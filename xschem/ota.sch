v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p_ibias lab=ibias}
C {ipin.sym} -400 -480 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -400 -440 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -400 -400 0 0 {name=p_p1b lab=p1b}
C {ipin.sym} -400 -360 0 0 {name=p_p2 lab=p2}
C {ipin.sym} -400 -320 0 0 {name=p_p2b lab=p2b}
C {ipin.sym} -400 -280 0 0 {name=p_inp lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p_inn lab=inn}
C {opin.sym} -400 -200 0 0 {name=p_outp lab=outp}
C {opin.sym} -400 -160 0 0 {name=p_outn lab=outn}
C {ipin.sym} -400 -120 0 0 {name=p_sensep lab=sensep}
C {ipin.sym} -400 -80 0 0 {name=p_sensen lab=sensen}
T {CMFB senses the outputs through its own pins, so a bench can break its loop} -380 -40 0 0 0.2 0.2 {}
T {BIAS} -200 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=M1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 -430 2 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -370 2 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -400 2 0 {name=l4 sig_type=std_logic lab=vss}
T {ibias diode, same density as M16} 140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=M2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 -230 2 0 {name=l5 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -20 -200 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -170 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -200 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M3 l=1u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.76p ad=4.76p ps=28.68u pd=28.68u}
C {lab_pin.sym} 20 -30 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 30 2 0 {name=l11 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {vbp reference, M10 is 16 times} 140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=M4 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 170 2 0 {name=l13 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 230 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=R1 w=0.5e-6 l=84e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 2 0 {name=l17 sig_type=std_logic lab=vbpc_top}
C {lab_pin.sym} 0 430 2 0 {name=l18 sig_type=std_logic lab=vbpc}
T {44k splits the 0.75 V above a +0.6 V output evenly between M10 and M12 at 3.0 V} 140 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=M5 l=1u w=30u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.2p ad=10.2p ps=60.68u pd=60.68u}
C {lab_pin.sym} 20 570 2 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l20 sig_type=std_logic lab=vbpc_top}
C {lab_pin.sym} 20 630 2 0 {name=l21 sig_type=std_logic lab=vbpc_top}
C {lab_pin.sym} 20 600 2 0 {name=l22 sig_type=std_logic lab=vdd}
T {matches M12} 140 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M6 l=1u w=14u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.76p ad=4.76p ps=28.68u pd=28.68u}
C {lab_pin.sym} 20 770 2 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l24 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 830 2 0 {name=l25 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 800 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=R2 w=0.5e-6 l=87e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 2 0 {name=l27 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 0 1030 2 0 {name=l28 sig_type=std_logic lab=vbnc_bot}
T {45k puts the sink drains at 0.45 V} 140 980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=M7 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=3.4p ad=3.4p ps=20.68u pd=20.68u}
C {lab_pin.sym} 20 1170 2 0 {name=l29 sig_type=std_logic lab=vbnc_bot}
C {lab_pin.sym} -20 1200 0 0 {name=l30 sig_type=std_logic lab=vbnc_bot}
C {lab_pin.sym} 20 1230 2 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1200 2 0 {name=l32 sig_type=std_logic lab=vss}
T {matches M14} 140 1180 0 0 0.2 0.2 {}
T {INPUT PAIR} 500 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -400 0 0 {name=M8 l=0.5u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=74.8p ad=68p ps=447.5u pd=406.8u}
C {lab_pin.sym} 620 -430 2 0 {name=l33 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 580 -400 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 -370 2 0 {name=l35 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -400 2 0 {name=l36 sig_type=std_logic lab=vss}
T {weak inversion at 100 uA a side, gm sets the bank output impedance} 740 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -200 0 0 {name=M9 l=0.5u w=400u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=74.8p ad=68p ps=447.5u pd=406.8u}
C {lab_pin.sym} 620 -230 2 0 {name=l37 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 580 -200 0 0 {name=l38 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -170 2 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -200 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M18 l=2u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.4p ad=34p ps=227.5u pd=206.8u}
C {lab_pin.sym} 620 -30 2 0 {name=l41 sig_type=std_logic lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=l42 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 2 0 {name=l44 sig_type=std_logic lab=vss}
T {200 uA tail, 20 times M1} 740 -20 0 0 0.2 0.2 {}
T {FOLDED CASCODE} 1100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -400 0 0 {name=M10 l=1u w=224u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=47.6p ad=38.08p ps=283.4u pd=226.72u}
C {lab_pin.sym} 1220 -430 2 0 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -400 0 0 {name=l46 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -370 2 0 {name=l47 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1220 -400 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {167 uA, 100 to the pair and 40% to the cascode branch} 1340 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=M11 l=1u w=224u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=47.6p ad=38.08p ps=283.4u pd=226.72u}
C {lab_pin.sym} 1220 -230 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1220 -170 2 0 {name=l51 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1220 -200 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M12 l=1u w=264u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=56.1p ad=44.88p ps=333.4u pd=266.72u}
C {lab_pin.sym} 1220 -30 2 0 {name=l53 sig_type=std_logic lab=foldp}
C {lab_pin.sym} 1180 0 0 0 {name=l54 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1220 30 2 0 {name=l55 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1220 0 2 0 {name=l56 sig_type=std_logic lab=vdd}
T {66 uA, wide for drain margin at vcm + 0.6 V and 3.0 V} 1340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 200 0 0 {name=M13 l=1u w=264u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=56.1p ad=44.88p ps=333.4u pd=266.72u}
C {lab_pin.sym} 1220 170 2 0 {name=l57 sig_type=std_logic lab=foldn}
C {lab_pin.sym} 1180 200 0 0 {name=l58 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 1220 230 2 0 {name=l59 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1220 200 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 400 0 0 {name=M14 l=1u w=66u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.96p ad=11.22p ps=90.72u pd=68.04u}
C {lab_pin.sym} 1220 370 2 0 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 400 0 0 {name=l62 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 430 2 0 {name=l63 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1220 400 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=M15 l=1u w=66u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.96p ad=11.22p ps=90.72u pd=68.04u}
C {lab_pin.sym} 1220 570 2 0 {name=l65 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 600 0 0 {name=l66 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 1220 630 2 0 {name=l67 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1220 600 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M16 l=2u w=66u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.96p ad=11.22p ps=90.72u pd=68.04u}
C {lab_pin.sym} 1220 770 2 0 {name=l69 sig_type=std_logic lab=sinkp}
C {lab_pin.sym} 1180 800 0 0 {name=l70 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1220 830 2 0 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 2 0 {name=l72 sig_type=std_logic lab=vss}
T {common-mode control, 6.6 times M1 for the branch current} 1340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1000 0 0 {name=M17 l=2u w=66u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.96p ad=11.22p ps=90.72u pd=68.04u}
C {lab_pin.sym} 1220 970 2 0 {name=l73 sig_type=std_logic lab=sinkn}
C {lab_pin.sym} 1180 1000 0 0 {name=l74 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1220 1030 2 0 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 1000 2 0 {name=l76 sig_type=std_logic lab=vss}
T {COMMON-MODE FEEDBACK} 1700 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -400 0 0 {name=C1 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -430 2 0 {name=l77 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 1800 -370 2 0 {name=l78 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 1800 -200 0 0 {name=C2 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -230 2 0 {name=l79 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 1800 -170 2 0 {name=l80 sig_type=std_logic lab=cmfb}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C3 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 2 0 {name=l81 sig_type=std_logic lab=topp}
C {lab_pin.sym} 1800 30 2 0 {name=l82 sig_type=std_logic lab=botp}
T {charged to vcm - v(ibias) in p1} 1940 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=C4 model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 2 0 {name=l83 sig_type=std_logic lab=topn}
C {lab_pin.sym} 1800 230 2 0 {name=l84 sig_type=std_logic lab=botn}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -400 0 0 {name=M19 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 -430 2 0 {name=l85 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2280 -400 0 0 {name=l86 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2320 -370 2 0 {name=l87 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2320 -400 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -400 0 0 {name=M20 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -430 2 0 {name=l89 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2580 -400 0 0 {name=l90 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2620 -370 2 0 {name=l91 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 -400 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -200 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 -230 2 0 {name=l93 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2280 -200 0 0 {name=l94 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2320 -170 2 0 {name=l95 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 2320 -200 2 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -200 0 0 {name=M22 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -230 2 0 {name=l97 sig_type=std_logic lab=topp}
C {lab_pin.sym} 2580 -200 0 0 {name=l98 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2620 -170 2 0 {name=l99 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 2620 -200 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 0 0 0 {name=M23 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 -30 2 0 {name=l101 sig_type=std_logic lab=topn}
C {lab_pin.sym} 2280 0 0 0 {name=l102 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2320 30 2 0 {name=l103 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2320 0 2 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 0 0 0 {name=M24 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 -30 2 0 {name=l105 sig_type=std_logic lab=topn}
C {lab_pin.sym} 2580 0 0 0 {name=l106 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2620 30 2 0 {name=l107 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2620 0 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 200 0 0 {name=M25 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2320 170 2 0 {name=l109 sig_type=std_logic lab=topn}
C {lab_pin.sym} 2280 200 0 0 {name=l110 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2320 230 2 0 {name=l111 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 2320 200 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 200 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2620 170 2 0 {name=l113 sig_type=std_logic lab=topn}
C {lab_pin.sym} 2580 200 0 0 {name=l114 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2620 230 2 0 {name=l115 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 2620 200 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 0 0 {name=M27 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2320 370 2 0 {name=l117 sig_type=std_logic lab=botp}
C {lab_pin.sym} 2280 400 0 0 {name=l118 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2320 430 2 0 {name=l119 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2320 400 2 0 {name=l120 sig_type=std_logic lab=vss}
T {minimum size, injects onto cmfb} 2440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 600 0 0 {name=M28 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2320 570 2 0 {name=l121 sig_type=std_logic lab=botp}
C {lab_pin.sym} 2280 600 0 0 {name=l122 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2320 630 2 0 {name=l123 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2320 600 2 0 {name=l124 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 800 0 0 {name=M29 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2320 770 2 0 {name=l125 sig_type=std_logic lab=botn}
C {lab_pin.sym} 2280 800 0 0 {name=l126 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2320 830 2 0 {name=l127 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 2320 800 2 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 1000 0 0 {name=M30 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2320 970 2 0 {name=l129 sig_type=std_logic lab=botn}
C {lab_pin.sym} 2280 1000 0 0 {name=l130 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2320 1030 2 0 {name=l131 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2320 1000 2 0 {name=l132 sig_type=std_logic lab=vss}
T {WIRE LOADS} 2900 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -400 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 -430 2 0 {name=l133 sig_type=std_logic lab=inp}
C {lab_pin.sym} 3000 -370 2 0 {name=l134 sig_type=std_logic lab=vss}
T {input routing} 3140 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 -200 0 0 {name=C6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3000 -230 2 0 {name=l135 sig_type=std_logic lab=inn}
C {lab_pin.sym} 3000 -170 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 0 0 0 {name=C7 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3000 -30 2 0 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3000 30 2 0 {name=l138 sig_type=std_logic lab=vss}
T {output routing to Cf and filter} 3140 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3000 200 0 0 {name=C8 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3000 170 2 0 {name=l139 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3000 230 2 0 {name=l140 sig_type=std_logic lab=vss}
T {POWER-DOWN} 3500 -700 0 0 0.2 0.2 {}
C {ipin.sym} 3500 -640 0 0 {name=p_clamp lab=clamp}
C {ipin.sym} 3500 -600 0 0 {name=p_clamp_b lab=clamp_b}
T {clamp is high in power-down and for about 1 us after the bias starts} 3520 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -400 0 0 {name=M31 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 3620 -430 2 0 {name=lpd1 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 3580 -400 0 0 {name=lpd2 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 3620 -370 2 0 {name=lpd3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 3620 -400 2 0 {name=lpd4 sig_type=std_logic lab=vss}
T {cmfb to the M1 gate, minimum as M28, its charge lands on cmfb} 3740 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 -200 0 0 {name=M32 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 -230 2 0 {name=lpd5 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3580 -200 0 0 {name=lpd6 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 3620 -170 2 0 {name=lpd7 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3620 -200 2 0 {name=lpd8 sig_type=std_logic lab=vss}
T {output to vcm, so C1 to C4 hold their settled charge at release} 3740 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 0 0 0 {name=M33 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3620 -30 2 0 {name=lpd9 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3580 0 0 0 {name=lpd10 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 3620 30 2 0 {name=lpd11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 3620 0 2 0 {name=lpd12 sig_type=std_logic lab=vdd}
T {PMOS twice the NMOS, near 1 kohm at vcm} 3740 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 200 0 0 {name=M34 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3620 170 2 0 {name=lpd13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3580 200 0 0 {name=lpd14 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 3620 230 2 0 {name=lpd15 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3620 200 2 0 {name=lpd16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3600 400 0 0 {name=M35 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3620 370 2 0 {name=lpd17 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 3580 400 0 0 {name=lpd18 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 3620 430 2 0 {name=lpd19 sig_type=std_logic lab=outn}
C {lab_pin.sym} 3620 400 2 0 {name=lpd20 sig_type=std_logic lab=vdd}
