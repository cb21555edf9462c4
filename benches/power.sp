KOSAR power: integer frames at 16 kS/s, then at 250 kS/s after a rate change mid-frame
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.include $ROOT/blocks/kosar_adc/kosar_adc.spice
.param vdd=1.2 vref=0.9 vcm=0.45 vddd=0.9
* The sparse solver, not KLU: at 16 kS/s KLU ran this deck 1.15 to 1.3 times slower (note on bench run time).
.option method=gear reltol=3e-4

* INPUT: centre of code 683
.param code=683
.param vin={(code-511.5)*2*vref/1024}
.param unit_cap=6.32f
.csparam unit_charge={unit_cap*vref}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* CLOCK: 256 kHz, then 4 MHz from 162.5 us, in the low half of cycle 5 of the third frame
* SPEED rises with the clock change, as a user raising the rate would do it.
.param switch=162.5u
vslow slow 0 pulse(0 {vddd} 0 1n 1n 1.95213u 3.90625u)
vfast fast 0 pulse(0 {vddd} {switch+125n} 1n 1n 124n 250n)
bclk clk_src 0 v = time < switch ? v(slow) : v(fast)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 3.25u 0 3.251u {vddd})
ren en_src en 50
vspeed speed_src 0 pwl(0 0 {switch} 0 {switch+1n} {vddd})
rspeed speed_src speed 50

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

* The step is held to 30 ns. With KLU, 50 ns ran the 16 kS/s frames less than half as fast as 10 ns, and
* on the sparse solver 30 ns read the same power as 10 ns within 0.2% (note on bench run time).
.tran 10n 175.8u 0 30n
.control
save @n.xadc.xcore.xpump.xm1.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm3.nsg13_lv_pmos[ids]
+ @n.xadc.xcore.xpump.xm5.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm6.nsg13_lv_pmos[ids]
+ @n.xadc.xcore.xpump.xm7.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm11.nsg13_lv_pmos[ids]
+ @n.xadc.xcore.xpump.xm13.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm14.nsg13_lv_pmos[ids]
+ @n.xadc.xcore.xpump.xm17.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm19.nsg13_lv_pmos[ids]
+ @n.xadc.xcore.xpump.xm27.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm28.nsg13_lv_pmos[ids]
+ @n.xadc.xcore.xpump.xm29.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm33.nsg13_lv_pmos[ids]
+ @n.xadc.xcore.xpump.xm35.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm36.nsg13_lv_pmos[ids]
+ @n.xadc.xcore.xpump.xm39.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm41.nsg13_lv_pmos[ids]
+ @n.xadc.xcore.xpump.xm50.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm52.nsg13_lv_pmos[ids]
+ @n.xadc.xcore.xpump.xm54.nsg13_lv_pmos[ids] @n.xadc.xcore.xpump.xm56.nsg13_lv_pmos[ids]
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done) v(vdd) i(vdd) v(vref_src) i(vref) v(vcm_src) i(vcm)
save v(vddd) i(vddd)
run
let code = (v(d9) gt 0.5)*512 + (v(d8) gt 0.5)*256 + (v(d7) gt 0.5)*128 + (v(d6) gt 0.5)*64
+ + (v(d5) gt 0.5)*32 + (v(d4) gt 0.5)*16 + (v(d3) gt 0.5)*8 + (v(d2) gt 0.5)*4
+ + (v(d1) gt 0.5)*2 + (v(d0) gt 0.5)
let drawn = -(v(vdd)*i(vdd) + v(vref_src)*i(vref) + v(vcm_src)*i(vcm) + v(vddd)*i(vddd))
let drawn_vcm = -v(vcm_src)*i(vcm)
* VDDD feeds the shifters' input side and the buffers on VDDD, and counts in the total; the controller
* itself runs in d_cosim, and its power comes from the flow script.
let drawn_vddd = -v(vddd)*i(vddd)
let drawn_vdd = -v(vdd)*i(vdd)
let drawn_vref = -v(vref_src)*i(vref)

