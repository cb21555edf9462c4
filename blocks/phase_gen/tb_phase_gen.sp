phase_gen: PH1 width in both modes, CLKC delay and energy
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/phase_gen.spice
.param vdd=1.2
.param period=250n speed=1
.temp 27
.option method=gear reltol=1e-4

* SUPPLY AND INPUTS
vdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
vconv conv 0 {vdd}
vspd spd 0 {speed*vdd}
xdut clk conv spd clkc ph1 vdd 0 phase_gen

* LOADS: comparator clock and 19 driver inputs with their wires
xwclkc clkc 0 cparasitic c=20f
xwph1 ph1 0 cparasitic c=40f

.tran 0.1n {6*period}
.control
run
meas tran ph1_fast trig v(ph1) val=0.6 rise=2 targ v(ph1) val=0.6 fall=2
meas tran clkc_delay trig v(clk) val=0.6 rise=2 targ v(clkc) val=0.6 rise=2
meas tran charge_fast integ i(vdd) from=1u to=1.25u
let ph1_fast_ns = ph1_fast*1e9
let clkc_delay_ns = clkc_delay*1e9
let energy_fast_fj = -charge_fast*1.2*1e15
print ph1_fast_ns clkc_delay_ns energy_fast_fj
alterparam period=3.90625u
alterparam speed=0
reset
run
meas tran ph1_slow trig v(ph1) val=0.6 rise=2 targ v(ph1) val=0.6 fall=2
meas tran charge_slow integ i(vdd) from=7.8125u to=11.71875u
let ph1_slow_ns = ph1_slow*1e9
let energy_slow_fj = -charge_slow*1.2*1e15
print ph1_slow_ns energy_slow_fj
.endc
.end
