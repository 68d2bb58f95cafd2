v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vddd}
C {opin.sym} -300 120 0 0 {name=p4 lab=vddd_off}
T {SENSE} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 40 200 0 0 {name=MS l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 60 170 0 0 {name=l1 sig_type=std_logic lab=sense}
C {lab_pin.sym} 60 230 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 60 200 0 0 {name=l4 sig_type=std_logic lab=vss}
T {gate on vddd itself, wide to beat the keeper
at 0.97 V and -40 C} 80 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 40 -60 0 0 {name=MK l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 60 -90 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 -30 0 0 {name=l6 sig_type=std_logic lab=sense}
C {lab_pin.sym} 20 -60 0 0 {name=l7 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 60 -60 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {weak keeper, long so that MS overpowers it,
and off once vddd is up} 80 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 60 0 0 {name=CP model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} -100 30 2 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 90 2 0 {name=l10 sig_type=std_logic lab=sense}
T {54 fF, ten times the rest of node sense,
presets it high while vdd ramps} -260 140 0 0 0.2 0.2 {}
T {INVERTERS} 500 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -60 0 0 {name=MI1P l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 560 -90 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 560 -30 0 0 {name=l12 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 520 -60 0 0 {name=l13 sig_type=std_logic lab=sense}
C {lab_pin.sym} 560 -60 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 200 0 0 {name=MI1N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 560 170 0 0 {name=l15 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 560 230 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l17 sig_type=std_logic lab=sense}
C {lab_pin.sym} 560 200 0 0 {name=l18 sig_type=std_logic lab=vss}
T {small, with the stronger pull-down
to keep sense_b low through the ramp} 580 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 60 0 0 {name=CH model=cap_cmim w=6u l=6u m=1 spiceprefix=X}
C {lab_pin.sym} 700 30 2 0 {name=l19 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 700 90 2 0 {name=l20 sig_type=std_logic lab=vss}
T {54 fF, holds the keeper's gate low
while vdd ramps} 740 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -60 0 0 {name=MI2P l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 1020 -90 0 0 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -30 0 0 {name=l22 sig_type=std_logic lab=vddd_off}
C {lab_pin.sym} 980 -60 0 0 {name=l23 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1020 -60 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MI2N l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 170 0 0 {name=l25 sig_type=std_logic lab=vddd_off}
C {lab_pin.sym} 1020 230 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 200 0 0 {name=l27 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1020 200 0 0 {name=l28 sig_type=std_logic lab=vss}
T {drives 38 gates and the line to both banks
in a few nanoseconds} 1040 250 0 0 0.2 0.2 {}
T {WIRE ESTIMATE} 1300 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1340 -60 0 0 {name=CWO model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 1340 -90 0 0 {name=l29 sig_type=std_logic lab=vddd_off}
C {lab_pin.sym} 1340 -30 0 0 {name=l30 sig_type=std_logic lab=vss}
T {vddd_off runs to every level shifter of both banks} 1300 40 0 0 0.2 0.2 {}
