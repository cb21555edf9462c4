KOSAR hold on plates: both samplers, the comparator and the pump, each array as two large cap_cmim plates;
* also VNEG's depth and the largest device voltage of the p-side sampler and the pump over the frame
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.param vdd=1.2 vref=0.9 vcm=0.45
.option method=gear reltol=1e-4

* The hold deck on the converter carries the array's 512 units, each with the kit's 55 mohm in series,
* on a floating plate; there ngspice adds several mV of numerical drift once the clock runs (note on the
* hold deck's numerical drift). Two plates a side keep the same top node, devices and capacitance.

* CASE: sign of the sampled end, and whether the input then swings to the other end
.param sign=1 swing=0
.param lsb={2*vref/1024}
.csparam lsb_volts={lsb}
.param sampled_p={vcm+sign*vref/2} sampled_n={vcm-sign*vref/2}
.param later_p={swing ? sampled_n : sampled_p} later_n={swing ? sampled_p : sampled_n}
.param side=32.6

* SAMPLING INSTANT: the eighth falling clock edge after EN, as in the converter's first frame; EN rises
* at 2 us, once the pump's kick capacitor has charged from rest
.param period=3.90625u
.param enable=2u
.param sample={8.5*period + 0.3n}
.csparam sample_time={sample}

* SUPPLY
vdd vdd 0 {vdd}
vvss vss 0 0

* INPUT through 1 kohm a side; it swings 100 ns after the sampling instant
vinp inp_src 0 pwl(0 {sampled_p} {sample+100n} {sampled_p} {sample+101n} {later_p})
vinn inn_src 0 pwl(0 {sampled_n} {sample+100n} {sampled_n} {sample+101n} {later_n})
rinp inp_src inp 1k
rinn inn_src inn 1k

* CLOCK at 256 kHz, EN high, SPEED low: the pump as in a 16 kS/s frame
vclk clk_src 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {enable} 0 {enable+1n} {vdd})
ren en_src en 50
vspd spd 0 0
vconv conv 0 0

* SMP high from 20 ns to the sampling instant; the samplers take it AND EN through the core's kit gate, and
* TRACKB through a kit inverter
vsmp smp 0 pwl(0 0 20n 0 21n {vdd} {sample} {vdd} {sample+1n} 0)
xsmpen smp_en smp en vdd vss sg13g2_and2_2
xismp smpb smp vdd vss sg13g2_inv_2
xbspd spd_buf spd vdd vss sg13g2_buf_1

* BLOCKS ON THE TOP PLATES
xsamp_p inp top_p smp_en smpb vneg vdd vss sampler
xsamp_n inn top_n smp_en smpb vneg vdd vss sampler
xpump clk spd_buf en vneg vdd vss neg_pump
xphase clk conv spd_buf clkc ph1 vdd vss phase_gen
xcomp top_p top_n clkc outp outn vdd vss comparator
xcap_p1 top_p 0 cap_cmim w={side*1u} l={side*1u}
xcap_p2 top_p 0 cap_cmim w={side*1u} l={side*1u}
xcap_n1 top_n 0 cap_cmim w={side*1u} l={side*1u}
xcap_n2 top_n 0 cap_cmim w={side*1u} l={side*1u}

* As in the hold deck, the run starts from rest: the open plates leave the operating point to leakage.
.tran 10n {sample+63.2u} 0 50n uic
.control
save v(top_p) v(top_n)

