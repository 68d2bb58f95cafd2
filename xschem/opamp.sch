v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=ibias}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vcm}
C {ipin.sym} -300 140 0 0 {name=p9 lab=cms}
C {ipin.sym} -300 160 0 0 {name=p5 lab=inp}
C {ipin.sym} -300 200 0 0 {name=p6 lab=inn}
C {opin.sym} -300 240 0 0 {name=p7 lab=outp}
C {opin.sym} -300 280 0 0 {name=p8 lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=Mb l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {bias diode, 10 uA} 40 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M5 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 320 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input tail, 20 uA} 340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=M1 l=6u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=10.2p ps=92.04u pd=61.36u}
C {lab_pin.sym} 620 -30 0 0 {name=l9 sig_type=std_logic lab=d1}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 620 30 0 0 {name=l11 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {long input pair for first-stage gain} 640 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=M2 l=6u w=60u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=15.3p ad=10.2p ps=92.04u pd=61.36u}
C {lab_pin.sym} 920 -30 0 0 {name=l13 sig_type=std_logic lab=d2}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 30 0 0 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 920 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M3 l=3u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1220 30 0 0 {name=l19 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1220 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
T {loads mirror M13; 16 / 3 puts vdsat near 0.3 V, under the 0.7 V left at full swing} 1240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=M4 l=3u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l22 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 330 0 0 {name=l23 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=M6 l=0.6u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=56.1p ad=51p ps=337.5u pd=306.8u}
C {lab_pin.sym} 320 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 300 0 0 {name=l26 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 330 0 0 {name=l27 sig_type=std_logic lab=outp}
C {lab_pin.sym} 320 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {gm near 2.7 mS for the 10k, 20p load} 340 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=M7 l=0.6u w=300u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=56.1p ad=51p ps=337.5u pd=306.8u}
C {lab_pin.sym} 620 270 0 0 {name=l29 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 300 0 0 {name=l30 sig_type=std_logic lab=d2}
C {lab_pin.sym} 620 330 0 0 {name=l31 sig_type=std_logic lab=outn}
C {lab_pin.sym} 620 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 300 0 0 {name=M8 l=2u w=4u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 270 0 0 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} 880 300 0 0 {name=l34 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 920 330 0 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 300 0 0 {name=l36 sig_type=std_logic lab=vss}
T {fixed half of the sink, 150 uA} 940 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M9 l=2u w=4u ng=1 m=15 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 270 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1180 300 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1220 330 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M10 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.4p ps=41.36u pd=20.68u}
C {lab_pin.sym} 20 570 0 0 {name=l41 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 600 0 0 {name=l42 sig_type=std_logic lab=cms}
C {lab_pin.sym} 20 630 0 0 {name=l43 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 20 600 0 0 {name=l44 sig_type=std_logic lab=vss}
T {CMFB pair} 40 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M11 l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.8p ad=3.4p ps=41.36u pd=20.68u}
C {lab_pin.sym} 320 570 0 0 {name=l45 sig_type=std_logic lab=pd}
C {lab_pin.sym} 280 600 0 0 {name=l46 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 320 630 0 0 {name=l47 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 320 600 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=M12 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 570 0 0 {name=l49 sig_type=std_logic lab=ctail}
C {lab_pin.sym} 580 600 0 0 {name=l50 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 630 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 600 0 0 {name=l52 sig_type=std_logic lab=vss}
T {CMFB tail, 20 uA} 640 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 600 0 0 {name=M13 l=3u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 920 570 0 0 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 880 600 0 0 {name=l54 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 630 0 0 {name=l55 sig_type=std_logic lab=pg}
C {lab_pin.sym} 920 600 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 600 0 0 {name=M14 l=3u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.44p ad=5.44p ps=32.68u pd=32.68u}
C {lab_pin.sym} 1220 570 0 0 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l58 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 630 0 0 {name=l59 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 600 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {balances M10 and M11 drains; sized as M13} 1240 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=M15 l=0.6u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=5.1p ps=30.68u pd=30.68u}
C {lab_pin.sym} 20 770 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l90 sig_type=std_logic lab=d2}
C {lab_pin.sym} 20 830 0 0 {name=l91 sig_type=std_logic lab=xp}
C {lab_pin.sym} 20 800 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {replica of M7 at 1/20} 40 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 800 0 0 {name=M16 l=0.6u w=15u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.1p ad=5.1p ps=30.68u pd=30.68u}
C {lab_pin.sym} 320 770 0 0 {name=l93 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l94 sig_type=std_logic lab=d1}
C {lab_pin.sym} 320 830 0 0 {name=l95 sig_type=std_logic lab=xn}
C {lab_pin.sym} 320 800 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 800 0 0 {name=M17 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 620 770 0 0 {name=l97 sig_type=std_logic lab=xp}
C {lab_pin.sym} 580 800 0 0 {name=l98 sig_type=std_logic lab=xp}
C {lab_pin.sym} 620 830 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 800 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 800 0 0 {name=M18 l=2u w=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 920 770 0 0 {name=l101 sig_type=std_logic lab=xn}
C {lab_pin.sym} 880 800 0 0 {name=l102 sig_type=std_logic lab=xn}
C {lab_pin.sym} 920 830 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 920 800 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 800 0 0 {name=M19 l=2u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1220 770 0 0 {name=l105 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1180 800 0 0 {name=l106 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1220 830 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 800 0 0 {name=l108 sig_type=std_logic lab=vss}
T {Each output sinks half of the opposite source current (M15 at 1/20 of M7, mirrored 10 times),
so both halves keep nearly the same gain at full swing. The quiescent current is the fixed sink
over (1 - 0.5), so that fraction must stay well below one.} 1240 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 800 0 0 {name=M20 l=2u w=4u ng=1 m=20 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 1520 770 0 0 {name=l109 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1480 800 0 0 {name=l110 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1520 830 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 800 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=Cc1 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 970 0 0 {name=l69 sig_type=std_logic lab=outp}
C {lab_pin.sym} 800 1030 0 0 {name=l70 sig_type=std_logic lab=zp}
T {Miller, 3 pF} 820 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 1000 0 0 {name=Cc2 model=cap_cmim w=44.7e-6 l=44.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 970 0 0 {name=l71 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1000 1030 0 0 {name=l72 sig_type=std_logic lab=zn}
C {sg13g2_pr/rppd.sym} 1200 1000 0 0 {name=Rz1
w=2e-6
l=16e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 970 0 0 {name=l73 sig_type=std_logic lab=zp}
C {lab_pin.sym} 1200 1030 0 0 {name=l74 sig_type=std_logic lab=d1}
T {zero into left half plane, 2.1k} 1220 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1000 0 0 {name=Rz2
w=2e-6
l=16e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 970 0 0 {name=l75 sig_type=std_logic lab=zn}
C {lab_pin.sym} 1400 1030 0 0 {name=l76 sig_type=std_logic lab=d2}
C {sg13g2_pr/cap_cpara.sym} 0 1300 0 0 {name=Cw1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l77 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 1330 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 150 1300 0 0 {name=Cw2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 150 1270 0 0 {name=l79 sig_type=std_logic lab=inn}
C {lab_pin.sym} 150 1330 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1300 0 0 {name=Cw3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 1270 0 0 {name=l81 sig_type=std_logic lab=outp}
C {lab_pin.sym} 300 1330 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 450 1300 0 0 {name=Cw4 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 450 1270 0 0 {name=l83 sig_type=std_logic lab=outn}
C {lab_pin.sym} 450 1330 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1300 0 0 {name=Cw5 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l85 sig_type=std_logic lab=d1}
C {lab_pin.sym} 600 1330 0 0 {name=l86 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 750 1300 0 0 {name=Cw6 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 750 1270 0 0 {name=l87 sig_type=std_logic lab=d2}
C {lab_pin.sym} 750 1330 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1300 0 0 {name=Cw7 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 900 1270 0 0 {name=l113 sig_type=std_logic lab=xp}
C {lab_pin.sym} 900 1330 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1050 1300 0 0 {name=Cw8 model=cparasitic C=15f spiceprefix=X}
C {lab_pin.sym} 1050 1270 0 0 {name=l115 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1050 1330 0 0 {name=l116 sig_type=std_logic lab=vss}
T {estimated wire loads; d1 and d2 also reach the replicas} 0 1380 0 0 0.2 0.2 {}
T {POWER-DOWN} 2400 -300 0 0 0.2 0.2 {}
C {ipin.sym} 2400 -240 0 0 {name=p10 lab=pd_b}
C {ipin.sym} 2400 -200 0 0 {name=p11 lab=clamp}
C {ipin.sym} 2400 -160 0 0 {name=p12 lab=clamp_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 0 0 0 {name=M21 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2520 -30 2 0 {name=lpd1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 0 0 0 {name=lpd2 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2520 30 2 0 {name=lpd3 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2520 0 2 0 {name=lpd4 sig_type=std_logic lab=vdd}
T {d1 to vdd, M6 and M16 off} 2640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 200 0 0 {name=M22 l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 2520 170 2 0 {name=lpd5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2480 200 0 0 {name=lpd6 sig_type=std_logic lab=pd_b}
C {lab_pin.sym} 2520 230 2 0 {name=lpd7 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2520 200 2 0 {name=lpd8 sig_type=std_logic lab=vdd}
T {d2 to vdd, M7 and M15 off} 2640 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 400 0 0 {name=M23 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2520 370 2 0 {name=lpd9 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2480 400 0 0 {name=lpd10 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2520 430 2 0 {name=lpd11 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2520 400 2 0 {name=lpd12 sig_type=std_logic lab=vss}
T {output to vcm, about 500 ohm with M24} 2640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 600 0 0 {name=M24 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2520 570 2 0 {name=lpd13 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2480 600 0 0 {name=lpd14 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 2520 630 2 0 {name=lpd15 sig_type=std_logic lab=outp}
C {lab_pin.sym} 2520 600 2 0 {name=lpd16 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 800 0 0 {name=M25 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2520 770 2 0 {name=lpd17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2480 800 0 0 {name=lpd18 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2520 830 2 0 {name=lpd19 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2520 800 2 0 {name=lpd20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2500 1000 0 0 {name=M26 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 2520 970 2 0 {name=lpd21 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2480 1000 0 0 {name=lpd22 sig_type=std_logic lab=clamp_b}
C {lab_pin.sym} 2520 1030 2 0 {name=lpd23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2520 1000 2 0 {name=lpd24 sig_type=std_logic lab=vdd}
T {The clamps let go after the bias is up, so the line sees no step at the wake} 2520 1100 0 0 0.2 0.2 {}
