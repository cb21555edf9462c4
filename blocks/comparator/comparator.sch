v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=INP}
C {ipin.sym} -200 -470 0 0 {name=p2 lab=INN}
C {ipin.sym} -200 -440 0 0 {name=p3 lab=CLKC}
C {opin.sym} -100 -500 0 0 {name=p4 lab=OUTP}
C {opin.sym} -100 -470 0 0 {name=p5 lab=OUTN}
C {iopin.sym} -100 -440 0 0 {name=p6 lab=VDD}
C {iopin.sym} -100 -410 0 0 {name=p7 lab=VSS}

T {CLOCKS: clkc_n = not CLKC, clk_d = CLKC delayed} 0 -360 0 0 0.3 0.3 {}
T {clkc_n: tail, resets and clear gates} 0 -240 0 0 0.2 0.2 {}
T {clk_d releases the latch late} 150 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=CLKC}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=clkc_n}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=clkc_n}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=CLKC}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -300 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 170 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 130 -300 0 0 {name=l10 lab=clkc_n}
C {lab_pin.sym} 170 -270 0 1 {name=l11 lab=clk_d}
C {lab_pin.sym} 170 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 170 -230 0 1 {name=l13 lab=clk_d}
C {lab_pin.sym} 130 -200 0 0 {name=l14 lab=clkc_n}
C {lab_pin.sym} 170 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 170 -200 0 1 {name=l16 lab=VSS}

T {PREAMPLIFIER: integrates on xp and xn while CLKC is high} 400 -360 0 0 0.3 0.3 {}
T {L 1u sets the current at tt} 400 -240 0 0 0.2 0.2 {}
T {tail held at VSS in reset} 400 -130 0 0 0.2 0.2 {}
T {input cap under 2 fF a side} 550 -355 0 0 0.2 0.2 {}
T {minimum reset switches} 550 -130 0 0 0.2 0.2 {}
T {18 fF each: integration noise} 550 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=M5 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l18 lab=clkc_n}
C {lab_pin.sym} 420 -270 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 420 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 420 -230 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=l22 lab=clkc_n}
C {lab_pin.sym} 420 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -200 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -300 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 570 -330 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 530 -300 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 570 -270 0 1 {name=l27 lab=xp}
C {lab_pin.sym} 570 -300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 -200 0 0 {name=M8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 570 -230 0 1 {name=l29 lab=xp}
C {lab_pin.sym} 530 -200 0 0 {name=l30 lab=clkc_n}
C {lab_pin.sym} 570 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 570 -200 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 550 -100 0 0 {name=C1 model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 550 -130 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 550 -70 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=M9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.51p ad=0.51p ps=3.68u pd=3.68u}
C {lab_pin.sym} 720 -330 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 680 -300 0 0 {name=l36 lab=INN}
C {lab_pin.sym} 720 -270 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 720 -300 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 720 -230 0 1 {name=l39 lab=xn}
C {lab_pin.sym} 680 -200 0 0 {name=l40 lab=clkc_n}
C {lab_pin.sym} 720 -170 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 720 -200 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 -100 0 0 {name=C2 model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l43 lab=xn}
C {lab_pin.sym} 700 -70 0 1 {name=l44 lab=VSS}

T {LATCH: the faster integrating node pulls its own side low} 0 140 0 0 0.3 0.3 {}
T {1u inputs: latch offset over preamp gain} 0 360 0 0 0.2 0.2 {}
T {precharge to VDD while clk_d is low} 300 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 20 170 0 1 {name=l45 lab=ap}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=xn}
C {lab_pin.sym} 20 230 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 270 0 1 {name=l49 lab=sp}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=sn}
C {lab_pin.sym} 20 330 0 1 {name=l51 lab=ap}
C {lab_pin.sym} 20 300 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 170 170 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 130 200 0 0 {name=l54 lab=sn}
C {lab_pin.sym} 170 230 0 1 {name=l55 lab=sp}
C {lab_pin.sym} 170 200 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 170 270 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 130 300 0 0 {name=l58 lab=clk_d}
C {lab_pin.sym} 170 330 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 170 300 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=M15 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 170 0 1 {name=l61 lab=an}
C {lab_pin.sym} 280 200 0 0 {name=l62 lab=xp}
C {lab_pin.sym} 320 230 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 320 200 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 320 270 0 1 {name=l65 lab=sn}
C {lab_pin.sym} 280 300 0 0 {name=l66 lab=sp}
C {lab_pin.sym} 320 330 0 1 {name=l67 lab=an}
C {lab_pin.sym} 320 300 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 200 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 170 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 430 200 0 0 {name=l70 lab=sp}
C {lab_pin.sym} 470 230 0 1 {name=l71 lab=sn}
C {lab_pin.sym} 470 200 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 300 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 270 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 430 300 0 0 {name=l74 lab=clk_d}
C {lab_pin.sym} 470 330 0 1 {name=l75 lab=sn}
C {lab_pin.sym} 470 300 0 1 {name=l76 lab=VDD}

