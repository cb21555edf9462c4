v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=IN}
C {iopin.sym} -200 -470 0 0 {name=p2 lab=BT}
C {iopin.sym} -200 -440 0 0 {name=p3 lab=BIT}
C {ipin.sym} -200 -410 0 0 {name=p4 lab=SMP}
C {ipin.sym} -200 -380 0 0 {name=p5 lab=SMPB}
C {ipin.sym} -200 -350 0 0 {name=p8 lab=JOIN}
C {ipin.sym} -200 -320 0 0 {name=p9 lab=JOINB}
C {iopin.sym} -100 -500 0 0 {name=p6 lab=VDD}
C {iopin.sym} -100 -470 0 0 {name=p7 lab=VSS}
T {TRACK: the trim plate follows the input while SMP is high} 0 -360 0 0 0.3 0.3 {}
T {1u: the plate is 13 fF with the whole 1.5 us sampling phase to follow the input; once joined, the bus sets its charge} 0 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=BT}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=SMP}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=IN}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 170 -230 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 130 -200 0 0 {name=l6 lab=SMPB}
C {lab_pin.sym} 170 -170 0 1 {name=l7 lab=BT}
C {lab_pin.sym} 170 -200 0 1 {name=l8 lab=VDD}
T {JOIN: the trim plate moves with its bit once the sampler is open; JOIN rises late and falls early} 400 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=BIT}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=JOIN}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=BT}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -200 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 570 -230 0 1 {name=l13 lab=BT}
C {lab_pin.sym} 530 -200 0 0 {name=l14 lab=JOINB}
C {lab_pin.sym} 570 -170 0 1 {name=l15 lab=BIT}
C {lab_pin.sym} 570 -200 0 1 {name=l16 lab=VDD}
