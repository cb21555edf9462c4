.subckt kosar_adc VINP VINN VREF VCM CLK EN SPEED
+ D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 DONE VDD VDDD VSS

* ANALOG CORE
xcore VINP VINN VREF VCM CLK EN smp conv spd
+ lvl9 lvl8 lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ outp outn VDD VDDD VSS kosar_core

* CONTROLLER
* kosar_ctrl runs in Verilator through d_cosim, on VDDD like the pins CLK, EN, SPEED, D and DONE. The
* bridges stand for the edge of the logic block: the analog side sees it only through kit cells, the level
* shifters and decision buffers in kosar_core and the output buffers below.
abridge_in [CLK EN SPEED outp outn] [clk_d en_d speed_d outp_d outn_d] ctrl_input
actrl [clk_d en_d speed_d outp_d outn_d]
+ [smp_d conv_d spd_d lvl9_d lvl8_d lvl7_d lvl6_d lvl5_d lvl4_d lvl3_d lvl2_d lvl1_d lvl0_d
+ mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d] kosar_ctrl
abridge_out [smp_d conv_d spd_d lvl9_d lvl8_d lvl7_d lvl6_d lvl5_d lvl4_d lvl3_d lvl2_d lvl1_d lvl0_d
+ mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d]
+ [smp conv spd lvl9 lvl8 lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done_q] ctrl_output

* Delays of a synthesised register and its pins: about 0.3 ns from the clock edge to an output.
.model ctrl_input adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=50p fall_delay=50p
.model ctrl_output dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.model kosar_ctrl d_cosim simulation="$ROOT/build/ctrl/kosar_ctrl_cosim.so" delay=200p

* OUTPUT BUFFERS
xbd9 D9 code9 VDDD VSS sg13g2_buf_1
xbd8 D8 code8 VDDD VSS sg13g2_buf_1
xbd7 D7 code7 VDDD VSS sg13g2_buf_1
xbd6 D6 code6 VDDD VSS sg13g2_buf_1
xbd5 D5 code5 VDDD VSS sg13g2_buf_1
xbd4 D4 code4 VDDD VSS sg13g2_buf_1
xbd3 D3 code3 VDDD VSS sg13g2_buf_1
xbd2 D2 code2 VDDD VSS sg13g2_buf_1
xbd1 D1 code1 VDDD VSS sg13g2_buf_1
xbd0 D0 code0 VDDD VSS sg13g2_buf_1
xbdone DONE done_q VDDD VSS sg13g2_buf_1
.ends kosar_adc
