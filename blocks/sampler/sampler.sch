v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -200 -560 0 0 0.3 0.3 {}
T {SMP runs the bootstrap and the NMOS halves, TRACKB the PMOS halves alone. In power-down kosar_core holds SMP low and TRACKB low, so the bootstrap capacitor is charged from the supplies and the plate follows the input through the PMOS halves and the parking switches.} -200 -620 0 0 0.2 0.2 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=IN}
C {iopin.sym} -100 -500 0 0 {name=p2 lab=TOP}
C {ipin.sym} -200 -470 0 0 {name=p3 lab=SMP}
C {ipin.sym} -200 -440 0 0 {name=p4 lab=TRACKB}
C {iopin.sym} -100 -410 0 0 {name=p7 lab=VNEG}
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
C {lab_pin.sym} -20 -160 0 0 {name=l6 lab=TRACKB}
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
C {lab_pin.sym} 280 -160 0 0 {name=l14 lab=TRACKB}
C {lab_pin.sym} 320 -130 0 1 {name=l15 lab=mid}
C {lab_pin.sym} 320 -160 0 1 {name=l16 lab=VDD}

T {BOOTSTRAP} 0 -40 0 0 0.3 0.3 {}
T {The boost plate and the gate reach VDD + IN (2.2 V at 1.32 V), and the cascode M12 keeps the pull-down stack below VDD.} 0 -20 0 0 0.2 0.2 {}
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
C {sg13g2_pr/cap_cmim.sym} -200 250 0 0 {name=C2
model=cap_cmim
w=6.0e-6
l=6.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} -200 220 0 1 {name=l99 lab=base}
C {lab_pin.sym} -200 280 0 1 {name=l98 lab=VSS}
T {55 fF: holds the boost plate near VDD when M10 dumps pass_n into base} -260 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 100 0 0 {name=M5 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 270 70 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 230 100 0 0 {name=l20 lab=gate}
C {lab_pin.sym} 270 130 0 1 {name=l21 lab=boost}
C {lab_pin.sym} 270 100 0 1 {name=l22 lab=boost}
T {L 0.5u for low leakage} 250 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 100 0 0 {name=M6 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 70 0 1 {name=l23 lab=boost}
C {lab_pin.sym} 430 100 0 0 {name=l24 lab=pass_n}
C {lab_pin.sym} 470 130 0 1 {name=l25 lab=gate}
C {lab_pin.sym} 470 100 0 1 {name=l26 lab=boost}
T {passes the boost to the gates. L 1u keeps its hold leakage into VNEG near 0.1 nA} 450 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 100 0 0 {name=M7 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 670 70 0 1 {name=l27 lab=boost}
C {lab_pin.sym} 630 100 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 670 130 0 1 {name=l29 lab=pass_n}
C {lab_pin.sym} 670 100 0 1 {name=l30 lab=boost}
T {weak and long: while the gate is still low it drains the boost plate through M10} 650 150 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 230 250 0 0 {name=l36 lab=smp_n}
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
T {GATE PULL-DOWN} 0 370 0 0 0.3 0.3 {}
T {The gate node ends the hold at VNEG, so the top-side NMOS stays off with the plate at 0 V and the input at 0.9 V. Every device here adds leakage into VNEG, and the pump can take only a few nA.} 0 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 470 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 440 0 1 {name=l101 lab=gate}
C {lab_pin.sym} -20 470 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l103 lab=gate_stack}
C {lab_pin.sym} 20 470 0 1 {name=l104 lab=VSS}
T {cascode, since the gate exceeds VDD. Narrow, because its gate current in hold flows into VNEG} 0 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 470 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 440 0 1 {name=l105 lab=gate_stack}
C {lab_pin.sym} 230 470 0 0 {name=l106 lab=hold_level}
C {lab_pin.sym} 270 500 0 1 {name=l107 lab=pull1}
C {lab_pin.sym} 270 470 0 1 {name=l108 lab=VSS}
T {four in series at 0.15u: off leakage into VNEG while tracking} 250 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 470 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 470 440 0 1 {name=l109 lab=pull1}
C {lab_pin.sym} 430 470 0 0 {name=l110 lab=hold_level}
C {lab_pin.sym} 470 500 0 1 {name=l111 lab=pull2}
C {lab_pin.sym} 470 470 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 470 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 670 440 0 1 {name=l113 lab=pull2}
C {lab_pin.sym} 630 470 0 0 {name=l114 lab=hold_level}
C {lab_pin.sym} 670 500 0 1 {name=l115 lab=pull3}
C {lab_pin.sym} 670 470 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 470 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 870 440 0 1 {name=l117 lab=pull3}
C {lab_pin.sym} 830 470 0 0 {name=l118 lab=hold_level}
C {lab_pin.sym} 870 500 0 1 {name=l119 lab=VNEG}
C {lab_pin.sym} 870 470 0 1 {name=l120 lab=VSS}
T {LEVEL SHIFTER} 0 620 0 0 0.3 0.3 {}
T {hold_level is at VDD in hold and at VNEG while tracking, and track_level is its complement. Each stack is held off by the other output at VNEG, so no NMOS on VNEG has its gate above VNEG when it should be off.} 0 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 720 0 0 {name=M17 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 690 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} -20 720 0 0 {name=l122 lab=SMP}
C {lab_pin.sym} 20 750 0 1 {name=l123 lab=hold_up}
C {lab_pin.sym} 20 720 0 1 {name=l124 lab=VDD}
T {two in series, short: low off leakage and a small kick on the output} 0 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 720 0 0 {name=M18 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 690 0 1 {name=l125 lab=hold_up}
C {lab_pin.sym} 230 720 0 0 {name=l126 lab=SMP}
C {lab_pin.sym} 270 750 0 1 {name=l127 lab=hold_level}
C {lab_pin.sym} 270 720 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 870 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 840 0 1 {name=l129 lab=hold_level}
C {lab_pin.sym} -20 870 0 0 {name=l130 lab=SMP}
C {lab_pin.sym} 20 900 0 1 {name=l131 lab=hold1}
C {lab_pin.sym} 20 870 0 1 {name=l132 lab=VSS}
T {opens the stack while M17 and M18 lift the output} 0 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 870 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 840 0 1 {name=l133 lab=hold1}
C {lab_pin.sym} 230 870 0 0 {name=l134 lab=track_level}
C {lab_pin.sym} 270 900 0 1 {name=l135 lab=hold2}
C {lab_pin.sym} 270 870 0 1 {name=l136 lab=VSS}
T {held off by track_level at VNEG} 250 920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 870 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 840 0 1 {name=l137 lab=hold2}
C {lab_pin.sym} 480 870 0 0 {name=l138 lab=track_level}
C {lab_pin.sym} 520 900 0 1 {name=l139 lab=hold3}
C {lab_pin.sym} 520 870 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 870 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 840 0 1 {name=l141 lab=hold3}
C {lab_pin.sym} 730 870 0 0 {name=l142 lab=track_level}
C {lab_pin.sym} 770 900 0 1 {name=l143 lab=hold4}
C {lab_pin.sym} 770 870 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 870 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 840 0 1 {name=l145 lab=hold4}
C {lab_pin.sym} 980 870 0 0 {name=l146 lab=track_level}
C {lab_pin.sym} 1020 900 0 1 {name=l147 lab=VNEG}
C {lab_pin.sym} 1020 870 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1020 0 0 {name=M24 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 990 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} -20 1020 0 0 {name=l150 lab=smp_n}
C {lab_pin.sym} 20 1050 0 1 {name=l151 lab=track_up}
C {lab_pin.sym} 20 1020 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1020 0 0 {name=M25 l=0.3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 990 0 1 {name=l153 lab=track_up}
C {lab_pin.sym} 230 1020 0 0 {name=l154 lab=smp_n}
C {lab_pin.sym} 270 1050 0 1 {name=l155 lab=track_level}
C {lab_pin.sym} 270 1020 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1170 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1140 0 1 {name=l157 lab=track_level}
C {lab_pin.sym} -20 1170 0 0 {name=l158 lab=smp_n}
C {lab_pin.sym} 20 1200 0 1 {name=l159 lab=track1}
C {lab_pin.sym} 20 1170 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1170 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 1140 0 1 {name=l161 lab=track1}
C {lab_pin.sym} 230 1170 0 0 {name=l162 lab=hold_level}
C {lab_pin.sym} 270 1200 0 1 {name=l163 lab=track2}
C {lab_pin.sym} 270 1170 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1170 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1140 0 1 {name=l165 lab=track2}
C {lab_pin.sym} 480 1170 0 0 {name=l166 lab=hold_level}
C {lab_pin.sym} 520 1200 0 1 {name=l167 lab=track3}
C {lab_pin.sym} 520 1170 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1170 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 1140 0 1 {name=l169 lab=track3}
C {lab_pin.sym} 730 1170 0 0 {name=l170 lab=hold_level}
C {lab_pin.sym} 770 1200 0 1 {name=l171 lab=track4}
C {lab_pin.sym} 770 1170 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1170 0 0 {name=M30 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1020 1140 0 1 {name=l173 lab=track4}
C {lab_pin.sym} 980 1170 0 0 {name=l174 lab=hold_level}
C {lab_pin.sym} 1020 1200 0 1 {name=l175 lab=VNEG}
C {lab_pin.sym} 1020 1170 0 1 {name=l176 lab=VSS}
T {SMP COMPLEMENT} 1250 620 0 0 0.3 0.3 {}
T {for the base pull-down and the level shifter; TRACKB stays low in power-down} 1250 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 720 0 0 {name=M31 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 1270 690 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 1230 720 0 0 {name=l178 lab=SMP}
C {lab_pin.sym} 1270 750 0 1 {name=l179 lab=smp_n}
C {lab_pin.sym} 1270 720 0 1 {name=l180 lab=VDD}
T {light load: four small gates} 1250 770 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 870 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1270 840 0 1 {name=l181 lab=smp_n}
C {lab_pin.sym} 1230 870 0 0 {name=l182 lab=SMP}
C {lab_pin.sym} 1270 900 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1270 870 0 1 {name=l184 lab=VSS}
T {PARKING SWITCHES} 1250 -400 0 0 0.3 0.3 {}
T {The PMOS halves barely conduct below about 0.3 V, so in power-down mid and TOP reach the input there through these. Minimum size: longer devices leak more in hold on this process, and stacked pairs left nodes that only leakage held.} 1250 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -280 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1270 -310 0 1 {name=l201 lab=IN}
C {lab_pin.sym} 1230 -280 0 0 {name=l202 lab=park}
C {lab_pin.sym} 1270 -250 0 1 {name=l203 lab=mid}
C {lab_pin.sym} 1270 -280 0 1 {name=l204 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -280 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1470 -310 0 1 {name=l205 lab=mid}
C {lab_pin.sym} 1430 -280 0 0 {name=l206 lab=park}
C {lab_pin.sym} 1470 -250 0 1 {name=l207 lab=TOP}
C {lab_pin.sym} 1470 -280 0 1 {name=l208 lab=VSS}
T {PARKING GATE} 1250 -120 0 0 0.3 0.3 {}
T {park is at VDD only while SMP and TRACKB are both low, which is power-down (SMP is gated by EN, TRACKB is not), and on VNEG otherwise. At the sampling instant TRACKB rises before hold_level, which follows SMP through the level shifter.} 1250 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -20 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1470 -50 0 1 {name=l217 lab=hold_level}
C {lab_pin.sym} 1430 -20 0 0 {name=l218 lab=TRACKB}
C {lab_pin.sym} 1470 10 0 1 {name=l219 lab=park}
C {lab_pin.sym} 1470 -20 0 1 {name=l220 lab=VDD}
T {passes hold_level, VDD in power-down; minimum, so TRACKB's edges barely kick park} 1450 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1650 -20 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1670 -50 0 1 {name=l225 lab=park}
C {lab_pin.sym} 1630 -20 0 0 {name=l226 lab=TRACKB}
C {lab_pin.sym} 1670 10 0 1 {name=l227 lab=VNEG}
C {lab_pin.sym} 1670 -20 0 1 {name=l228 lab=VSS}
T {minimum: park holds only two gates} 1650 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1850 -20 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1870 -50 0 1 {name=l229 lab=park}
C {lab_pin.sym} 1830 -20 0 0 {name=l230 lab=track_level}
C {lab_pin.sym} 1870 10 0 1 {name=l231 lab=VNEG}
C {lab_pin.sym} 1870 -20 0 1 {name=l232 lab=VSS}
T {track_level swings VDD to VNEG, so VGS = 0 when off} 1850 30 0 0 0.2 0.2 {}
