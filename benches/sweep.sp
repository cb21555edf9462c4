KOSAR DC sweep: six code centres at 250 kS/s, common offset removed
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.include $ROOT/blocks/kosar_adc/kosar_adc.spice
.param vdd=1.2 vref=0.9 vcm=0.45 vddd=0.9
* trtol and chgtol keep their defaults, since raised they let the latch fall back to its metastable point
* KLU, because the default sparse solver factors this matrix seven times slower at -40 C than at 27 C.
* With KLU the operating point at slow finds the noise nodes of the kit's MOS singular, and 1 Tohm from
* every node to ground settles it; the top plates lose under 1 nV to it in a frame.
.option method=gear reltol=3e-4 klu rshunt=1e12

* CODE CENTRES, odd and even, over 0.8 of full scale
.param code1=103 code2=298 code3=513 code4=606 code5=777 code6=920
.param lsb={2*vref/1024}
.param in1={(code1-511.5)*lsb} in2={(code2-511.5)*lsb} in3={(code3-511.5)*lsb}
.param in4={(code4-511.5)*lsb} in5={(code5-511.5)*lsb} in6={(code6-511.5)*lsb}
.csparam expected1={code1} expected2={code2} expected3={code3}
.csparam expected4={code4} expected5={code5} expected6={code6}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* CLOCK AND CONTROLS, 1 ns edges
* EN rises 15 ns before a falling edge, so the first DONE comes at 4.875 us and one every 4 us after.
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 609n 0 610n {vddd})
ren en_src en 50
vspeed speed_src 0 {vddd}
rspeed speed_src speed 50

* INPUT, stepped just after each DONE, through 1 kohm a side
vinp inp_src 0 pwl(0 {vcm+in1/2} 4.885u {vcm+in1/2} 4.886u {vcm+in2/2} 8.885u {vcm+in2/2} 8.886u {vcm+in3/2}
+ 12.885u {vcm+in3/2} 12.886u {vcm+in4/2} 16.885u {vcm+in4/2} 16.886u {vcm+in5/2}
+ 20.885u {vcm+in5/2} 20.886u {vcm+in6/2})
vinn inn_src 0 pwl(0 {vcm-in1/2} 4.885u {vcm-in1/2} 4.886u {vcm-in2/2} 8.885u {vcm-in2/2} 8.886u {vcm-in3/2}
+ 12.885u {vcm-in3/2} 12.886u {vcm-in4/2} 16.885u {vcm-in4/2} 16.886u {vcm-in5/2}
+ 20.885u {vcm-in5/2} 20.886u {vcm-in6/2})
rinp inp_src inp 1k
rinn inn_src inn 1k

* CONVERTER, outputs loaded by a kit gate each
xadc inp inn vref vcm clk en speed d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vddd 0 kosar_adc
* The controller's reset reaches SMP at the first falling clock edge, so the top plates
* float at the operating point; they start at VCM.
.ic v(xadc.xcore.top_p)={vcm} v(xadc.xcore.top_n)={vcm}
xload9 l9 d9 vddd 0 sg13g2_inv_1
xload0 l0 d0 vddd 0 sg13g2_inv_1
xloaddone ldone done vddd 0 sg13g2_inv_1

.tran 1n 25.2u 0 5n
.control
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done)
run
let code = (v(d9) gt 0.5)*512 + (v(d8) gt 0.5)*256 + (v(d7) gt 0.5)*128 + (v(d6) gt 0.5)*64
+ + (v(d5) gt 0.5)*32 + (v(d4) gt 0.5)*16 + (v(d3) gt 0.5)*8 + (v(d2) gt 0.5)*4
+ + (v(d1) gt 0.5)*2 + (v(d0) gt 0.5)
meas tran out1 find code when v(done)=0.5 fall=1
meas tran out2 find code when v(done)=0.5 fall=2
meas tran out3 find code when v(done)=0.5 fall=3
meas tran out4 find code when v(done)=0.5 fall=4
meas tran out5 find code when v(done)=0.5 fall=5
meas tran out6 find code when v(done)=0.5 fall=6
let error = vector(6)
let error[0] = out1 - expected1
let error[1] = out2 - expected2
let error[2] = out3 - expected3
let error[3] = out4 - expected4
let error[4] = out5 - expected5
let error[5] = out6 - expected6
let offset_lsb = mean(error)
let error_lsb = vecmax(abs(error - offset_lsb))
print out1 out2 out3 out4 out5 out6
print offset_lsb error_lsb
.endc
.end
