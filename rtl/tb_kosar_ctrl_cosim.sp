kosar_ctrl cosimulation smoke test at 4 MHz

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.temp 27
.param vddd=0.9

* STIMULUS
* EN rises between falling edges. The comparator pattern alternates its decision every cycle.
vclk clk 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
ven en 0 pwl(0 0 1u 0 1.001u {vddd})
vspeed speed 0 pwl(0 0 10n 0 11n {vddd})
voutp outp 0 pulse(0 {vddd} 10n 1n 1n 249n 500n)
voutn outn 0 pulse({vddd} 0 10n 1n 1n 249n 500n)

* CONTROLLER
abridge_in [clk en speed outp outn] [clk_d en_d speed_d outp_d outn_d] bridge_in
actrl [clk_d en_d speed_d outp_d outn_d]
+ [smp_d conv_d spd_d lvl9_d lvl8_d lvl7_d lvl6_d lvl5_d lvl4_d lvl3_d lvl2_d lvl1_d lvl0_d
+ mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d] ctrl
abridge_out [smp_d conv_d spd_d lvl9_d lvl8_d lvl7_d lvl6_d lvl5_d lvl4_d lvl3_d lvl2_d lvl1_d lvl0_d
+ mid9_d mid8_d mid7_d mid6_d mid5_d mid4_d mid3_d mid2_d mid1_d mid0_d
+ d9_d d8_d d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d done_d]
+ [smp conv spd lvl9 lvl8 lvl7 lvl6 lvl5 lvl4 lvl3 lvl2 lvl1 lvl0
+ mid9 mid8 mid7 mid6 mid5 mid4 mid3 mid2 mid1 mid0
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done] bridge_out

.model bridge_in adc_bridge in_low={vddd/2} in_high={vddd/2}
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n
.model ctrl d_cosim simulation="$ROOT/build/ctrl/kosar_ctrl_cosim.so"

.control
tran 1n 10u
let code = (v(d9) gt 0.45)*512 + (v(d8) gt 0.45)*256 + (v(d7) gt 0.45)*128 + (v(d6) gt 0.45)*64
+ + (v(d5) gt 0.45)*32 + (v(d4) gt 0.45)*16 + (v(d3) gt 0.45)*8 + (v(d2) gt 0.45)*4
+ + (v(d1) gt 0.45)*2 + (v(d0) gt 0.45)
meas tran code_1 find code when v(done)=0.45 fall=1
meas tran code_2 find code when v(done)=0.45 fall=2
meas tran smp_low trig v(smp) val=0.45 fall=1 targ v(smp) val=0.45 rise=2
meas tran done_high trig v(done) val=0.45 rise=1 targ v(done) val=0.45 fall=1
meas tran en_to_done trig v(en) val=0.45 rise=1 targ v(done) val=0.45 rise=1
meas tran frame trig v(done) val=0.45 rise=1 targ v(done) val=0.45 rise=2
echo "code_1 = $&code_1"
echo "code_2 = $&code_2"
echo "smp_low = $&smp_low"
echo "done_high = $&done_high"
echo "en_to_done = $&en_to_done"
echo "frame = $&frame"
.endc
.end
