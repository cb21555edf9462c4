neg_pump: VNEG against static load, start-up after EN, 60 fC dumps, power and power-down at both clock rates
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/neg_pump.spice
.param vdd=1.2 iload=0.5n
.temp 27
.option method=gear reltol=1e-4

* RATE: 16 kS/s, altered to 250 kS/s for the second run
.param period=3.90625u speed=0 frames=3
.param ton={1.25*period}
.param tfirst={ton+8*period}
.param tstop={tfirst+(16*frames-1)*period}
.param tend={tstop+40u}
.param qdump=60f sweep=0 tdumps={tfirst}

* SUPPLY AND INPUTS
* EN rises while CLK is low, and at tstop EN falls and CLK stops low.
vdd vdd 0 {vdd}
vvss vss 0 0
vclk clk_run 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
bclk clk_gated 0 v = time < tstop ? v(clk_run) : 0
vclkm clk_gated clk 0
ven en 0 pwl(0 0 {ton} 0 {ton+1n} {vdd} {tstop} {vdd} {tstop+1n} 0)
vspd spd 0 {speed*vdd}
xdut clk spd en vneg vdd vss neg_pump

* LOAD: both samplers' static current and their 60 fC at each sampling instant
iload 0 vneg dc {iload}
idump 0 vneg pulse(0 {qdump/2n} {tdumps} 0.1n 0.1n 2n {16*period})
* static steps of 2, 4, 6, 9 and 12 nA over the load, 25 us each after 120 us of settling
istep 0 vneg pwl(0 0 120u 0 120.1u {2n*sweep} 145u {2n*sweep} 145.1u {4n*sweep} 170u {4n*sweep} 170.1u {6n*sweep}
+ 195u {6n*sweep} 195.1u {9n*sweep} 220u {9n*sweep} 220.1u {12n*sweep})

.tran 2n {tend}
.control
* terminal pairs (gate, drain, source) of every device, listed from the netlist; relist them when the schematic changes
set pairs = ( clk vdd clk xdut.phase_n_16k clk xdut.phase_n_250k clk xdut.stack1_16k clk xdut.stack1_250k en vdd en vneg en vss en xdut.en_n en xdut.phase_n_16k en xdut.phase_n_250k en xdut.stack1_16k en xdut.stack1_250k en xdut.stack2_16k en xdut.stack2_250k en xdut.tie spd vdd spd vss spd xdut.phase_n_250k spd xdut.spd_n spd xdut.stack2_250k vdd xdut.drive1_16k vdd xdut.drive1_250k vdd xdut.drive2_16k vdd xdut.drive2_250k vdd xdut.en_n vdd xdut.gate_plate_16k vdd xdut.gate_plate_250k vdd xdut.kick vdd xdut.kick_n vdd xdut.phase_16k vdd xdut.phase_250k vdd xdut.phase_n_16k vdd xdut.phase_n_250k vdd xdut.running vdd xdut.spd_n vdd xdut.tie vneg vss vneg xdut.gate1_16k vneg xdut.gate1_250k vneg xdut.gate2_16k vneg xdut.gate2_250k vneg xdut.pump1_16k vneg xdut.pump1_250k vneg xdut.pump2_16k vneg xdut.pump2_250k vneg xdut.tie vss xdut.drive1_16k vss xdut.drive1_250k vss xdut.drive2_16k vss xdut.drive2_250k vss xdut.en_n vss xdut.gate1_16k vss xdut.gate1_250k vss xdut.gate2_16k vss xdut.gate2_250k vss xdut.kick vss xdut.kick_n vss xdut.phase_16k vss xdut.phase_250k vss xdut.phase_n_16k vss xdut.phase_n_250k vss xdut.pump1_16k vss xdut.pump1_250k vss xdut.pump2_16k vss xdut.pump2_250k vss xdut.running vss xdut.spd_n vss xdut.stack2_16k vss xdut.stack2_250k vss xdut.stack3_16k vss xdut.stack3_250k vss xdut.tie xdut.drive1_16k xdut.phase_n_16k xdut.drive1_250k xdut.phase_n_250k xdut.drive2_16k xdut.phase_16k xdut.drive2_250k xdut.phase_250k xdut.en_n xdut.kick_n xdut.gate1_16k xdut.gate2_16k xdut.gate1_16k xdut.pump1_16k xdut.gate1_16k xdut.pump2_16k xdut.gate1_250k xdut.gate2_250k xdut.gate1_250k xdut.pump1_250k xdut.gate1_250k xdut.pump2_250k xdut.gate2_16k xdut.pump1_16k xdut.gate2_16k xdut.pump2_16k xdut.gate2_250k xdut.pump1_250k xdut.gate2_250k xdut.pump2_250k xdut.gate_plate_16k xdut.phase_n_16k xdut.gate_plate_16k xdut.running xdut.gate_plate_16k xdut.stack3_16k xdut.gate_plate_250k xdut.phase_n_250k xdut.gate_plate_250k xdut.running xdut.gate_plate_250k xdut.stack3_250k xdut.kick xdut.kick_n xdut.kick xdut.running xdut.phase_16k xdut.phase_n_16k xdut.phase_250k xdut.phase_n_250k xdut.phase_n_16k xdut.spd_n xdut.phase_n_16k xdut.stack1_16k xdut.phase_n_16k xdut.stack3_16k xdut.phase_n_250k xdut.stack1_250k xdut.phase_n_250k xdut.stack3_250k xdut.running xdut.stack3_16k xdut.running xdut.stack3_250k xdut.spd_n xdut.stack2_16k xdut.stack1_16k xdut.stack2_16k xdut.stack1_250k xdut.stack2_250k )
let npairs = 108

