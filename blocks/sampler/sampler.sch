v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=IN}
C {iopin.sym} -100 -500 0 0 {name=p2 lab=TOP}
C {ipin.sym} -200 -470 0 0 {name=p3 lab=SMP}
C {ipin.sym} -200 -440 0 0 {name=p4 lab=SMPB}
C {iopin.sym} -100 -470 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -440 0 0 {name=p6 lab=VSS}

T {INPUT GATE} 0 -360 0 0 0.3 0.3 {}
T {0.5u: hold leakage sets the width} 0 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -280 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -310 0 1 {name=l1 lab=IN}
C {lab_pin.sym} -20 -280 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 -250 0 1 {name=l3 lab=mid}
C {lab_pin.sym} 20 -280 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=M2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.136p ad=0.136p ps=1.48u pd=1.48u}
C {lab_pin.sym} 20 -190 0 1 {name=l5 lab=mid}
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=SMPB}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=IN}
C {lab_pin.sym} 20 -160 0 1 {name=l8 lab=VDD}
T {carries the top of the range} 60 -170 0 0 0.2 0.2 {}
T {TOP-PLATE GATE} 300 -360 0 0 0.3 0.3 {}
T {small: top-plate capacitance} 300 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -280 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 -310 0 1 {name=l9 lab=mid}
C {lab_pin.sym} 280 -280 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 320 -250 0 1 {name=l11 lab=TOP}
C {lab_pin.sym} 320 -280 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -160 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 -190 0 1 {name=l13 lab=TOP}
C {lab_pin.sym} 280 -160 0 0 {name=l14 lab=SMPB}
C {lab_pin.sym} 320 -130 0 1 {name=l15 lab=mid}
C {lab_pin.sym} 320 -160 0 1 {name=l16 lab=VDD}

T {BOOTSTRAP} 0 -40 0 0 0.3 0.3 {}
T {The boost plate and the gate reach VDD + IN (2.2 V at 1.32 V). Every device across them sees at most VDD, and M12 keeps M13 below VDD.} 0 -20 0 0 0.2 0.2 {}
T {M5, M6 and M7 share one n-well on the boost plate, because a well on VDD would forward-bias once the plate rises above VDD.} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=C1
model=cap_cmim
w=16.0e-6
l=16.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l17 lab=boost}
C {lab_pin.sym} 0 130 0 1 {name=l18 lab=base}
T {390 fF: large against the gate load} -60 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 100 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 270 70 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 230 100 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 270 130 0 1 {name=l21 lab=boost}
C {lab_pin.sym} 270 100 0 1 {name=l22 lab=boost}
T {L 0.5u for low leakage} 250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 70 0 1 {name=l23 lab=boost}
C {lab_pin.sym} 430 100 0 0 {name=l24 lab=pass_n}
C {lab_pin.sym} 470 130 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 470 100 0 1 {name=l26 lab=boost}
T {passes the boost to the gates} 450 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 100 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 670 70 0 1 {name=l27 lab=boost}
C {lab_pin.sym} 630 100 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 670 130 0 1 {name=l29 lab=pass_n}
C {lab_pin.sym} 670 100 0 1 {name=l30 lab=boost}
T {weak: M10 overpowers it} 650 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 220 0 1 {name=l31 lab=IN}
C {lab_pin.sym} -20 250 0 0 {name=l32 lab=gate}
C {lab_pin.sym} 20 280 0 1 {name=l33 lab=base}
C {lab_pin.sym} 20 250 0 1 {name=l34 lab=VSS}
T {bootstrapped like M1 and M3} 0 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 250 0 0 {name=M9 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 220 0 1 {name=l35 lab=base}
C {lab_pin.sym} 230 250 0 0 {name=l36 lab=SMPB}
C {lab_pin.sym} 270 280 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 270 250 0 1 {name=l38 lab=VSS}
T {weak: keeps IN quiet at sampling} 250 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 250 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 470 220 0 1 {name=l39 lab=pass_n}
C {lab_pin.sym} 430 250 0 0 {name=l40 lab=SMP}
C {lab_pin.sym} 470 280 0 1 {name=l41 lab=base}
C {lab_pin.sym} 470 250 0 1 {name=l42 lab=VSS}
T {starts the bootstrap} 450 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 250 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 670 220 0 1 {name=l43 lab=pass_n}
C {lab_pin.sym} 630 250 0 0 {name=l44 lab=gate}
C {lab_pin.sym} 670 280 0 1 {name=l45 lab=base}
C {lab_pin.sym} 670 250 0 1 {name=l46 lab=VSS}
T {keeps M6 on as IN moves} 650 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 370 0 1 {name=l47 lab=gate}
C {lab_pin.sym} -20 400 0 0 {name=l48 lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l49 lab=gate_stack}
C {lab_pin.sym} 20 400 0 1 {name=l50 lab=VSS}
T {cascode: the gate exceeds VDD} 0 450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 400 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 270 370 0 1 {name=l51 lab=gate_stack}
C {lab_pin.sym} 230 400 0 0 {name=l52 lab=SMPB}
C {lab_pin.sym} 270 430 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 270 400 0 1 {name=l54 lab=VSS}
T {sets the sampling edge} 250 450 0 0 0.2 0.2 {}
