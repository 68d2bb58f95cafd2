v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vddd}
C {ipin.sym} -300 120 0 0 {name=p4 lab=in}
C {opin.sym} -300 160 0 0 {name=p5 lab=bon}
C {opin.sym} -300 200 0 0 {name=p6 lab=bonb}
C {opin.sym} -300 240 0 0 {name=p7 lab=con}
C {ipin.sym} -300 280 0 0 {name=p8 lab=vddd_off}
T {INPUT INVERTER} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -60 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 60 -90 0 0 {name=l1 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 60 -30 0 0 {name=l2 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 -60 0 0 {name=l3 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 -60 0 0 {name=l4 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 60 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 60 30 0 0 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 60 90 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l7 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 60 0 0 {name=l8 sig_type=std_logic lab=vss}
T {small, two gates of load} 0 160 0 0 0.2 0.2 {}
T {LEVEL SHIFTER} 300 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 -60 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 360 -90 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -30 0 0 {name=l10 sig_type=std_logic lab=bon}
C {lab_pin.sym} 320 -60 0 0 {name=l11 sig_type=std_logic lab=con}
C {lab_pin.sym} 360 -60 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 60 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 360 30 0 0 {name=l13 sig_type=std_logic lab=bon}
C {lab_pin.sym} 360 90 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 60 0 0 {name=l15 sig_type=std_logic lab=inb}
C {lab_pin.sym} 360 60 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -60 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 560 -90 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -30 0 0 {name=l18 sig_type=std_logic lab=con}
C {lab_pin.sym} 520 -60 0 0 {name=l19 sig_type=std_logic lab=bon}
C {lab_pin.sym} 560 -60 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 60 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 560 30 0 0 {name=l21 sig_type=std_logic lab=con}
C {lab_pin.sym} 560 90 0 0 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 60 0 0 {name=l23 sig_type=std_logic lab=in}
C {lab_pin.sym} 560 60 0 0 {name=l24 sig_type=std_logic lab=vss}
T {The pull-downs see only vddd (0.97 V at ss_cold with vddd 10% low)
and win over the 0.5u by 1u loads. bon and con drive NMOS switches,
which the fast falling side turns off and the slow rising side
turns on, so the two switches of a node never conduct together.} 300 160 0 0 0.2 0.2 {}
T {BUS PMOS GATE} 800 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -60 0 0 {name=MBP l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 860 -90 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -30 0 0 {name=l26 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 820 -60 0 0 {name=l27 sig_type=std_logic lab=bon}
C {lab_pin.sym} 860 -60 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 840 60 0 0 {name=MBN l=1u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 860 30 0 0 {name=l29 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 860 90 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 60 0 0 {name=l31 sig_type=std_logic lab=bon}
C {lab_pin.sym} 860 60 0 0 {name=l32 sig_type=std_logic lab=vss}
T {strong pull-up turns the bus PMOS off
at once, weak pull-down turns it on late} 800 160 0 0 0.2 0.2 {}
T {WIRE ESTIMATES} 1100 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1140 -60 0 0 {name=CWI model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 1140 -90 0 0 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 1140 -30 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 -60 0 0 {name=CWB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1240 -90 0 0 {name=l35 sig_type=std_logic lab=bon}
C {lab_pin.sym} 1240 -30 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1340 -60 0 0 {name=CWBB model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1340 -90 0 0 {name=l37 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 1340 -30 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 -60 0 0 {name=CWC model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1440 -90 0 0 {name=l39 sig_type=std_logic lab=con}
C {lab_pin.sym} 1440 -30 0 0 {name=l40 sig_type=std_logic lab=vss}
T {select line from the logic; gate lines to both sides of the array} 1100 40 0 0 0.2 0.2 {}
T {VDDD ABSENT} 300 300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 400 0 0 {name=MF l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 360 370 0 0 {name=lf1 sig_type=std_logic lab=bon}
C {lab_pin.sym} 360 430 0 0 {name=lf2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=lf3 sig_type=std_logic lab=vddd_off}
C {lab_pin.sym} 360 400 0 0 {name=lf4 sig_type=std_logic lab=vss}
T {Holds bon low, so bonb and con high, while vddd
is absent. Minimum width, because it is off in
operation and still beats the 0.5u by 1u load.} 380 450 0 0 0.2 0.2 {}
