KOSAR one conversion at 250 kS/s of a DC input
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.include $ROOT/blocks/kosar_adc/kosar_adc.spice
.param vdd=1.2 vref=0.9 vcm=0.45
.option method=gear

* INPUT: +0.3 V differential, which an ideal converter reads as code 682
.param vin=0.3
.csparam ideal_code={floor(vin/(2*vref/1024)) + 512}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* CLOCK AND CONTROLS, 1 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 124n 250n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 609n 0 610n {vdd})
ren en_src en 50
vspeed speed_src 0 {vdd}
rspeed speed_src speed 50

* INPUT through 1 kohm a side
vinp inp_src 0 {vcm+vin/2}
vinn inn_src 0 {vcm-vin/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

* CONVERTER
xadc inp inn vref vcm clk en speed d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd 0 kosar_adc
* The controller's reset reaches SMP at the first falling clock edge, so the top plates
* float at the operating point; they start at VCM.
.ic v(xadc.xcore.top_p)={vcm} v(xadc.xcore.top_n)={vcm}
xloaddone ldone done vdd 0 sg13g2_inv_1

.tran 1n 5.2u 0 5n
.control
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done)
run
let code = (v(d9) gt 0.5)*512 + (v(d8) gt 0.5)*256 + (v(d7) gt 0.5)*128 + (v(d6) gt 0.5)*64
+ + (v(d5) gt 0.5)*32 + (v(d4) gt 0.5)*16 + (v(d3) gt 0.5)*8 + (v(d2) gt 0.5)*4
+ + (v(d1) gt 0.5)*2 + (v(d0) gt 0.5)
meas tran code_out find code when v(done)=0.5 fall=1
let error_lsb = abs(code_out - ideal_code)
print code_out ideal_code error_lsb
.endc
.end
