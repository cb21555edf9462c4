v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -200 -560 0 0 0.3 0.3 {}
C {ipin.sym} -200 -500 0 0 {name=p1 lab=CLK}
C {ipin.sym} -200 -470 0 0 {name=p2 lab=CONV}
C {ipin.sym} -200 -440 0 0 {name=p3 lab=SPD}
C {opin.sym} -100 -500 0 0 {name=p4 lab=CLKC}
C {opin.sym} -100 -470 0 0 {name=p5 lab=PH1}
C {iopin.sym} -100 -440 0 0 {name=p6 lab=VDD}
C {iopin.sym} -100 -410 0 0 {name=p7 lab=VSS}

T {COMPARATOR CLOCK: CLKC = CLK and CONV} 0 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=clkc_n}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -300 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 170 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 130 -300 0 0 {name=l6 lab=CONV}
C {lab_pin.sym} 170 -270 0 1 {name=l7 lab=clkc_n}
C {lab_pin.sym} 170 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M3 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 20 -230 0 1 {name=l9 lab=clkc_n}
C {lab_pin.sym} -20 -200 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 20 -170 0 1 {name=l11 lab=clkc_stack}
C {lab_pin.sym} 20 -200 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 -200 0 0 {name=M4 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.153p ad=0.153p ps=1.58u pd=1.58u}
C {lab_pin.sym} 170 -230 0 1 {name=l13 lab=clkc_stack}
C {lab_pin.sym} 130 -200 0 0 {name=l14 lab=CONV}
C {lab_pin.sym} 170 -170 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 170 -200 0 1 {name=l16 lab=VSS}
T {2u/1u: sharp CLKC edges into the comparator clock tree and its wire} 300 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 320 -330 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 280 -300 0 0 {name=l18 lab=clkc_n}
C {lab_pin.sym} 320 -270 0 1 {name=l19 lab=CLKC}
C {lab_pin.sym} 320 -300 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 320 -230 0 1 {name=l21 lab=CLKC}
C {lab_pin.sym} 280 -200 0 0 {name=l22 lab=clkc_n}
C {lab_pin.sym} 320 -170 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 320 -200 0 1 {name=l24 lab=VSS}

T {MODE: spd_n = not SPD} 500 -360 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 520 -330 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 480 -300 0 0 {name=l26 lab=SPD}
C {lab_pin.sym} 520 -270 0 1 {name=l27 lab=spd_n}
C {lab_pin.sym} 520 -300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 -230 0 1 {name=l29 lab=spd_n}
C {lab_pin.sym} 480 -200 0 0 {name=l30 lab=SPD}
C {lab_pin.sym} 520 -170 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 520 -200 0 1 {name=l32 lab=VSS}

