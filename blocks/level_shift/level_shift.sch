v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=IN}
C {opin.sym} -100 -470 0 0 {name=p2 lab=OUT}
C {opin.sym} -100 -440 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -100 -410 0 0 {name=p4 lab=VDDD}
C {iopin.sym} -100 -380 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -350 0 0 {name=p6 lab=VSS}
T {INPUT PAIR ON VDDD} 0 -360 0 0 0.3 0.3 {}
T {complement on VDDD for the level pull-down} 0 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -310 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -20 -280 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=in_n}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=VDDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -180 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=in_n}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=VSS}
T {always-on gate: in_late lags IN by about one inverter delay,} 200 -340 0 0 0.2 0.2 {}
T {so both pull-downs fire together and the four edges match} 200 -325 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -280 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 220 -310 0 1 {name=l9 lab=IN}
C {lab_pin.sym} 180 -280 0 0 {name=l10 lab=VDDD}
C {lab_pin.sym} 220 -250 0 1 {name=l11 lab=in_late}
C {lab_pin.sym} 220 -280 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=M4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 220 -210 0 1 {name=l13 lab=in_late}
C {lab_pin.sym} 180 -180 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 220 -150 0 1 {name=l15 lab=IN}
C {lab_pin.sym} 220 -180 0 1 {name=l16 lab=VDDD}
T {LATCH ON VDD} 0 -110 0 0 0.3 0.3 {}
T {0.6u pull-downs at VGS = VDDD beat the stack at 0.81 V against 1.32 V, slow, -40 C (0.2u still does)} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=level_n}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=in_late}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 420 170 0 1 {name=l21 lab=level}
C {lab_pin.sym} 380 200 0 0 {name=l22 lab=in_n}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l24 lab=VSS}
T {cross pair 0.4u: small gate load on level and level_n} 0 -75 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=level}
C {lab_pin.sym} 20 30 0 1 {name=l27 lab=stack_n}
C {lab_pin.sym} 20 0 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 420 -30 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=level_n}
C {lab_pin.sym} 420 30 0 1 {name=l31 lab=stack}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=VDD}
T {input-gated 0.6u: at VSG = VDD - VDDD it limits the fight,} 500 85 0 0 0.2 0.2 {}
T {at VSG = VDD it speeds the pull-up} 500 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 20 70 0 1 {name=l33 lab=stack_n}
C {lab_pin.sym} -20 100 0 0 {name=l34 lab=in_late}
C {lab_pin.sym} 20 130 0 1 {name=l35 lab=level_n}
C {lab_pin.sym} 20 100 0 1 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 420 70 0 1 {name=l37 lab=stack}
C {lab_pin.sym} 380 100 0 0 {name=l38 lab=in_n}
C {lab_pin.sym} 420 130 0 1 {name=l39 lab=level}
C {lab_pin.sym} 420 100 0 1 {name=l40 lab=VDD}
T {OUTPUTS ON VDD} 0 300 0 0 0.3 0.3 {}
T {NMOS-heavy (0.74u against 0.5u): the low threshold catches the slow rise of} 0 320 0 0 0.2 0.2 {}
T {level and level_n early, so OUT and OUTB cross together} 0 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 370 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=level_n}
C {lab_pin.sym} 20 430 0 1 {name=l43 lab=OUT}
C {lab_pin.sym} 20 400 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M12 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2516p ad=0.2516p ps=2.16u pd=2.16u}
C {lab_pin.sym} 20 470 0 1 {name=l45 lab=OUT}
C {lab_pin.sym} -20 500 0 0 {name=l46 lab=level_n}
C {lab_pin.sym} 20 530 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 400 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 380 400 0 0 {name=l50 lab=level}
C {lab_pin.sym} 420 430 0 1 {name=l51 lab=OUTB}
C {lab_pin.sym} 420 400 0 1 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M14 l=0.13u w=0.74u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.2516p ad=0.2516p ps=2.16u pd=2.16u}
C {lab_pin.sym} 420 470 0 1 {name=l53 lab=OUTB}
C {lab_pin.sym} 380 500 0 0 {name=l54 lab=level}
C {lab_pin.sym} 420 530 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l56 lab=VSS}