* FRAMES: slow between DONE 1 and 2, fast between DONE 4 and 5, counted from the rising edges; the input
* is held, so every frame at one rate draws the same, and the run ends after DONE 5
meas tran slow_start when v(done)=0.5 rise=1
meas tran slow_stop when v(done)=0.5 rise=2
meas tran fast_start when v(done)=0.5 rise=4
meas tran fast_stop when v(done)=0.5 rise=5
meas tran slow_energy integ drawn from=$&slow_start to=$&slow_stop
meas tran fast_energy integ drawn from=$&fast_start to=$&fast_stop
meas tran slow_energy_vcm integ drawn_vcm from=$&slow_start to=$&slow_stop
meas tran fast_energy_vcm integ drawn_vcm from=$&fast_start to=$&fast_stop
meas tran slow_energy_vdd integ drawn_vdd from=$&slow_start to=$&slow_stop
meas tran fast_energy_vdd integ drawn_vdd from=$&fast_start to=$&fast_stop
meas tran slow_energy_vref integ drawn_vref from=$&slow_start to=$&slow_stop
meas tran fast_energy_vref integ drawn_vref from=$&fast_start to=$&fast_stop
meas tran slow_energy_vddd integ drawn_vddd from=$&slow_start to=$&slow_stop
meas tran fast_energy_vddd integ drawn_vddd from=$&fast_start to=$&fast_stop
meas tran slow_vref_charge integ i(vref) from=$&slow_start to=$&slow_stop
meas tran fast_vref_charge integ i(vref) from=$&fast_start to=$&fast_stop
meas tran fast_vcm_charge integ i(vcm) from=$&fast_start to=$&fast_stop
let slow_uw = slow_energy/(slow_stop - slow_start)*1e6
let fast_uw = fast_energy/(fast_stop - fast_start)*1e6
let vcm_slow_uw = slow_energy_vcm/(slow_stop - slow_start)*1e6
let vcm_fast_uw = fast_energy_vcm/(fast_stop - fast_start)*1e6
let vdd_slow_uw = slow_energy_vdd/(slow_stop - slow_start)*1e6
let vdd_fast_uw = fast_energy_vdd/(fast_stop - fast_start)*1e6
let vref_slow_uw = slow_energy_vref/(slow_stop - slow_start)*1e6
let vref_fast_uw = fast_energy_vref/(fast_stop - fast_start)*1e6
let vddd_slow_uw = slow_energy_vddd/(slow_stop - slow_start)*1e6
let vddd_fast_uw = fast_energy_vddd/(fast_stop - fast_start)*1e6
let vref_charge_cu = -fast_vref_charge/unit_charge
let vref_charge_slow_cu = -slow_vref_charge/unit_charge
let vcm_charge_cu = -fast_vcm_charge/unit_charge
print fast_uw slow_uw vdd_fast_uw vdd_slow_uw vref_fast_uw vref_slow_uw
print vcm_fast_uw vcm_slow_uw vddd_fast_uw vddd_slow_uw vref_charge_cu vref_charge_slow_cu vcm_charge_cu

* PUMP SHARE: channel current of every pump PMOS whose source is on VDD, an estimate that leaves out
* their junction and charging currents
let pump_current = 0*time
let pump_current = pump_current + @n.xadc.xcore.xpump.xm1.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm3.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm5.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm6.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm7.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm11.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm13.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm14.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm17.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm19.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm27.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm28.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm29.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm33.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm35.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm36.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm39.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm41.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm50.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm52.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm54.nsg13_lv_pmos[ids]
let pump_current = pump_current + @n.xadc.xcore.xpump.xm56.nsg13_lv_pmos[ids]
let pump_power = v(vdd)*pump_current
meas tran slow_pump_energy integ pump_power from=$&slow_start to=$&slow_stop
meas tran fast_pump_energy integ pump_power from=$&fast_start to=$&fast_stop
let pump_slow_uw = slow_pump_energy/(slow_stop - slow_start)*1e6
let pump_fast_uw = fast_pump_energy/(fast_stop - fast_start)*1e6
print pump_fast_uw pump_slow_uw

* RATE CHANGE: every code, before and after it, against the first
meas tran code1 find code when v(done)=0.5 fall=1
meas tran code2 find code when v(done)=0.5 fall=2
meas tran code3 find code when v(done)=0.5 fall=3
meas tran code4 find code when v(done)=0.5 fall=4
meas tran code5 find code when v(done)=0.5 fall=5
let spread = vector(4)
let spread[0] = abs(code2 - code1)
let spread[1] = abs(code3 - code1)
let spread[2] = abs(code4 - code1)
let spread[3] = abs(code5 - code1)
let switch_error_lsb = vecmax(spread)
print code1 code3 switch_error_lsb
.endc
.end
