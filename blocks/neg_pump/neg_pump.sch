v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -470 0 0 {name=p2 lab=SPD}
C {ipin.sym} -200 -440 0 0 {name=p3 lab=EN}
C {iopin.sym} -100 -500 0 0 {name=p4 lab=VNEG}
C {iopin.sym} -100 -470 0 0 {name=p5 lab=VDD}
C {iopin.sym} -100 -440 0 0 {name=p6 lab=VSS}

T {INPUTS} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -270 0 0 {name=M1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -300 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -270 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -240 0 1 {name=l3 lab=en_n}
C {lab_pin.sym} 20 -270 0 1 {name=l4 lab=VDD}
T {minimum: logic} 0 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 -270 0 0 {name=M2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 -300 0 1 {name=l5 lab=en_n}
C {lab_pin.sym} 230 -270 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 270 -240 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 270 -270 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -270 0 0 {name=M3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 -300 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 480 -270 0 0 {name=l10 lab=SPD}
C {lab_pin.sym} 520 -240 0 1 {name=l11 lab=spd_n}
C {lab_pin.sym} 520 -270 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -270 0 0 {name=M4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 -300 0 1 {name=l13 lab=spd_n}
C {lab_pin.sym} 730 -270 0 0 {name=l14 lab=SPD}
C {lab_pin.sym} 770 -240 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 770 -270 0 1 {name=l16 lab=VSS}

T {16 kS/s PUMP: phase_16k = CLK and EN and not SPD} 0 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -20 0 0 {name=M5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 -50 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} -20 -20 0 0 {name=l18 lab=CLK}
C {lab_pin.sym} 20 10 0 1 {name=l19 lab=phase_n_16k}
C {lab_pin.sym} 20 -20 0 1 {name=l20 lab=VDD}
T {minimum: logic} 0 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -20 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 -50 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 230 -20 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 270 10 0 1 {name=l23 lab=phase_n_16k}
C {lab_pin.sym} 270 -20 0 1 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -20 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 -50 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 -20 0 0 {name=l26 lab=spd_n}
C {lab_pin.sym} 520 10 0 1 {name=l27 lab=phase_n_16k}
C {lab_pin.sym} 520 -20 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -20 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 770 -50 0 1 {name=l29 lab=phase_n_16k}
C {lab_pin.sym} 730 -20 0 0 {name=l30 lab=CLK}
C {lab_pin.sym} 770 10 0 1 {name=l31 lab=stack1_16k}
C {lab_pin.sym} 770 -20 0 1 {name=l32 lab=VSS}
T {0.3u: three in series} 750 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -20 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 -50 0 1 {name=l33 lab=stack1_16k}
C {lab_pin.sym} 980 -20 0 0 {name=l34 lab=EN}
C {lab_pin.sym} 1020 10 0 1 {name=l35 lab=stack2_16k}
C {lab_pin.sym} 1020 -20 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 -20 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1270 -50 0 1 {name=l37 lab=stack2_16k}
C {lab_pin.sym} 1230 -20 0 0 {name=l38 lab=spd_n}
C {lab_pin.sym} 1270 10 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1270 -20 0 1 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 180 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 150 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} -20 180 0 0 {name=l42 lab=phase_n_16k}
C {lab_pin.sym} 20 210 0 1 {name=l43 lab=phase_16k}
C {lab_pin.sym} 20 180 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 180 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 150 0 1 {name=l45 lab=phase_16k}
C {lab_pin.sym} 230 180 0 0 {name=l46 lab=phase_n_16k}
C {lab_pin.sym} 270 210 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 270 180 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 180 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 150 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 480 180 0 0 {name=l50 lab=phase_n_16k}
C {lab_pin.sym} 520 210 0 1 {name=l51 lab=gate_plate_16k}
C {lab_pin.sym} 520 180 0 1 {name=l52 lab=VDD}
T {gate_plate = phase, held high in power-down} 500 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 776 180 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 796 150 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 756 180 0 0 {name=l54 lab=running}
C {lab_pin.sym} 796 210 0 1 {name=l55 lab=gate_plate_16k}
C {lab_pin.sym} 796 180 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1026 180 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1046 150 0 1 {name=l57 lab=gate_plate_16k}
C {lab_pin.sym} 1006 180 0 0 {name=l58 lab=phase_n_16k}
C {lab_pin.sym} 1046 210 0 1 {name=l59 lab=stack3_16k}
C {lab_pin.sym} 1046 180 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1276 180 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1296 150 0 1 {name=l61 lab=stack3_16k}
C {lab_pin.sym} 1256 180 0 0 {name=l62 lab=running}
C {lab_pin.sym} 1296 210 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1296 180 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 380 0 0 {name=M17 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 350 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 380 0 0 {name=l66 lab=phase_n_16k}
C {lab_pin.sym} 20 410 0 1 {name=l67 lab=drive1_16k}
C {lab_pin.sym} 20 380 0 1 {name=l68 lab=VDD}
T {L 0.5u: slow plate edges let the switch gates lead, so a pump node never rises far above VSS} 0 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 546 380 0 0 {name=M18 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 566 350 0 1 {name=l69 lab=drive1_16k}
C {lab_pin.sym} 526 380 0 0 {name=l70 lab=phase_n_16k}
C {lab_pin.sym} 566 410 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 566 380 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 796 380 0 0 {name=M19 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 816 350 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 776 380 0 0 {name=l74 lab=phase_16k}
C {lab_pin.sym} 816 410 0 1 {name=l75 lab=drive2_16k}
C {lab_pin.sym} 816 380 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1046 380 0 0 {name=M20 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1066 350 0 1 {name=l77 lab=drive2_16k}
C {lab_pin.sym} 1026 380 0 0 {name=l78 lab=phase_16k}
C {lab_pin.sym} 1066 410 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1066 380 0 1 {name=l80 lab=VSS}

T {16 kS/s PUMP SWITCHES} 0 540 0 0 0.3 0.3 {}
T {Every device on a node below VSS is a PMOS with its well on VSS, so no junction there is forward-biased.} 0 565 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 630 0 0 {name=C1
model=cap_cmim
w=1.3e-6
l=1.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 600 0 1 {name=l81 lab=gate1_16k}
C {lab_pin.sym} 0 660 0 1 {name=l82 lab=gate_plate_16k}
T {2.7 fF: swings the switch gates to about -1 V against their 1 fF} 0 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 392 630 0 0 {name=C2
model=cap_cmim
w=1.3e-6
l=1.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 392 600 0 1 {name=l83 lab=gate2_16k}
C {lab_pin.sym} 392 660 0 1 {name=l84 lab=phase_n_16k}
C {sg13g2_pr/cap_cmim.sym} 642 630 0 0 {name=C3
model=cap_cmim
w=5.8e-6
l=5.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 642 600 0 1 {name=l85 lab=pump1_16k}
C {lab_pin.sym} 642 660 0 1 {name=l86 lab=drive1_16k}
T {51 fF: 25 nA into VNEG at 256 kHz, four times the 6 nA rule} 642 680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1006 630 0 0 {name=C4
model=cap_cmim
w=5.8e-6
l=5.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1006 600 0 1 {name=l87 lab=pump2_16k}
C {lab_pin.sym} 1006 660 0 1 {name=l88 lab=drive2_16k}
C {sg13g2_pr/sg13_lv_pmos.sym} 1256 630 0 0 {name=M21 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1276 600 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 1236 630 0 0 {name=l90 lab=gate2_16k}
C {lab_pin.sym} 1276 660 0 1 {name=l91 lab=gate1_16k}
C {lab_pin.sym} 1276 630 0 1 {name=l92 lab=VSS}
T {resets a gate node to VSS} 1256 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1506 630 0 0 {name=M22 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1526 600 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1486 630 0 0 {name=l94 lab=gate1_16k}
C {lab_pin.sym} 1526 660 0 1 {name=l95 lab=gate2_16k}
C {lab_pin.sym} 1526 630 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 830 0 0 {name=M23 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 800 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} -20 830 0 0 {name=l98 lab=gate2_16k}
C {lab_pin.sym} 20 860 0 1 {name=l99 lab=pump1_16k}
C {lab_pin.sym} 20 830 0 1 {name=l100 lab=VSS}
T {resets a pump node to VSS} 0 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 830 0 0 {name=M24 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 800 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 230 830 0 0 {name=l102 lab=gate1_16k}
C {lab_pin.sym} 270 860 0 1 {name=l103 lab=pump2_16k}
C {lab_pin.sym} 270 830 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 830 0 0 {name=M25 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 800 0 1 {name=l105 lab=VNEG}
C {lab_pin.sym} 480 830 0 0 {name=l106 lab=gate1_16k}
C {lab_pin.sym} 520 860 0 1 {name=l107 lab=pump1_16k}
C {lab_pin.sym} 520 830 0 1 {name=l108 lab=VSS}
T {passes a pump node to VNEG} 500 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 830 0 0 {name=M26 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 800 0 1 {name=l109 lab=VNEG}
C {lab_pin.sym} 730 830 0 0 {name=l110 lab=gate2_16k}
C {lab_pin.sym} 770 860 0 1 {name=l111 lab=pump2_16k}
C {lab_pin.sym} 770 830 0 1 {name=l112 lab=VSS}

T {250 kS/s PUMP: phase_250k = CLK and EN and SPD} 0 990 0 0 0.3 0.3 {}
T {SPD picks one pump. One pump's current follows the clock sixteenfold, which moves the clamp 0.11 V at fast and 85 C, and the window there is 0.08 V.} 0 1015 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1080 0 0 {name=M27 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1050 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} -20 1080 0 0 {name=l114 lab=CLK}
C {lab_pin.sym} 20 1110 0 1 {name=l115 lab=phase_n_250k}
C {lab_pin.sym} 20 1080 0 1 {name=l116 lab=VDD}
T {minimum: logic} 0 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1080 0 0 {name=M28 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 1050 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 230 1080 0 0 {name=l118 lab=EN}
C {lab_pin.sym} 270 1110 0 1 {name=l119 lab=phase_n_250k}
C {lab_pin.sym} 270 1080 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1080 0 0 {name=M29 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1050 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 480 1080 0 0 {name=l122 lab=SPD}
C {lab_pin.sym} 520 1110 0 1 {name=l123 lab=phase_n_250k}
C {lab_pin.sym} 520 1080 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1080 0 0 {name=M30 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 770 1050 0 1 {name=l125 lab=phase_n_250k}
C {lab_pin.sym} 730 1080 0 0 {name=l126 lab=CLK}
C {lab_pin.sym} 770 1110 0 1 {name=l127 lab=stack1_250k}
C {lab_pin.sym} 770 1080 0 1 {name=l128 lab=VSS}
T {0.3u: three in series} 750 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1080 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1020 1050 0 1 {name=l129 lab=stack1_250k}
C {lab_pin.sym} 980 1080 0 0 {name=l130 lab=EN}
C {lab_pin.sym} 1020 1110 0 1 {name=l131 lab=stack2_250k}
C {lab_pin.sym} 1020 1080 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1080 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 1270 1050 0 1 {name=l133 lab=stack2_250k}
C {lab_pin.sym} 1230 1080 0 0 {name=l134 lab=SPD}
C {lab_pin.sym} 1270 1110 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1270 1080 0 1 {name=l136 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1280 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1250 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} -20 1280 0 0 {name=l138 lab=phase_n_250k}
C {lab_pin.sym} 20 1310 0 1 {name=l139 lab=phase_250k}
C {lab_pin.sym} 20 1280 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1280 0 0 {name=M34 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 1250 0 1 {name=l141 lab=phase_250k}
C {lab_pin.sym} 230 1280 0 0 {name=l142 lab=phase_n_250k}
C {lab_pin.sym} 270 1310 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 270 1280 0 1 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1280 0 0 {name=M35 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 1250 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 480 1280 0 0 {name=l146 lab=phase_n_250k}
C {lab_pin.sym} 520 1310 0 1 {name=l147 lab=gate_plate_250k}
C {lab_pin.sym} 520 1280 0 1 {name=l148 lab=VDD}
T {gate_plate = phase, held high in power-down} 500 1330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 776 1280 0 0 {name=M36 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 796 1250 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 756 1280 0 0 {name=l150 lab=running}
C {lab_pin.sym} 796 1310 0 1 {name=l151 lab=gate_plate_250k}
C {lab_pin.sym} 796 1280 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1026 1280 0 0 {name=M37 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1046 1250 0 1 {name=l153 lab=gate_plate_250k}
C {lab_pin.sym} 1006 1280 0 0 {name=l154 lab=phase_n_250k}
C {lab_pin.sym} 1046 1310 0 1 {name=l155 lab=stack3_250k}
C {lab_pin.sym} 1046 1280 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1276 1280 0 0 {name=M38 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1296 1250 0 1 {name=l157 lab=stack3_250k}
C {lab_pin.sym} 1256 1280 0 0 {name=l158 lab=running}
C {lab_pin.sym} 1296 1310 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1296 1280 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1480 0 0 {name=M39 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1450 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} -20 1480 0 0 {name=l162 lab=phase_n_250k}
C {lab_pin.sym} 20 1510 0 1 {name=l163 lab=drive1_250k}
C {lab_pin.sym} 20 1480 0 1 {name=l164 lab=VDD}
T {L 0.5u: slow plate edges let the switch gates lead, so a pump node never rises far above VSS} 0 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 546 1480 0 0 {name=M40 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 566 1450 0 1 {name=l165 lab=drive1_250k}
C {lab_pin.sym} 526 1480 0 0 {name=l166 lab=phase_n_250k}
C {lab_pin.sym} 566 1510 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 566 1480 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 796 1480 0 0 {name=M41 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 816 1450 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 776 1480 0 0 {name=l170 lab=phase_250k}
C {lab_pin.sym} 816 1510 0 1 {name=l171 lab=drive2_250k}
C {lab_pin.sym} 816 1480 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1046 1480 0 0 {name=M42 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1066 1450 0 1 {name=l173 lab=drive2_250k}
C {lab_pin.sym} 1026 1480 0 0 {name=l174 lab=phase_250k}
C {lab_pin.sym} 1066 1510 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1066 1480 0 1 {name=l176 lab=VSS}

T {250 kS/s PUMP SWITCHES} 0 1640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 1730 0 0 {name=C5
model=cap_cmim
w=1.3e-6
l=1.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 1700 0 1 {name=l177 lab=gate1_250k}
C {lab_pin.sym} 0 1760 0 1 {name=l178 lab=gate_plate_250k}
T {2.7 fF: swings the switch gates to about -1 V against their 1 fF} 0 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 392 1730 0 0 {name=C6
model=cap_cmim
w=1.3e-6
l=1.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 392 1700 0 1 {name=l179 lab=gate2_250k}
C {lab_pin.sym} 392 1760 0 1 {name=l180 lab=phase_n_250k}
C {sg13g2_pr/cap_cmim.sym} 642 1730 0 0 {name=C7
model=cap_cmim
w=1.8e-6
l=1.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 642 1700 0 1 {name=l181 lab=pump1_250k}
C {lab_pin.sym} 642 1760 0 1 {name=l182 lab=drive1_250k}
T {5.2 fF: at 4 MHz 1.6 times the 16 kS/s pump, which covers the 15 nA of dumps, so the clamp current hardly moves with the rate} 642 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1369 1730 0 0 {name=C8
model=cap_cmim
w=1.8e-6
l=1.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1369 1700 0 1 {name=l183 lab=pump2_250k}
C {lab_pin.sym} 1369 1760 0 1 {name=l184 lab=drive2_250k}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1930 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1900 0 1 {name=l185 lab=VSS}
C {lab_pin.sym} -20 1930 0 0 {name=l186 lab=gate2_250k}
C {lab_pin.sym} 20 1960 0 1 {name=l187 lab=gate1_250k}
C {lab_pin.sym} 20 1930 0 1 {name=l188 lab=VSS}
T {resets a gate node to VSS} 0 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1930 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 1900 0 1 {name=l189 lab=VSS}
C {lab_pin.sym} 230 1930 0 0 {name=l190 lab=gate1_250k}
C {lab_pin.sym} 270 1960 0 1 {name=l191 lab=gate2_250k}
C {lab_pin.sym} 270 1930 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2130 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 2100 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} -20 2130 0 0 {name=l194 lab=gate2_250k}
C {lab_pin.sym} 20 2160 0 1 {name=l195 lab=pump1_250k}
C {lab_pin.sym} 20 2130 0 1 {name=l196 lab=VSS}
T {resets a pump node to VSS} 0 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2130 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 2100 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 230 2130 0 0 {name=l198 lab=gate1_250k}
C {lab_pin.sym} 270 2160 0 1 {name=l199 lab=pump2_250k}
C {lab_pin.sym} 270 2130 0 1 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 2130 0 0 {name=M47 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 2100 0 1 {name=l201 lab=VNEG}
C {lab_pin.sym} 480 2130 0 0 {name=l202 lab=gate1_250k}
C {lab_pin.sym} 520 2160 0 1 {name=l203 lab=pump1_250k}
C {lab_pin.sym} 520 2130 0 1 {name=l204 lab=VSS}
T {passes a pump node to VNEG} 500 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 2130 0 0 {name=M48 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 770 2100 0 1 {name=l205 lab=VNEG}
C {lab_pin.sym} 730 2130 0 0 {name=l206 lab=gate2_250k}
C {lab_pin.sym} 770 2160 0 1 {name=l207 lab=pump2_250k}
C {lab_pin.sym} 770 2130 0 1 {name=l208 lab=VSS}

T {OUTPUT} 0 2290 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2380 0 0 {name=M49 l=0.5u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.748p ad=0.748p ps=5.08u pd=5.08u}
C {lab_pin.sym} 20 2350 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} -20 2380 0 0 {name=l210 lab=VNEG}
C {lab_pin.sym} 20 2410 0 1 {name=l211 lab=VNEG}
C {lab_pin.sym} 20 2380 0 1 {name=l212 lab=VSS}
T {2.2/0.5: about -0.15 V at fast and 85 C, -0.24 V at tt and -0.33 V at slow; well on VSS} 0 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 518 2380 0 0 {name=C9
model=cap_cmim
w=50.0e-6
l=50.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 518 2350 0 1 {name=l213 lab=VNEG}
C {lab_pin.sym} 518 2410 0 1 {name=l214 lab=VSS}
T {3.76 pF: a 60 fC dump moves VNEG 16 mV at cap_bcs} 518 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 827 2380 0 0 {name=C10
model=cap_cmim
w=17.0e-6
l=17.0e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 827 2350 0 1 {name=l215 lab=VNEG}
C {lab_pin.sym} 827 2410 0 1 {name=l216 lab=kick}
T {0.44 pF, a tenth of VNEG's capacitance: its plate falls with EN and puts VNEG at -0.1 VDD at once, so start-up waits for no pump} 827 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1571 2380 0 0 {name=M50 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 1591 2350 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 1551 2380 0 0 {name=l218 lab=en_n}
C {lab_pin.sym} 1591 2410 0 1 {name=l219 lab=kick_n}
C {lab_pin.sym} 1591 2380 0 1 {name=l220 lab=VDD}
T {kick falls after the tie has let go} 1571 2430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2580 0 0 {name=M51 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 2550 0 1 {name=l221 lab=kick_n}
C {lab_pin.sym} -20 2580 0 0 {name=l222 lab=en_n}
C {lab_pin.sym} 20 2610 0 1 {name=l223 lab=VSS}
C {lab_pin.sym} 20 2580 0 1 {name=l224 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2580 0 0 {name=M52 l=2u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 2550 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 230 2580 0 0 {name=l226 lab=kick_n}
C {lab_pin.sym} 270 2610 0 1 {name=l227 lab=kick}
C {lab_pin.sym} 270 2580 0 1 {name=l228 lab=VDD}
T {L 2u: kick rises slowly into power-down, while the tie holds VNEG} 250 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2780 0 0 {name=M53 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 2750 0 1 {name=l229 lab=kick}
C {lab_pin.sym} -20 2780 0 0 {name=l230 lab=kick_n}
C {lab_pin.sym} 20 2810 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 20 2780 0 1 {name=l232 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 2780 0 0 {name=M54 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 2750 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 230 2780 0 0 {name=l234 lab=kick}
C {lab_pin.sym} 270 2810 0 1 {name=l235 lab=running}
C {lab_pin.sym} 270 2780 0 1 {name=l236 lab=VDD}
T {running falls once VNEG is tied, and the switch gates come back to VSS} 250 2830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 675 2780 0 0 {name=M55 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 695 2750 0 1 {name=l237 lab=running}
C {lab_pin.sym} 655 2780 0 0 {name=l238 lab=kick}
C {lab_pin.sym} 695 2810 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 695 2780 0 1 {name=l240 lab=VSS}

T {POWER-DOWN TIE} 0 2940 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3030 0 0 {name=M56 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 3000 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} -20 3030 0 0 {name=l242 lab=EN}
C {lab_pin.sym} 20 3060 0 1 {name=l243 lab=tie}
C {lab_pin.sym} 20 3030 0 1 {name=l244 lab=VDD}
T {L 1u: off across VDD - VNEG} 0 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 3030 0 0 {name=M57 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 270 3000 0 1 {name=l245 lab=tie}
C {lab_pin.sym} 230 3030 0 0 {name=l246 lab=EN}
C {lab_pin.sym} 270 3060 0 1 {name=l247 lab=VNEG}
C {lab_pin.sym} 270 3030 0 1 {name=l248 lab=VSS}
T {pulls the tie gate to VNEG} 250 3080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 3030 0 0 {name=M58 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 520 3000 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 480 3030 0 0 {name=l250 lab=tie}
C {lab_pin.sym} 520 3060 0 1 {name=l251 lab=VNEG}
C {lab_pin.sym} 520 3030 0 1 {name=l252 lab=VSS}
T {minimum: its VGS = 0 leakage loads VNEG while running} 500 3080 0 0 0.2 0.2 {}