T {PH1 TIMER: node ramp charges slowly after the CLK fall and is reset while CLK is high} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 -30 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l34 lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l35 lab=pullup}
C {lab_pin.sym} 20 0 0 1 {name=l36 lab=VDD}
T {long L sets the short PH1, about 25 ns at tt} 150 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 0 0 0 {name=M10 l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 170 -30 0 1 {name=l37 lab=pullup}
C {lab_pin.sym} 130 0 0 0 {name=l38 lab=spd_n}
C {lab_pin.sym} 170 30 0 1 {name=l39 lab=ramp}
C {lab_pin.sym} 170 0 0 1 {name=l40 lab=VDD}
T {always on, L = 80u and the extra capacitor set the long PH1, about 500 ns at tt} 300 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M11 l=80u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 320 -30 0 1 {name=l41 lab=pullup}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 320 30 0 1 {name=l43 lab=ramp}
C {lab_pin.sym} 320 0 0 1 {name=l44 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 70 0 1 {name=l45 lab=ramp}
C {lab_pin.sym} -20 100 0 0 {name=l46 lab=CLK}
C {lab_pin.sym} 20 130 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 150 100 0 0 {name=C1 model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 150 70 0 1 {name=l49 lab=ramp}
C {lab_pin.sym} 150 130 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=M13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 70 0 1 {name=l51 lab=ramp}
C {lab_pin.sym} 280 100 0 0 {name=l52 lab=spd_n}
C {lab_pin.sym} 320 130 0 1 {name=l53 lab=ramp_slow}
C {lab_pin.sym} 320 100 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 450 100 0 0 {name=C2 model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 450 70 0 1 {name=l55 lab=ramp_slow}
C {lab_pin.sym} 450 130 0 1 {name=l56 lab=VSS}
T {holds the idle extra capacitor at ground in the fast mode, so it never floats} 550 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 100 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 570 70 0 1 {name=l57 lab=ramp_slow}
C {lab_pin.sym} 530 100 0 0 {name=l58 lab=SPD}
C {lab_pin.sym} 570 130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 570 100 0 1 {name=l60 lab=VSS}

T {RAMP DETECTOR} 0 200 0 0 0.3 0.3 {}
T {A weak PMOS limits the crowbar current while the slow ramp crosses the threshold.} 0 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M15 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 20 270 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l62 lab=ramp}
C {lab_pin.sym} 20 330 0 1 {name=l63 lab=detect_n}
C {lab_pin.sym} 20 300 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=detect_n}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=ramp}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=VSS}
T {weak NMOS: detect_n rises slowly only while CLK is high, where PH1 is held low} 150 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 300 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 170 270 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 130 300 0 0 {name=l70 lab=detect_n}
C {lab_pin.sym} 170 330 0 1 {name=l71 lab=detect}
C {lab_pin.sym} 170 300 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 400 0 0 {name=M18 l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.051p ad=0.051p ps=0.98u pd=0.98u}
C {lab_pin.sym} 170 370 0 1 {name=l73 lab=detect}
C {lab_pin.sym} 130 400 0 0 {name=l74 lab=detect_n}
C {lab_pin.sym} 170 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 170 400 0 1 {name=l76 lab=VSS}

T {PH1 = not (CLK or detect), buffered for 19 driver inputs of about 2 fF} 300 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=M19 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 320 270 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l78 lab=CLK}
C {lab_pin.sym} 320 330 0 1 {name=l79 lab=ph1_stack}
C {lab_pin.sym} 320 300 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 300 0 0 {name=M20 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.272p ad=0.272p ps=2.28u pd=2.28u}
C {lab_pin.sym} 470 270 0 1 {name=l81 lab=ph1_stack}
C {lab_pin.sym} 430 300 0 0 {name=l82 lab=detect}
C {lab_pin.sym} 470 330 0 1 {name=l83 lab=ph1_early}
C {lab_pin.sym} 470 300 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 320 370 0 1 {name=l85 lab=ph1_early}
C {lab_pin.sym} 280 400 0 0 {name=l86 lab=CLK}
C {lab_pin.sym} 320 430 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 400 0 0 {name=M22 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 470 370 0 1 {name=l89 lab=ph1_early}
C {lab_pin.sym} 430 400 0 0 {name=l90 lab=detect}
C {lab_pin.sym} 470 430 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 470 400 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 620 270 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l94 lab=ph1_early}
C {lab_pin.sym} 620 330 0 1 {name=l95 lab=ph1_n}
C {lab_pin.sym} 620 300 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 620 370 0 1 {name=l97 lab=ph1_n}
C {lab_pin.sym} 580 400 0 0 {name=l98 lab=ph1_early}
C {lab_pin.sym} 620 430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 300 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 770 270 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 730 300 0 0 {name=l102 lab=ph1_n}
C {lab_pin.sym} 770 330 0 1 {name=l103 lab=PH1}
C {lab_pin.sym} 770 300 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 770 370 0 1 {name=l105 lab=PH1}
C {lab_pin.sym} 730 400 0 0 {name=l106 lab=ph1_n}
C {lab_pin.sym} 770 430 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 770 400 0 1 {name=l108 lab=VSS}
