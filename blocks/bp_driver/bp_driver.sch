v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=LVL}
C {ipin.sym} -200 -470 0 0 {name=p2 lab=MID}
C {ipin.sym} -200 -440 0 0 {name=p3 lab=PH1}
C {opin.sym} -100 -500 0 0 {name=p4 lab=OUT}
C {iopin.sym} -100 -470 0 0 {name=p5 lab=VREF}
C {iopin.sym} -100 -440 0 0 {name=p6 lab=VCM}
C {iopin.sym} -100 -410 0 0 {name=p7 lab=VDD}
C {iopin.sym} -100 -380 0 0 {name=p8 lab=VSS}

T {SELECT VCM: mn = not (MID and PH1)} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=MID}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=mn}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -300 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 170 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 130 -300 0 0 {name=l6 lab=PH1}
C {lab_pin.sym} 170 -270 0 1 {name=l7 lab=mn}
C {lab_pin.sym} 170 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=mn}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=MID}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=mn_stack}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 170 -230 0 1 {name=l13 lab=mn_stack}
C {lab_pin.sym} 130 -200 0 0 {name=l14 lab=PH1}
C {lab_pin.sym} 170 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 170 -200 0 1 {name=l16 lab=VSS}

T {sel = not mn} 400 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 420 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=mn}
C {lab_pin.sym} 420 -270 0 1 {name=l19 lab=sel}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=sel}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=mn}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -30 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l42 lab=LVL}
C {lab_pin.sym} 20 30 0 1 {name=l43 lab=upn}
C {lab_pin.sym} 20 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 170 -30 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 130 0 0 0 {name=l46 lab=mn}
C {lab_pin.sym} 170 30 0 1 {name=l47 lab=upn}
C {lab_pin.sym} 170 0 0 1 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M9 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 20 70 0 1 {name=l53 lab=upn}
C {lab_pin.sym} -20 100 0 0 {name=l54 lab=LVL}
C {lab_pin.sym} 20 130 0 1 {name=l55 lab=up_stack1}
C {lab_pin.sym} 20 100 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 100 0 0 {name=M10 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 170 70 0 1 {name=l57 lab=up_stack1}
C {lab_pin.sym} 130 100 0 0 {name=l58 lab=mn}
C {lab_pin.sym} 170 130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 170 100 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M11 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 420 -30 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 380 0 0 0 {name=l66 lab=LVL}
C {lab_pin.sym} 420 30 0 1 {name=l67 lab=dn_stack1}
C {lab_pin.sym} 420 0 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 0 0 0 {name=M12 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 570 -30 0 1 {name=l69 lab=dn_stack1}
C {lab_pin.sym} 530 0 0 0 {name=l70 lab=sel}
C {lab_pin.sym} 570 30 0 1 {name=l71 lab=dn}
C {lab_pin.sym} 570 0 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 420 70 0 1 {name=l77 lab=dn}
C {lab_pin.sym} 380 100 0 0 {name=l78 lab=LVL}
C {lab_pin.sym} 420 130 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 570 70 0 1 {name=l81 lab=dn}
C {lab_pin.sym} 530 100 0 0 {name=l82 lab=sel}
C {lab_pin.sym} 570 130 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 570 100 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 270 0 1 {name=l113 lab=VREF}
C {lab_pin.sym} 380 300 0 0 {name=l114 lab=upn}
C {lab_pin.sym} 420 330 0 1 {name=l115 lab=OUT}
C {lab_pin.sym} 420 300 0 1 {name=l116 lab=VDD}
T {1u to ground: full VDD drive, half the PMOS width for the same tau} 400 440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 420 370 0 1 {name=l117 lab=OUT}
C {lab_pin.sym} 380 400 0 0 {name=l118 lab=dn}
C {lab_pin.sym} 420 430 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l120 lab=VSS}
T {VCM gate: the NMOS carries it at slow, where the PMOS sees only 0.45 V of Vsg; the VCM step need not settle} 650 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 670 370 0 1 {name=l121 lab=OUT}
C {lab_pin.sym} 630 400 0 0 {name=l122 lab=sel}
C {lab_pin.sym} 670 430 0 1 {name=l123 lab=VCM}
C {lab_pin.sym} 670 400 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 300 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 670 270 0 1 {name=l125 lab=VCM}
C {lab_pin.sym} 630 300 0 0 {name=l126 lab=mn}
C {lab_pin.sym} 670 330 0 1 {name=l127 lab=OUT}
C {lab_pin.sym} 670 300 0 1 {name=l128 lab=VDD}
