KOSAR wake: first conversion after power-up and EN against the second, at 16 kS/s
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.include $ROOT/blocks/kosar_adc/kosar_adc.spice
.param vdd=1.2 vref=0.9 vcm=0.45 vddd=0.9
* The sparse solver, not KLU: at 16 kS/s KLU ran this deck 1.15 to 1.3 times slower (note on bench run time).
* 1 Tohm from every node to ground keeps its pivots at -40 C, where it factored the matrix six times slower
* than at 27 C; the top plates lose under 0.01 LSB to it in a frame.
.option method=gear reltol=3e-4 rshunt=1e12

* INPUT: centre of code 626, each side near mid-rail
.param code=626
.param vin={(code-511.5)*2*vref/1024}
.csparam half_supply={vdd/2} lsb_volts={2*vref/1024}

* SUPPLY AND REFERENCES, up from 0 in 100 ns
* The operating point is solved with every supply at 0, so no node starts in a state that a
* chip coming out of power-up would not have.
vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vref vref_src 0 pwl(0 0 100n {vref})
rref vref_src vref 100
vcm vcm_src 0 pwl(0 0 100n {vcm})
rcm vcm_src vcm 100

* CLOCK 256 kHz, SPEED low, EN low for 6.5 us
* The clock's first falling edge comes at 20 ns, before the supplies are up, so the controller's reset
* state (SMP high) holds from power-up and the samplers see no hold phase before the first frame, as
* on a chip whose registers EN resets asynchronously. EN rises 0.6 us after a rising edge.
vclk clk_src 0 pulse({vddd} 0 20n 1n 1n 1.95213u 3.90625u)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 6.5u 0 6.501u {vddd})
ren en_src en 50
vspeed speed 0 0

* INPUT through 1 kohm a side
vinp inp_src 0 {vcm+vin/2}
vinn inn_src 0 {vcm-vin/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

* CONVERTER
xadc inp inn vref vcm clk en speed d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vddd 0 kosar_adc
xload9 l9 d9 vddd 0 sg13g2_inv_1
xload0 l0 d0 vddd 0 sg13g2_inv_1
xloaddone ldone done vddd 0 sg13g2_inv_1

* The second conversion already equals the third at every corner (683 at all three, sign-off run of
* 2026-12-25 on a clone of commit f8d8af3), so the run stops after the second.
* The step is held to 30 ns: at 50 ns the run at slow stopped with "timestep too small" at a clock edge
* of the second frame, as the hold deck did at tt, and 10 ns took a fifth more iterations.
.tran 10n 146u 0 30n
.control
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done) v(xadc.smp) v(xadc.xcore.vneg)
+ v(inp) v(inn) v(xadc.xcore.top_p) v(xadc.xcore.top_n)
run
let code = (v(d9) gt 0.5)*512 + (v(d8) gt 0.5)*256 + (v(d7) gt 0.5)*128 + (v(d6) gt 0.5)*64
+ + (v(d5) gt 0.5)*32 + (v(d4) gt 0.5)*16 + (v(d3) gt 0.5)*8 + (v(d2) gt 0.5)*4
+ + (v(d1) gt 0.5)*2 + (v(d0) gt 0.5)
meas tran first_code find code when v(done)=0.5 fall=1
meas tran second_code find code when v(done)=0.5 fall=2
let error_lsb = abs(first_code - second_code)
print first_code second_code error_lsb

* PUMP START-UP: VNEG below VSS at the first sampling instant after EN rises
meas tran first_sample when v(xadc.smp)=$&half_supply fall=1 td=6.5u
meas tran vneg_first find v(xadc.xcore.vneg) at=$&first_sample
let vneg_start_mv = -vneg_first*1e3

* Differential input held on the top plates just before the first sampling instant, in LSB
let top_diff = v(xadc.xcore.top_p)-v(xadc.xcore.top_n)
let input_diff = v(inp)-v(inn)
meas tran top_first find top_diff at=$&first_sample
meas tran input_first find input_diff at=$&first_sample
let top_error_lsb = (top_first - input_first)/lsb_volts
print vneg_start_mv top_error_lsb
.endc
.end
