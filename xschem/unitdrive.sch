v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=in}
C {ipin.sym} -300 120 0 0 {name=p4 lab=inb}
C {opin.sym} -300 160 0 0 {name=p5 lab=bon}
C {opin.sym} -300 200 0 0 {name=p6 lab=bonb}
C {opin.sym} -300 240 0 0 {name=p7 lab=con}
C {opin.sym} -300 280 0 0 {name=p8 lab=conb}
T {BUS GATES} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -60 0 0 {name=MBBP l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 60 -90 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -30 0 0 {name=l21 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 20 -60 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 -60 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 60 0 0 {name=MBBN l=1u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 60 30 0 0 {name=l24 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 60 90 0 0 {name=l25 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 60 0 0 {name=l26 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 60 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 240 -60 0 0 {name=MBP l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 260 -90 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 260 -30 0 0 {name=l29 sig_type=std_logic lab=bon}
C {lab_pin.sym} 220 -60 0 0 {name=l30 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 260 -60 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 60 0 0 {name=MBN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 260 30 0 0 {name=l32 sig_type=std_logic lab=bon}
C {lab_pin.sym} 260 90 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 60 0 0 {name=l34 sig_type=std_logic lab=bonb}
C {lab_pin.sym} 260 60 0 0 {name=l35 sig_type=std_logic lab=vss}
T {First inverters trip high and second inverters trip low.
Every gate then turns its switch off fast and on slowly,
which keeps break-before-make without an interlock.} 100 -210 0 0 0.2 0.2 {}
T {weak long pull-down
(0.4u by 1u)} 0 160 0 0 0.2 0.2 {}
T {weak long pull-up
(0.6u by 1u)} 220 160 0 0 0.2 0.2 {}
T {VCM GATES} 500 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -60 0 0 {name=MCBP l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 560 -90 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -30 0 0 {name=l37 sig_type=std_logic lab=conb}
C {lab_pin.sym} 520 -60 0 0 {name=l38 sig_type=std_logic lab=inb}
C {lab_pin.sym} 560 -60 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 60 0 0 {name=MCBN l=1u w=0.4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 560 30 0 0 {name=l40 sig_type=std_logic lab=conb}
C {lab_pin.sym} 560 90 0 0 {name=l41 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 60 0 0 {name=l42 sig_type=std_logic lab=inb}
C {lab_pin.sym} 560 60 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 740 -60 0 0 {name=MCP l=1u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 760 -90 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 760 -30 0 0 {name=l45 sig_type=std_logic lab=con}
C {lab_pin.sym} 720 -60 0 0 {name=l46 sig_type=std_logic lab=conb}
C {lab_pin.sym} 760 -60 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 740 60 0 0 {name=MCN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 760 30 0 0 {name=l48 sig_type=std_logic lab=con}
C {lab_pin.sym} 760 90 0 0 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 60 0 0 {name=l50 sig_type=std_logic lab=conb}
C {lab_pin.sym} 760 60 0 0 {name=l51 sig_type=std_logic lab=vss}
T {same sizes as the bus gates} 500 160 0 0 0.2 0.2 {}
