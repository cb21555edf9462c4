v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=IN}
C {opin.sym} -100 -500 0 0 {name=p2 lab=OUT}
C {iopin.sym} -100 -470 0 0 {name=p3 lab=VDD}
C {iopin.sym} -100 -440 0 0 {name=p4 lab=VSS}
T {SERIES GATE} 0 -360 0 0 0.3 0.3 {}
T {always on, 0.4u channels: with the gate area of the slow inverter} 0 -340 0 0 0.2 0.2 {}
T {they slow its input, so that stage's Miller kick stays near the kit delay gate's} 0 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M1 l=0.4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -310 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 -280 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=slow}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=VSS}
T {0.5u wide against the NMOS's 0.15u: it carries the rising edge,} 200 -340 0 0 0.2 0.2 {}
T {and this width sets the rise delay level with the fall} 200 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -280 0 0 {name=M2 l=0.4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 220 -310 0 1 {name=l5 lab=IN}
C {lab_pin.sym} 180 -280 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 220 -250 0 1 {name=l7 lab=slow}
C {lab_pin.sym} 220 -280 0 1 {name=l8 lab=VDD}
T {SLOW INVERTER} 0 -110 0 0 0.3 0.3 {}
T {L = 1.5u: the saturated long-channel current sets most of the delay and follows} 0 -90 0 0 0.2 0.2 {}
T {the corners as the 0.5u stages of the kit delay gate do (an RC alone does not)} 0 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M3 l=1.5u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.85p ad=0.85p ps=5.68u pd=5.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=slow}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=mid}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VDD}
T {2.5u/1.25u: about 5.6 um2 of gate is the capacitor of the series gate,} 200 -40 0 0 0.2 0.2 {}
T {and the 2:1 ratio puts the fall delay level with the rise} 200 -25 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M4 l=1.5u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.425p ad=0.425p ps=3.18u pd=3.18u}
C {lab_pin.sym} 20 70 0 1 {name=l13 lab=mid}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=slow}
C {lab_pin.sym} 20 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l16 lab=VSS}
T {OUTPUT INVERTER} 0 200 0 0 0.3 0.3 {}
T {the kit delay gate's own output stage, so the bottom-plate driver and inv_1 see similar edges} 0 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M5 l=0.13u w=1.12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.3808p ad=0.3808p ps=2.92u pd=2.92u}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=mid}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=OUT}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M6 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2516p ad=0.2516p ps=2.16u pd=2.16u}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=OUT}
C {lab_pin.sym} -20 400 0 0 {name=l22 lab=mid}
C {lab_pin.sym} 20 430 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=VSS}
