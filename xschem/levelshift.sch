v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p7 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p8 lab=vddd}
C {ipin.sym} -300 120 0 0 {name=p9 lab=in}
C {opin.sym} -300 160 0 0 {name=p10 lab=out}
C {opin.sym} -300 200 0 0 {name=p11 lab=outb}
C {ipin.sym} -300 240 0 0 {name=p12 lab=vddd_off}
T {input inverter} 0 -120 0 0 0.3 0.3 {}
T {small, two gates of load} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 40 -40 0 0 {name=MIP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 60 -70 0 0 {name=l15 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 60 -10 0 0 {name=l16 sig_type=std_logic lab=inb}
C {lab_pin.sym} 20 -40 0 0 {name=l17 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 -40 0 0 {name=l18 sig_type=std_logic lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 40 80 0 0 {name=MIN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 60 50 0 0 {name=l20 sig_type=std_logic lab=inb}
C {lab_pin.sym} 60 110 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l22 sig_type=std_logic lab=in}
C {lab_pin.sym} 60 80 0 0 {name=l23 sig_type=std_logic lab=vss}
T {pull-down} 300 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 200 0 0 {name=MN1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 360 170 0 0 {name=l26 sig_type=std_logic lab=out}
C {lab_pin.sym} 360 230 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 200 0 0 {name=l28 sig_type=std_logic lab=inb}
C {lab_pin.sym} 360 200 0 0 {name=l29 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 200 0 0 {name=MN2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 560 170 0 0 {name=l31 sig_type=std_logic lab=outb}
C {lab_pin.sym} 560 230 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l33 sig_type=std_logic lab=in}
C {lab_pin.sym} 560 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {Wide, because the gate sees only vddd,
down to 0.97 V at ss_cold} 300 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 340 0 0 0 {name=MP1 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 360 -30 0 0 {name=l37 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 30 0 0 {name=l38 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 0 0 0 {name=l39 sig_type=std_logic lab=outb}
C {lab_pin.sym} 360 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 0 0 0 {name=MP2 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 560 -30 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 30 0 0 {name=l43 sig_type=std_logic lab=outb}
C {lab_pin.sym} 520 0 0 0 {name=l44 sig_type=std_logic lab=out}
C {lab_pin.sym} 560 0 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {weak loads} 620 -60 0 0 0.2 0.2 {}
T {wire estimate} 800 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 840 0 0 0 {name=CWI model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l46 sig_type=std_logic lab=in}
C {lab_pin.sym} 840 30 0 0 {name=l47 sig_type=std_logic lab=vss}
T {sign or reset line from the logic} 800 60 0 0 0.2 0.2 {}
T {vddd absent} 300 400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 500 0 0 {name=MF l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 360 470 0 0 {name=lf1 sig_type=std_logic lab=outb}
C {lab_pin.sym} 360 530 0 0 {name=lf2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 500 0 0 {name=lf3 sig_type=std_logic lab=vddd_off}
C {lab_pin.sym} 360 500 0 0 {name=lf4 sig_type=std_logic lab=vss}
T {Holds outb low and out high while vddd is absent.
Minimum width, because it is off in operation
and still beats the 0.5u by 1u load.} 380 550 0 0 0.2 0.2 {}
