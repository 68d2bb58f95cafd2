v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -320 0 0 {name=p3 lab=vddd}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=clk}
C {ipin.sym} -300 -260 0 0 {name=p9 lab=pd}
C {opin.sym} -300 -240 0 0 {name=p5 lab=p1}
C {opin.sym} -300 -200 0 0 {name=p6 lab=p1b}
C {opin.sym} -300 -160 0 0 {name=p7 lab=p2}
C {opin.sym} -300 -120 0 0 {name=p8 lab=p2b}
C {ipin.sym} -300 -80 0 0 {name=p10 lab=vddd_off}
T {CLOCK LEVEL SHIFTER} 0 -300 0 0 0.3 0.3 {}
T {PHASE 1} 1100 -300 0 0 0.3 0.3 {}
T {PHASE 2} 1100 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MIP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vddd}
T {input NOR with pd on vddd, each series PMOS twice the old inverter's} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 170 0 0 {name=l5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 230 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 200 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 170 0 0 {name=l9 sig_type=std_logic lab=ck}
C {lab_pin.sym} 420 230 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l11 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 420 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {wide pull-downs, gates see vddd only} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 200 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 720 170 0 0 {name=l13 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 720 230 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 680 200 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 720 200 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l18 sig_type=std_logic lab=ck}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {loads as in levelshift, fast flip} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 720 -30 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 30 0 0 {name=l22 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 680 0 0 0 {name=l23 sig_type=std_logic lab=ck}
C {lab_pin.sym} 720 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -200 0 0 {name=MA1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 -230 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -170 0 0 {name=l26 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1080 -200 0 0 {name=l27 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1120 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {p1 = nor(ckb, d2)} 1140 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 0 0 0 {name=MA2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 -30 0 0 {name=l29 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1120 30 0 0 {name=l30 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1080 0 0 0 {name=l31 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1120 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 200 0 0 {name=MA3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 170 0 0 {name=l33 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1120 230 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 200 0 0 {name=l35 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1120 200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MA4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 170 0 0 {name=l37 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1420 230 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 200 0 0 {name=l39 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1420 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=MA5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 -30 0 0 {name=l41 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 30 0 0 {name=l42 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1680 0 0 0 {name=l43 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1720 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {p1b drives the CMFB PMOS gates} 1740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 200 0 0 {name=MA6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1720 170 0 0 {name=l45 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1720 230 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 200 0 0 {name=l47 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1720 200 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MA7 l=12u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 -30 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 30 0 0 {name=l50 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1980 0 0 0 {name=l51 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2020 0 0 0 {name=l52 sig_type=std_logic lab=vdd}
T {12 um sets the gap, 7 ns at ff_cold} 2040 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MA8 l=12u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 170 0 0 {name=l53 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2020 230 0 0 {name=l54 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l55 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2020 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 600 0 0 {name=MB1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 630 0 0 {name=l58 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1080 600 0 0 {name=l59 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1120 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {p2 = nor(ck, d1)} 1140 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 800 0 0 {name=MB2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1120 770 0 0 {name=l61 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1120 830 0 0 {name=l62 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1080 800 0 0 {name=l63 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1120 800 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 1000 0 0 {name=MB3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1120 970 0 0 {name=l65 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1120 1030 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 1000 0 0 {name=l67 sig_type=std_logic lab=ck}
C {lab_pin.sym} 1120 1000 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1000 0 0 {name=MB4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1420 970 0 0 {name=l69 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1420 1030 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1000 0 0 {name=l71 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1420 1000 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 800 0 0 {name=MB5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1720 770 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 830 0 0 {name=l74 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1680 800 0 0 {name=l75 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1720 800 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1000 0 0 {name=MB6 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 1720 970 0 0 {name=l77 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1720 1030 0 0 {name=l78 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1000 0 0 {name=l79 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1720 1000 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 800 0 0 {name=MB7 l=12u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 770 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 830 0 0 {name=l82 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1980 800 0 0 {name=l83 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2020 800 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {same sizes as phase 1} 2040 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1000 0 0 {name=MB8 l=12u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 2020 970 0 0 {name=l85 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2020 1030 0 0 {name=l86 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 1000 0 0 {name=l87 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 2020 1000 0 0 {name=l88 sig_type=std_logic lab=vss}
T {wire to the OTAs, and the delay nodes} 2400 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 -100 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2400 -130 0 0 {name=l89 sig_type=std_logic lab=p1}
C {lab_pin.sym} 2400 -70 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2600 -100 0 0 {name=CW1B model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2600 -130 0 0 {name=l91 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 2600 -70 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2800 -100 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2800 -130 0 0 {name=l93 sig_type=std_logic lab=p2}
C {lab_pin.sym} 2800 -70 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3000 -100 0 0 {name=CW2B model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3000 -130 0 0 {name=l95 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 3000 -70 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3200 -100 0 0 {name=CD1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3200 -130 0 0 {name=l97 sig_type=std_logic lab=d1}
C {lab_pin.sym} 3200 -70 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3400 -100 0 0 {name=CD2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 3400 -130 0 0 {name=l99 sig_type=std_logic lab=d2}
C {lab_pin.sym} 3400 -70 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 3600 -100 0 0 {name=CWK model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 3600 -130 0 0 {name=l201 sig_type=std_logic lab=clk}
C {lab_pin.sym} 3600 -70 0 0 {name=l202 sig_type=std_logic lab=vss}
T {CLOCK GATE} 0 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -500 0 0 {name=MIQ l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.408p ad=0.408p ps=3.08u pd=3.08u}
C {lab_pin.sym} 20 -530 2 0 {name=lpd1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -20 -500 0 0 {name=lpd2 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -470 2 0 {name=lpd3 sig_type=std_logic lab=clkn}
C {lab_pin.sym} 20 -500 2 0 {name=lpd4 sig_type=std_logic lab=vddd}
T {pd side on the supply, so clk moves no vddd charge in power-down} 140 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MIQN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -330 2 0 {name=lpd5 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -20 -300 0 0 {name=lpd6 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 -270 2 0 {name=lpd7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -300 2 0 {name=lpd8 sig_type=std_logic lab=vss}
T {In power-down clkb stays low, and the first clk high leaves ck high and phase 1 on. MN2 still sees clk but only pulls ckb where it already is.} 0 -200 0 0 0.2 0.2 {}
T {VDDD ABSENT} 300 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MF l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 370 0 0 {name=lf1 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 430 0 0 {name=lf2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=lf3 sig_type=std_logic lab=vddd_off}
C {lab_pin.sym} 420 400 0 0 {name=lf4 sig_type=std_logic lab=vss}
T {Holds ckb low and ck high, the power-down state,
while vddd is absent. Minimum width, because it is
off in operation and still beats the 0.5u by 1u load.} 440 450 0 0 0.2 0.2 {}
