KOSAR wake: first conversion after EN against the second, at 16 kS/s
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.include $ROOT/blocks/kosar_adc/kosar_adc.spice
.param vdd=1.2 vref=0.9 vcm=0.45 vddd=0.9
.option method=gear reltol=3e-4

* INPUT: centre of code 683
.param code=683
.param vin={(code-511.5)*2*vref/1024}
.csparam half_supply={vdd/2}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* CLOCK 256 kHz, SPEED low, EN low for 20 us
* EN rises 1.3 us after a falling edge, well away from both clock edges.
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 1.95213u 3.90625u)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 20u 0 20.001u {vddd})
ren en_src en 50
vspeed speed 0 0

* INPUT through 1 kohm a side
vinp inp_src 0 {vcm+vin/2}
vinn inn_src 0 {vcm-vin/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

* CONVERTER
xadc inp inn vref vcm clk en speed d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vddd 0 kosar_adc
* The controller's reset reaches SMP at the first falling clock edge, so the top plates
* float at the operating point; they start at VCM.
.ic v(xadc.xcore.top_p)={vcm} v(xadc.xcore.top_n)={vcm}
xload9 l9 d9 vddd 0 sg13g2_inv_1
xload0 l0 d0 vddd 0 sg13g2_inv_1
xloaddone ldone done vddd 0 sg13g2_inv_1

* The second conversion already equals the third at every corner (683 at all three, sign-off run of
* 2026-12-25 on a clone of commit f8d8af3), so the run stops after the second.
* The step is held to 10 ns: at 50 ns the run at slow stopped with "timestep too small" at a clock edge
* of the second frame, as the hold deck did at tt.
.tran 10n 160u 0 10n
.control
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done) v(xadc.smp) v(xadc.xcore.vneg)
run
let code = (v(d9) gt 0.5)*512 + (v(d8) gt 0.5)*256 + (v(d7) gt 0.5)*128 + (v(d6) gt 0.5)*64
+ + (v(d5) gt 0.5)*32 + (v(d4) gt 0.5)*16 + (v(d3) gt 0.5)*8 + (v(d2) gt 0.5)*4
+ + (v(d1) gt 0.5)*2 + (v(d0) gt 0.5)
meas tran first_code find code when v(done)=0.5 fall=1
meas tran second_code find code when v(done)=0.5 fall=2
meas tran first_done when v(done)=0.5 rise=1
let error_lsb = abs(first_code - second_code)
print first_code second_code error_lsb

* PUMP START-UP: VNEG below VSS at the first sampling instant after EN rises
meas tran first_sample when v(xadc.smp)=$&half_supply fall=1 td=20u
meas tran vneg_first find v(xadc.xcore.vneg) at=$&first_sample
let vneg_start_mv = -vneg_first*1e3
print vneg_start_mv
.endc
.end