* STRESS: drain, gate and source of every MOS of the p-side sampler and the pump, as their netlists list them;
* tests/run.tcl checks the list against them. The four cases put each end of the range on this sampler.
set drains = ( inp inp xsamp_p.mid xsamp_p.mid xsamp_p.boost xsamp_p.gate
+ xsamp_p.pass_n inp xsamp_p.base xsamp_p.pass_n xsamp_p.pass_n xsamp_p.gate
+ xsamp_p.gate_stack xsamp_p.pull1 xsamp_p.pull2 xsamp_p.pull3 xsamp_p.hold_up
+ xsamp_p.hold_level xsamp_p.hold_level xsamp_p.hold1 xsamp_p.hold2
+ xsamp_p.hold3 xsamp_p.hold4 xsamp_p.track_up xsamp_p.track_level
+ xsamp_p.track_level xsamp_p.track1 xsamp_p.track2 xsamp_p.track3
+ xsamp_p.track4 xsamp_p.smp_n xsamp_p.smp_n inp xsamp_p.mid xsamp_p.park
+ xsamp_p.park xsamp_p.park
+ xpump.en_n xpump.en_n
+ xpump.spd_n xpump.spd_n xpump.phase_n_16k xpump.phase_n_16k xpump.phase_n_16k
+ xpump.phase_n_16k xpump.stack1_16k xpump.stack2_16k xpump.phase_16k
+ xpump.phase_16k xpump.gate_plate_16k xpump.gate_plate_16k xpump.gate_plate_16k
+ xpump.stack3_16k xpump.drive1_16k xpump.drive1_16k xpump.drive2_16k
+ xpump.drive2_16k xpump.gate1_16k xpump.gate2_16k xpump.pump1_16k
+ xpump.pump2_16k xpump.pump1_16k xpump.pump2_16k xpump.phase_n_250k
+ xpump.phase_n_250k xpump.phase_n_250k xpump.phase_n_250k xpump.stack1_250k
+ xpump.stack2_250k xpump.phase_250k xpump.phase_250k xpump.gate_plate_250k
+ xpump.gate_plate_250k xpump.gate_plate_250k xpump.stack3_250k xpump.drive1_250k
+ xpump.drive1_250k xpump.drive2_250k xpump.drive2_250k xpump.gate1_250k
+ xpump.gate2_250k xpump.pump1_250k xpump.pump2_250k xpump.pump1_250k
+ xpump.pump2_250k vneg xpump.kick_n xpump.kick_n xpump.kick xpump.kick
+ xpump.running xpump.running xpump.tie xpump.tie vss )
set gates = ( xsamp_p.gate smpb xsamp_p.gate smpb xsamp_p.gate
+ xsamp_p.pass_n xsamp_p.gate xsamp_p.gate xsamp_p.smp_n smp_en
+ xsamp_p.gate vdd xsamp_p.hold_level xsamp_p.hold_level xsamp_p.hold_level
+ xsamp_p.hold_level smp_en smp_en smp_en xsamp_p.track_level
+ xsamp_p.track_level xsamp_p.track_level xsamp_p.track_level xsamp_p.smp_n
+ xsamp_p.smp_n xsamp_p.smp_n xsamp_p.hold_level xsamp_p.hold_level
+ xsamp_p.hold_level xsamp_p.hold_level smp_en smp_en xsamp_p.park xsamp_p.park
+ smpb smpb xsamp_p.track_level en en
+ spd_buf spd_buf clk en xpump.spd_n clk en
+ xpump.spd_n xpump.phase_n_16k xpump.phase_n_16k xpump.phase_n_16k
+ xpump.running xpump.phase_n_16k xpump.running xpump.phase_n_16k
+ xpump.phase_n_16k xpump.phase_16k xpump.phase_16k xpump.gate2_16k
+ xpump.gate1_16k xpump.gate2_16k xpump.gate1_16k xpump.gate1_16k
+ xpump.gate2_16k clk en spd_buf clk en spd_buf
+ xpump.phase_n_250k xpump.phase_n_250k xpump.phase_n_250k xpump.running
+ xpump.phase_n_250k xpump.running xpump.phase_n_250k xpump.phase_n_250k
+ xpump.phase_250k xpump.phase_250k xpump.gate2_250k xpump.gate1_250k
+ xpump.gate2_250k xpump.gate1_250k xpump.gate1_250k xpump.gate2_250k vneg
+ xpump.en_n xpump.en_n xpump.kick_n xpump.kick_n xpump.kick xpump.kick
+ en en xpump.tie )
set sources = ( xsamp_p.mid xsamp_p.mid top_p top_p vdd xsamp_p.boost
+ xsamp_p.boost xsamp_p.base vss xsamp_p.base xsamp_p.base xsamp_p.gate_stack
+ xsamp_p.pull1 xsamp_p.pull2 xsamp_p.pull3 vneg vdd xsamp_p.hold_up
+ xsamp_p.hold1 xsamp_p.hold2 xsamp_p.hold3 xsamp_p.hold4 vneg vdd
+ xsamp_p.track_up xsamp_p.track1 xsamp_p.track2 xsamp_p.track3 xsamp_p.track4
+ vneg vdd vss xsamp_p.mid top_p xsamp_p.hold_level vneg vneg
+ vdd vss vdd vss vdd vdd vdd xpump.stack1_16k xpump.stack2_16k vss vdd vss vdd
+ vdd xpump.stack3_16k vss vdd vss vdd vss vss vss vss vss vneg vneg vdd vdd vdd
+ xpump.stack1_250k xpump.stack2_250k vss vdd vss vdd vdd xpump.stack3_250k vss vdd vss vdd
+ vss vss vss vss vss vneg vneg vss vdd vss vdd vss vdd vss vdd vneg vneg )