T {OUTPUT LATCH OUTP: cleared while CLKC is high and sp is high, set by sp low} 0 590 0 0 0.3 0.3 {}
T {low threshold: no false set} 0 810 0 0 0.2 0.2 {}
T {NOR gates, series PMOS 2x} 150 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 650 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 620 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -20 650 0 0 {name=l78 lab=sp}
C {lab_pin.sym} 20 680 0 1 {name=l79 lab=setp}
C {lab_pin.sym} 20 650 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 720 0 1 {name=l81 lab=setp}
C {lab_pin.sym} -20 750 0 0 {name=l82 lab=sp}
C {lab_pin.sym} 20 780 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 20 750 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 650 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 170 620 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 130 650 0 0 {name=l86 lab=clkc_n}
C {lab_pin.sym} 170 680 0 1 {name=l87 lab=clrp_m}
C {lab_pin.sym} 170 650 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 750 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 170 720 0 1 {name=l89 lab=clrp_m}
C {lab_pin.sym} 130 750 0 0 {name=l90 lab=setp}
C {lab_pin.sym} 170 780 0 1 {name=l91 lab=clrp}
C {lab_pin.sym} 170 750 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 650 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 620 0 1 {name=l93 lab=clrp}
C {lab_pin.sym} 280 650 0 0 {name=l94 lab=clkc_n}
C {lab_pin.sym} 320 680 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 320 650 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 750 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 720 0 1 {name=l97 lab=clrp}
C {lab_pin.sym} 280 750 0 0 {name=l98 lab=setp}
C {lab_pin.sym} 320 780 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 320 750 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 650 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 470 620 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 430 650 0 0 {name=l102 lab=clrp}
C {lab_pin.sym} 470 680 0 1 {name=l103 lab=outp_m}
C {lab_pin.sym} 470 650 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 750 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 470 720 0 1 {name=l105 lab=outp_m}
C {lab_pin.sym} 430 750 0 0 {name=l106 lab=holdp}
C {lab_pin.sym} 470 780 0 1 {name=l107 lab=OUTP}
C {lab_pin.sym} 470 750 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 650 0 0 {name=M27 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 620 0 1 {name=l109 lab=OUTP}
C {lab_pin.sym} 580 650 0 0 {name=l110 lab=clrp}
C {lab_pin.sym} 620 680 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 620 650 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 750 0 0 {name=M28 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 720 0 1 {name=l113 lab=OUTP}
C {lab_pin.sym} 580 750 0 0 {name=l114 lab=holdp}
C {lab_pin.sym} 620 780 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 620 750 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 650 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 770 620 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 730 650 0 0 {name=l118 lab=setp}
C {lab_pin.sym} 770 680 0 1 {name=l119 lab=holdp_m}
C {lab_pin.sym} 770 650 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 750 0 0 {name=M30 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 770 720 0 1 {name=l121 lab=holdp_m}
C {lab_pin.sym} 730 750 0 0 {name=l122 lab=OUTP}
C {lab_pin.sym} 770 780 0 1 {name=l123 lab=holdp}
C {lab_pin.sym} 770 750 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 650 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 620 0 1 {name=l125 lab=holdp}
C {lab_pin.sym} 880 650 0 0 {name=l126 lab=setp}
C {lab_pin.sym} 920 680 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 920 650 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=M32 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 720 0 1 {name=l129 lab=holdp}
C {lab_pin.sym} 880 750 0 0 {name=l130 lab=OUTP}
C {lab_pin.sym} 920 780 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 920 750 0 1 {name=l132 lab=VSS}

T {OUTPUT LATCH OUTN: cleared while CLKC is high and sn is high, set by sn low} 0 1040 0 0 0.3 0.3 {}
T {low threshold: no false set} 0 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M33 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 1070 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} -20 1100 0 0 {name=l134 lab=sn}
C {lab_pin.sym} 20 1130 0 1 {name=l135 lab=setn}
C {lab_pin.sym} 20 1100 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 1170 0 1 {name=l137 lab=setn}
C {lab_pin.sym} -20 1200 0 0 {name=l138 lab=sn}
C {lab_pin.sym} 20 1230 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1100 0 0 {name=M35 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 170 1070 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 130 1100 0 0 {name=l142 lab=clkc_n}
C {lab_pin.sym} 170 1130 0 1 {name=l143 lab=clrn_m}
C {lab_pin.sym} 170 1100 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 1200 0 0 {name=M36 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 170 1170 0 1 {name=l145 lab=clrn_m}
C {lab_pin.sym} 130 1200 0 0 {name=l146 lab=setn}
C {lab_pin.sym} 170 1230 0 1 {name=l147 lab=clrn}
C {lab_pin.sym} 170 1200 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1100 0 0 {name=M37 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 1070 0 1 {name=l149 lab=clrn}
C {lab_pin.sym} 280 1100 0 0 {name=l150 lab=clkc_n}
C {lab_pin.sym} 320 1130 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 320 1100 0 1 {name=l152 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M38 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 1170 0 1 {name=l153 lab=clrn}
C {lab_pin.sym} 280 1200 0 0 {name=l154 lab=setn}
C {lab_pin.sym} 320 1230 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 320 1200 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1100 0 0 {name=M39 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 470 1070 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 430 1100 0 0 {name=l158 lab=clrn}
C {lab_pin.sym} 470 1130 0 1 {name=l159 lab=outn_m}
C {lab_pin.sym} 470 1100 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 1200 0 0 {name=M40 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 470 1170 0 1 {name=l161 lab=outn_m}
C {lab_pin.sym} 430 1200 0 0 {name=l162 lab=holdn}
C {lab_pin.sym} 470 1230 0 1 {name=l163 lab=OUTN}
C {lab_pin.sym} 470 1200 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 1070 0 1 {name=l165 lab=OUTN}
C {lab_pin.sym} 580 1100 0 0 {name=l166 lab=clrn}
C {lab_pin.sym} 620 1130 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 620 1100 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1200 0 0 {name=M42 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 1170 0 1 {name=l169 lab=OUTN}
C {lab_pin.sym} 580 1200 0 0 {name=l170 lab=holdn}
C {lab_pin.sym} 620 1230 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 620 1200 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1100 0 0 {name=M43 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 770 1070 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 730 1100 0 0 {name=l174 lab=setn}
C {lab_pin.sym} 770 1130 0 1 {name=l175 lab=holdn_m}
C {lab_pin.sym} 770 1100 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1200 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.204p ad=0.204p ps=1.88u pd=1.88u}
C {lab_pin.sym} 770 1170 0 1 {name=l177 lab=holdn_m}
C {lab_pin.sym} 730 1200 0 0 {name=l178 lab=OUTN}
C {lab_pin.sym} 770 1230 0 1 {name=l179 lab=holdn}
C {lab_pin.sym} 770 1200 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1100 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 1070 0 1 {name=l181 lab=holdn}
C {lab_pin.sym} 880 1100 0 0 {name=l182 lab=setn}
C {lab_pin.sym} 920 1130 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 920 1100 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=M46 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 920 1170 0 1 {name=l185 lab=holdn}
C {lab_pin.sym} 880 1200 0 0 {name=l186 lab=OUTN}
C {lab_pin.sym} 920 1230 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 920 1200 0 1 {name=l188 lab=VSS}