* RUN 1: 16 kS/s
run
let period = 3.90625u
let ton = 1.25*period
let tfirst = ton + 8*period
let tstop = tfirst + 47*period
echo "16 kS/s, corner as written"
meas tran t_cross when v(vneg)=-0.1 fall=1
let startup_cycles_16k = (t_cross - ton)/period
meas tran vneg_first_16k find v(vneg) at=$&tfirst
let tdump = tfirst + 32*period
let tbefore = tdump - 1n
let tafter = tdump + 8*period
let twindow = tstop - 16*period
meas tran vneg_before_dump_16k find v(vneg) at=$&tbefore
meas tran vneg_after_dump_16k max v(vneg) from=$&tdump to=$&tafter
meas tran vneg_deepest_16k min v(vneg) from=$&twindow to=$&tstop
meas tran vneg_average_16k avg v(vneg) from=$&twindow to=$&tstop
let power = -v(vdd)*i(vdd) + v(clk)*i(vclkm)
meas tran power_16k avg power from=$&twindow to=$&tstop
let power_16k_nw = power_16k*1e9
let toff = tstop + 30u
let tend = tstop + 40u
let trest = tend - 10n
meas tran vneg_off_16k avg v(vneg) from=$&toff to=$&tend
let vneg_off_16k_mv = vneg_off_16k*1e3
meas tran ivdd_off avg i(vdd) from=$&toff to=$&tend
let ivdd_off_na = -ivdd_off*1e9
meas tran vneg_min_16k min v(vneg) from=$&tfirst to=$&tstop
let vdd_minus_vneg_16k = vecmax(v(vdd)) - vneg_min_16k
* nodes that swing below VSS, at rest
let rest_mv = 0
foreach node v(xdut.pump1_16k) v(xdut.pump2_16k) v(xdut.gate1_16k) v(xdut.gate2_16k) v(xdut.pump1_250k) v(xdut.pump2_250k) v(xdut.gate1_250k) v(xdut.gate2_250k)
  meas tran node_rest find $node at=$&trest
  let rest_mv = max(rest_mv, abs(node_rest)*1e3)
end
let stress = 0
let k = 0
while k < npairs
  let ia = 2*k + 1
  let ib = 2*k + 2
  set na = $pairs[$&ia]
  set nb = $pairs[$&ib]
  let across = vecmax(abs(v($na) - v($nb)))
  if across > stress
    let stress = across
    set worst = "$na $nb"
  end
  let k = k + 1
end
print startup_cycles_16k vneg_first_16k vneg_before_dump_16k vneg_after_dump_16k vneg_deepest_16k vneg_average_16k
let stress_16k = stress
print power_16k_nw vneg_off_16k_mv ivdd_off_na rest_mv
print vdd_minus_vneg_16k stress_16k
echo "worst pair at 16 kS/s: $worst"

* RUN 2: 250 kS/s
alterparam period=250n
alterparam speed=1
alterparam frames=30
reset
run
let period = 250n
let ton = 1.25*period
let tfirst = ton + 8*period
let tstop = tfirst + 479*period
echo "250 kS/s, corner as written"
meas tran t_cross when v(vneg)=-0.1 fall=1
let startup_cycles_250k = (t_cross - ton)/period
meas tran vneg_first_250k find v(vneg) at=$&tfirst
let tdump = tfirst + 464*period
let tbefore = tdump - 1n
let tafter = tdump + 8*period
let twindow = tstop - 16*period
meas tran vneg_before_dump_250k find v(vneg) at=$&tbefore
meas tran vneg_after_dump_250k max v(vneg) from=$&tdump to=$&tafter
meas tran vneg_deepest_250k min v(vneg) from=$&twindow to=$&tstop
meas tran vneg_average_250k avg v(vneg) from=$&twindow to=$&tstop
let power = -v(vdd)*i(vdd) + v(clk)*i(vclkm)
meas tran power_250k avg power from=$&twindow to=$&tstop
let power_250k_nw = power_250k*1e9
meas tran vneg_min_250k min v(vneg) from=$&tfirst to=$&tstop
let vdd_minus_vneg_250k = vecmax(v(vdd)) - vneg_min_250k
let stress = 0
let k = 0
while k < npairs
  let ia = 2*k + 1
  let ib = 2*k + 2
  set na = $pairs[$&ia]
  set nb = $pairs[$&ib]
  let across = vecmax(abs(v($na) - v($nb)))
  if across > stress
    let stress = across
    set worst = "$na $nb"
  end
  let k = k + 1
end
print startup_cycles_250k vneg_first_250k vneg_before_dump_250k vneg_after_dump_250k vneg_deepest_250k vneg_average_250k
let stress_250k = stress
print power_250k_nw vdd_minus_vneg_250k stress_250k
echo "worst pair at 250 kS/s: $worst"

* RUN 3: static load steps at 16 kS/s, no dumps
alterparam period=3.90625u
alterparam speed=0
alterparam frames=100
alterparam tdumps=1
alterparam sweep=1
alterparam tend=245u
reset
run
echo "static load at 16 kS/s: the corner's load plus the step"
meas tran vneg_step_0n avg v(vneg) from=110u to=120u
meas tran vneg_step_2n avg v(vneg) from=135u to=145u
meas tran vneg_step_4n avg v(vneg) from=160u to=170u
meas tran vneg_step_6n avg v(vneg) from=185u to=195u
meas tran vneg_step_9n avg v(vneg) from=210u to=220u
meas tran vneg_step_12n avg v(vneg) from=235u to=245u
print vneg_step_0n vneg_step_2n vneg_step_4n vneg_step_6n vneg_step_9n vneg_step_12n

.endc
.end
