v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vddd}
C {ipin.sym} -300 120 0 0 {name=p4 lab=clk}
C {opin.sym} -300 160 0 0 {name=p5 lab=p1}
C {opin.sym} -300 200 0 0 {name=p6 lab=p1b}
C {opin.sym} -300 240 0 0 {name=p7 lab=p2}
C {opin.sym} -300 280 0 0 {name=p8 lab=p2b}
T {CLOCK LEVEL SHIFTER} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -40 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 60 -70 0 0 {name=l20 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 60 -10 0 0 {name=l21 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 20 -40 0 0 {name=l22 sig_type=std_logic lab=clk}
C {lab_pin.sym} 60 -40 0 0 {name=l23 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 80 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 60 50 0 0 {name=l24 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 60 110 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l26 sig_type=std_logic lab=clk}
C {lab_pin.sym} 60 80 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 200 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 260 170 0 0 {name=l28 sig_type=std_logic lab=ck}
C {lab_pin.sym} 260 230 0 0 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 200 0 0 {name=l30 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 260 200 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 440 200 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 460 170 0 0 {name=l32 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 460 230 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l34 sig_type=std_logic lab=clk}
C {lab_pin.sym} 460 200 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 0 0 0 {name=MP1 l=11u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 260 -30 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 30 0 0 {name=l37 sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 0 0 0 {name=l38 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 260 0 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 440 0 0 0 {name=MP2 l=11u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 460 -30 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 460 30 0 0 {name=l41 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 420 0 0 0 {name=l42 sig_type=std_logic lab=ck}
C {lab_pin.sym} 460 0 0 0 {name=l43 sig_type=std_logic lab=vdd}
T {Long pull-ups (0.3u by 11u) make the rising side a slow ramp,
and the phase that turns on waits for it. The pull-down side stays fast.
Their length sets the gap (6.3 ns at ff_cold).} 200 -210 0 0 0.2 0.2 {}
T {PHASE 1} 800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -60 0 0 {name=MB1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 -90 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -30 0 0 {name=l45 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 820 -60 0 0 {name=l46 sig_type=std_logic lab=ck}
C {lab_pin.sym} 860 -60 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 60 0 0 {name=MB1N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 30 0 0 {name=l48 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 860 90 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l50 sig_type=std_logic lab=ck}
C {lab_pin.sym} 860 60 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -60 0 0 {name=MO1P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 -90 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 -30 0 0 {name=l53 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1020 -60 0 0 {name=l54 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1060 -60 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 60 0 0 {name=MO1N l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 1060 30 0 0 {name=l56 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1060 90 0 0 {name=l57 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 60 0 0 {name=l58 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1060 60 0 0 {name=l59 sig_type=std_logic lab=vss}
T {Trip point high, so p1b rises early
and falls late on the slow ramp} 800 -200 0 0 0.2 0.2 {}
T {Pull-down stronger than pull-up
for a fast p1 turn-off} 1000 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 -60 0 0 {name=CW1B model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 -90 0 0 {name=l60 sig_type=std_logic lab=p1b}
C {lab_pin.sym} 1200 -30 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 -60 0 0 {name=CW1 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 -90 0 0 {name=l62 sig_type=std_logic lab=p1}
C {lab_pin.sym} 1300 -30 0 0 {name=l63 sig_type=std_logic lab=vss}
T {PHASE 2} 800 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 540 0 0 {name=MB2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 860 510 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 570 0 0 {name=l65 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 820 540 0 0 {name=l66 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 540 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 660 0 0 {name=MB2N l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 860 630 0 0 {name=l68 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 860 690 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 660 0 0 {name=l70 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 860 660 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 540 0 0 {name=MO2P l=0.4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1060 510 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1060 570 0 0 {name=l73 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1020 540 0 0 {name=l74 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1060 540 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 660 0 0 {name=MO2N l=0.45u w=0.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.255p ad=0.255p ps=2.18u pd=2.18u}
C {lab_pin.sym} 1060 630 0 0 {name=l76 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1060 690 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 660 0 0 {name=l78 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1060 660 0 0 {name=l79 sig_type=std_logic lab=vss}
T {same sizes as phase 1} 800 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 540 0 0 {name=CW2B model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1200 510 0 0 {name=l80 sig_type=std_logic lab=p2b}
C {lab_pin.sym} 1200 570 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1300 540 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1300 510 0 0 {name=l82 sig_type=std_logic lab=p2}
C {lab_pin.sym} 1300 570 0 0 {name=l83 sig_type=std_logic lab=vss}
T {wire to the OTAs} 1200 -130 0 0 0.2 0.2 {}
