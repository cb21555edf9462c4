KOSAR hold: top-plate drift over 62.5 us with the DAC in the sampling state, clock running at 16 kS/s
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.param vdd=1.2 vref=0.9 vcm=0.45 vddd=0.9
.option method=gear reltol=1e-4

* CASE: sign of the sampled end, and whether the input then swings to the other end
.param sign=1 swing=0
.param lsb={2*vref/1024}
.csparam lsb_volts={lsb}
.param sampled_p={vcm+sign*vref/2} sampled_n={vcm-sign*vref/2}
.param later_p={swing ? sampled_n : sampled_p} later_n={swing ? sampled_p : sampled_n}

* SAMPLING INSTANT: the eighth falling clock edge after EN, as the controller's first frame has it. EN
* rises at 2 us, once the pump's kick capacitor has charged from rest.
.param period=3.90625u
.param enable=2u
.param sample={8.5*period + 0.3n}
.csparam sample_time={sample}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vvss vss 0 0
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* INPUT through 1 kohm a side; it swings 100 ns after the sampling instant
vinp inp_src 0 pwl(0 {sampled_p} {sample+100n} {sampled_p} {sample+101n} {later_p})
vinn inn_src 0 pwl(0 {sampled_n} {sample+100n} {sampled_n} {sample+101n} {later_n})
rinp inp_src inp 1k
rinn inn_src inn 1k

* CLOCK at 256 kHz and EN high, so the pump runs through the hold as in a 16 kS/s frame
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {enable} 0 {enable+1n} {vddd})
ren en_src en 50

* CONTROLLER OUTPUTS HELD: DAC in the sampling state, comparator idle, SMP high from 20 ns to the
* sampling instant
vsmp smp 0 pwl(0 0 20n 0 21n {vddd} {sample} {vddd} {sample+1n} 0)
vconv conv 0 0
vspd spd 0 0
vhigh high 0 {vddd}
xcore inp inn vref vcm clk en smp conv spd
+ 0 high 0 0 0 0 0 0 0 0
+ high 0 0 0 0 0 0 0 0 0
+ outp outn vdd vddd vss kosar_core

* The open top plates and the samplers' stacks of off devices leave the operating point to leakage,
* which ngspice fails to find at tt and slow. The run starts from rest instead, as at power-up, and the
* plates track the input for 33 us before the sampling instant.
* The step is held to 10 ns: at 50 ns the run at tt stopped with "timestep too small" at a clock edge of
* the hold.
.tran 10n {sample+63.2u} 0 10n uic
.control
save v(xcore.top_p) v(xcore.top_n) v(xcore.vneg)