save v(clk) v(en) v(inp) v(vdd) v(vss) v(smp_en) v(smpb) v(xsamp_p.smp_n) v(spd_buf) v(top_p) v(vneg)
+ v(xpump.drive1_16k) v(xpump.drive1_250k) v(xpump.drive2_16k) v(xpump.drive2_250k)
+ v(xpump.en_n) v(xpump.gate1_16k) v(xpump.gate1_250k) v(xpump.gate2_16k)
+ v(xpump.gate2_250k) v(xpump.gate_plate_16k) v(xpump.gate_plate_250k) v(xpump.kick)
+ v(xpump.kick_n) v(xpump.phase_16k) v(xpump.phase_250k) v(xpump.phase_n_16k)
+ v(xpump.phase_n_250k) v(xpump.pump1_16k) v(xpump.pump1_250k) v(xpump.pump2_16k)
+ v(xpump.pump2_250k) v(xpump.running) v(xpump.spd_n) v(xpump.stack1_16k)
+ v(xpump.stack1_250k) v(xpump.stack2_16k) v(xpump.stack2_250k) v(xpump.stack3_16k)
+ v(xpump.stack3_250k) v(xpump.tie) v(xsamp_p.base) v(xsamp_p.boost)
+ v(xsamp_p.gate) v(xsamp_p.gate_stack) v(xsamp_p.hold1) v(xsamp_p.hold2)
+ v(xsamp_p.hold3) v(xsamp_p.hold4) v(xsamp_p.hold_level) v(xsamp_p.hold_up)
+ v(xsamp_p.mid) v(xsamp_p.pass_n) v(xsamp_p.pull1) v(xsamp_p.pull2)
+ v(xsamp_p.pull3) v(xsamp_p.track1) v(xsamp_p.track2) v(xsamp_p.track3)
+ v(xsamp_p.track4) v(xsamp_p.track_level) v(xsamp_p.track_up)
+ v(xsamp_p.park)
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
  let vd = v(top_p) - v(top_n)
  meas tran start find vd at=$&t_start
  meas tran stop find vd at=$&t_stop
  let results[index] = abs(stop - start)/lsb_volts
  meas tran vneg_high max v(vneg) from=$&sample_time to=$&t_end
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
let plates_pos_held_lsb = results[0]
let plates_pos_swung_lsb = results[1]
let plates_neg_held_lsb = results[2]
let plates_neg_swung_lsb = results[3]
let drift_lsb = vecmax(results)
let vneg_depth_mv = vecmin(depth)
let stress_v = vecmax(stress)
print plates_pos_held_lsb plates_pos_swung_lsb plates_neg_held_lsb plates_neg_swung_lsb drift_lsb
print vneg_depth_mv stress_v
.endc
.end