* STRESS: drain, gate and source of every MOS of the p-side sampler and the pump, as their netlists list them;
* tests/run.tcl checks the list against them. The four cases put each end of the range on this sampler.
set drains = ( inp inp xcore.xsamp_p.mid xcore.xsamp_p.mid xcore.xsamp_p.boost xcore.xsamp_p.gate
+ xcore.xsamp_p.pass_n inp xcore.xsamp_p.base xcore.xsamp_p.pass_n xcore.xsamp_p.pass_n xcore.xsamp_p.gate
+ xcore.xsamp_p.gate_stack xcore.xsamp_p.pull1 xcore.xsamp_p.pull2 xcore.xsamp_p.pull3 xcore.xsamp_p.hold_up
+ xcore.xsamp_p.hold_level xcore.xsamp_p.hold_level xcore.xsamp_p.hold1 xcore.xsamp_p.hold2
+ xcore.xsamp_p.hold3 xcore.xsamp_p.hold4 xcore.xsamp_p.track_up xcore.xsamp_p.track_level
+ xcore.xsamp_p.track_level xcore.xsamp_p.track1 xcore.xsamp_p.track2 xcore.xsamp_p.track3
+ xcore.xsamp_p.track4 xcore.xsamp_p.smp_n xcore.xsamp_p.smp_n xcore.xpump.en_n xcore.xpump.en_n
+ xcore.xpump.spd_n xcore.xpump.spd_n xcore.xpump.phase_n_16k xcore.xpump.phase_n_16k xcore.xpump.phase_n_16k
+ xcore.xpump.phase_n_16k xcore.xpump.stack1_16k xcore.xpump.stack2_16k xcore.xpump.phase_16k
+ xcore.xpump.phase_16k xcore.xpump.gate_plate_16k xcore.xpump.gate_plate_16k xcore.xpump.gate_plate_16k
+ xcore.xpump.stack3_16k xcore.xpump.drive1_16k xcore.xpump.drive1_16k xcore.xpump.drive2_16k
+ xcore.xpump.drive2_16k xcore.xpump.gate1_16k xcore.xpump.gate2_16k xcore.xpump.pump1_16k
+ xcore.xpump.pump2_16k xcore.xpump.pump1_16k xcore.xpump.pump2_16k xcore.xpump.phase_n_250k
+ xcore.xpump.phase_n_250k xcore.xpump.phase_n_250k xcore.xpump.phase_n_250k xcore.xpump.stack1_250k
+ xcore.xpump.stack2_250k xcore.xpump.phase_250k xcore.xpump.phase_250k xcore.xpump.gate_plate_250k
+ xcore.xpump.gate_plate_250k xcore.xpump.gate_plate_250k xcore.xpump.stack3_250k xcore.xpump.drive1_250k
+ xcore.xpump.drive1_250k xcore.xpump.drive2_250k xcore.xpump.drive2_250k xcore.xpump.gate1_250k
+ xcore.xpump.gate2_250k xcore.xpump.pump1_250k xcore.xpump.pump2_250k xcore.xpump.pump1_250k
+ xcore.xpump.pump2_250k xcore.vneg xcore.xpump.kick_n xcore.xpump.kick_n xcore.xpump.kick xcore.xpump.kick
+ xcore.xpump.running xcore.xpump.running xcore.xpump.tie xcore.xpump.tie vss )
set gates = ( xcore.xsamp_p.gate xcore.smpb xcore.xsamp_p.gate xcore.smpb xcore.xsamp_p.gate
+ xcore.xsamp_p.pass_n xcore.xsamp_p.gate xcore.xsamp_p.gate xcore.xsamp_p.smp_n xcore.smp_en
+ xcore.xsamp_p.gate vdd xcore.xsamp_p.hold_level xcore.xsamp_p.hold_level xcore.xsamp_p.hold_level
+ xcore.xsamp_p.hold_level xcore.smp_en xcore.smp_en xcore.smp_en xcore.xsamp_p.track_level
+ xcore.xsamp_p.track_level xcore.xsamp_p.track_level xcore.xsamp_p.track_level xcore.xsamp_p.smp_n
+ xcore.xsamp_p.smp_n xcore.xsamp_p.smp_n xcore.xsamp_p.hold_level xcore.xsamp_p.hold_level
+ xcore.xsamp_p.hold_level xcore.xsamp_p.hold_level xcore.smp_en xcore.smp_en xcore.en_buf xcore.en_buf
+ xcore.spd_buf xcore.spd_buf xcore.clk_buf xcore.en_buf xcore.xpump.spd_n xcore.clk_buf xcore.en_buf
+ xcore.xpump.spd_n xcore.xpump.phase_n_16k xcore.xpump.phase_n_16k xcore.xpump.phase_n_16k
+ xcore.xpump.running xcore.xpump.phase_n_16k xcore.xpump.running xcore.xpump.phase_n_16k
+ xcore.xpump.phase_n_16k xcore.xpump.phase_16k xcore.xpump.phase_16k xcore.xpump.gate2_16k
+ xcore.xpump.gate1_16k xcore.xpump.gate2_16k xcore.xpump.gate1_16k xcore.xpump.gate1_16k
+ xcore.xpump.gate2_16k xcore.clk_buf xcore.en_buf xcore.spd_buf xcore.clk_buf xcore.en_buf xcore.spd_buf
+ xcore.xpump.phase_n_250k xcore.xpump.phase_n_250k xcore.xpump.phase_n_250k xcore.xpump.running
+ xcore.xpump.phase_n_250k xcore.xpump.running xcore.xpump.phase_n_250k xcore.xpump.phase_n_250k
+ xcore.xpump.phase_250k xcore.xpump.phase_250k xcore.xpump.gate2_250k xcore.xpump.gate1_250k
+ xcore.xpump.gate2_250k xcore.xpump.gate1_250k xcore.xpump.gate1_250k xcore.xpump.gate2_250k xcore.vneg
+ xcore.xpump.en_n xcore.xpump.en_n xcore.xpump.kick_n xcore.xpump.kick_n xcore.xpump.kick xcore.xpump.kick
+ xcore.en_buf xcore.en_buf xcore.xpump.tie )
set sources = ( xcore.xsamp_p.mid xcore.xsamp_p.mid xcore.top_p xcore.top_p vdd xcore.xsamp_p.boost
+ xcore.xsamp_p.boost xcore.xsamp_p.base vss xcore.xsamp_p.base xcore.xsamp_p.base xcore.xsamp_p.gate_stack
+ xcore.xsamp_p.pull1 xcore.xsamp_p.pull2 xcore.xsamp_p.pull3 xcore.vneg vdd xcore.xsamp_p.hold_up
+ xcore.xsamp_p.hold1 xcore.xsamp_p.hold2 xcore.xsamp_p.hold3 xcore.xsamp_p.hold4 xcore.vneg vdd
+ xcore.xsamp_p.track_up xcore.xsamp_p.track1 xcore.xsamp_p.track2 xcore.xsamp_p.track3 xcore.xsamp_p.track4
+ xcore.vneg vdd vss vdd vss vdd vss vdd vdd vdd xcore.xpump.stack1_16k xcore.xpump.stack2_16k vss vdd vss vdd
+ vdd xcore.xpump.stack3_16k vss vdd vss vdd vss vss vss vss vss xcore.vneg xcore.vneg vdd vdd vdd
+ xcore.xpump.stack1_250k xcore.xpump.stack2_250k vss vdd vss vdd vdd xcore.xpump.stack3_250k vss vdd vss vdd
+ vss vss vss vss vss xcore.vneg xcore.vneg vss vdd vss vdd vss vdd vss vdd xcore.vneg xcore.vneg )

save v(xcore.clk_buf) v(xcore.en_buf) v(inp) v(vdd) v(xcore.smp_en) v(xcore.smpb) v(xcore.xsamp_p.smp_n) v(xcore.spd_buf) v(xcore.top_p) v(xcore.vneg)
+ v(xcore.xpump.drive1_16k) v(xcore.xpump.drive1_250k) v(xcore.xpump.drive2_16k) v(xcore.xpump.drive2_250k)
+ v(xcore.xpump.en_n) v(xcore.xpump.gate1_16k) v(xcore.xpump.gate1_250k) v(xcore.xpump.gate2_16k)
+ v(xcore.xpump.gate2_250k) v(xcore.xpump.gate_plate_16k) v(xcore.xpump.gate_plate_250k) v(xcore.xpump.kick)
+ v(xcore.xpump.kick_n) v(xcore.xpump.phase_16k) v(xcore.xpump.phase_250k) v(xcore.xpump.phase_n_16k)
+ v(xcore.xpump.phase_n_250k) v(xcore.xpump.pump1_16k) v(xcore.xpump.pump1_250k) v(xcore.xpump.pump2_16k)
+ v(xcore.xpump.pump2_250k) v(xcore.xpump.running) v(xcore.xpump.spd_n) v(xcore.xpump.stack1_16k)
+ v(xcore.xpump.stack1_250k) v(xcore.xpump.stack2_16k) v(xcore.xpump.stack2_250k) v(xcore.xpump.stack3_16k)
+ v(xcore.xpump.stack3_250k) v(xcore.xpump.tie) v(xcore.xsamp_p.base) v(xcore.xsamp_p.boost)
+ v(xcore.xsamp_p.gate) v(xcore.xsamp_p.gate_stack) v(xcore.xsamp_p.hold1) v(xcore.xsamp_p.hold2)
+ v(xcore.xsamp_p.hold3) v(xcore.xsamp_p.hold4) v(xcore.xsamp_p.hold_level) v(xcore.xsamp_p.hold_up)
+ v(xcore.xsamp_p.mid) v(xcore.xsamp_p.pass_n) v(xcore.xsamp_p.pull1) v(xcore.xsamp_p.pull2)
+ v(xcore.xsamp_p.pull3) v(xcore.xsamp_p.track1) v(xcore.xsamp_p.track2) v(xcore.xsamp_p.track3)
+ v(xcore.xsamp_p.track4) v(xcore.xsamp_p.track_level) v(xcore.xsamp_p.track_up)
let results = vector(4)
let depth = vector(4)
let stress = vector(4)
let index = 0
let t_start = sample_time + 0.5u
let t_stop = t_start + 62.5u
let t_end = sample_time + 62.5u
foreach case 1 2 3 4
  if $case = 2
    alterparam swing=1
  end
  if $case = 3
    alterparam sign=-1
    alterparam swing=0
  end
  if $case = 4
    alterparam swing=1
  end
  reset
  run
  let vd = v(xcore.top_p) - v(xcore.top_n)
  meas tran start find vd at=$&t_start
  meas tran stop find vd at=$&t_stop
  let results[index] = abs(stop - start)/lsb_volts
  meas tran vneg_high max v(xcore.vneg) from=$&sample_time to=$&t_end
  let depth[index] = -vneg_high*1e3
  let worst = 0
  let device = 1
  while device <= $#drains
    set drain = $drains[$&device]
    set gate = $gates[$&device]
    set source = $sources[$&device]
    let worst = max(worst, vecmax(abs(v($drain) - v($gate))))
    let worst = max(worst, vecmax(abs(v($gate) - v($source))))
    let worst = max(worst, vecmax(abs(v($drain) - v($source))))
    let device = device + 1
  end
  let stress[index] = worst
  let index = index + 1
end
let drift_pos_held_lsb = results[0]
let drift_pos_swung_lsb = results[1]
let drift_neg_held_lsb = results[2]
let drift_neg_swung_lsb = results[3]
let drift_lsb = vecmax(results)
let vneg_depth_mv = vecmin(depth)
let stress_v = vecmax(stress)
print drift_pos_held_lsb drift_pos_swung_lsb drift_neg_held_lsb drift_neg_swung_lsb drift_lsb vneg_depth_mv stress_v
.endc
.end
