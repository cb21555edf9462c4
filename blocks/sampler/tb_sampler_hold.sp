sampler: top-plate drift over 62.5 us with the switch open, input held and swung; VNEG load and device stress
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/sampler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.9 vcm=0.45
.temp 27
.option method=gear reltol=1e-4

* CASE: the sampled level, the level IN moves to 100 ns after the sampling instant, and VNEG
.param sampled={vref} later={vref} vneg=-0.1
.param side=32.6

vdd vdd 0 {vdd}
vvss vss 0 0
vneg vneg 0 {vneg}

* CLOCK: one 1.5 us tracking phase, SMP falls at 2 us
vsmp smp_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 2u {vdd} 2.001u 0)
xbsmp smp smp_src vdd 0 sg13g2_buf_2
xismp smpb smp_src vdd 0 sg13g2_inv_2

* INPUT through 1 kohm
vin src 0 pwl(0 {sampled} 2.1u {sampled} 2.101u {later})
rin src in 1k

xdut in top smp smpb vneg vdd vss sampler
.nodeset v(xdut.hold_level)={vdd} v(xdut.track_level)={vneg} v(xdut.gate)={vneg}
xca top 0 cap_cmim w={side*1u} l={side*1u}
xcb top 0 cap_cmim w={side*1u} l={side*1u}

.tran 10n 65u 0 50n
.control
let lsb = 2*0.9/1024
let supply = @vdd[dc]

* STRESS: drain, gate and source of every MOS in the sampler
set drains = ( in in xdut.mid xdut.mid xdut.boost xdut.gate xdut.pass_n in xdut.base xdut.pass_n xdut.pass_n
+ xdut.gate xdut.gate_stack xdut.pull1 xdut.pull2 xdut.pull3 xdut.hold_up xdut.hold_level xdut.hold_level
+ xdut.hold1 xdut.hold2 xdut.hold3 xdut.hold4 xdut.track_up xdut.track_level xdut.track_level xdut.track1
+ xdut.track2 xdut.track3 xdut.track4 xdut.smp_n xdut.smp_n in xdut.mid xdut.park xdut.park xdut.park )
set gates = ( xdut.gate smpb xdut.gate smpb xdut.gate xdut.pass_n xdut.gate xdut.gate xdut.smp_n smp xdut.gate
+ vdd xdut.hold_level xdut.hold_level xdut.hold_level xdut.hold_level smp smp smp xdut.track_level
+ xdut.track_level xdut.track_level xdut.track_level xdut.smp_n xdut.smp_n xdut.smp_n xdut.hold_level
+ xdut.hold_level xdut.hold_level xdut.hold_level smp smp xdut.park xdut.park smpb smpb xdut.track_level )
set sources = ( xdut.mid xdut.mid top top vdd xdut.boost xdut.boost xdut.base vss xdut.base xdut.base
+ xdut.gate_stack xdut.pull1 xdut.pull2 xdut.pull3 vneg vdd xdut.hold_up xdut.hold1 xdut.hold2 xdut.hold3
+ xdut.hold4 vneg vdd xdut.track_up xdut.track1 xdut.track2 xdut.track3 xdut.track4 vneg vdd vss
+ xdut.mid top xdut.hold_level vneg vneg )
save v(top) v(smp) v(in) v(smpb) v(vdd) v(vss) v(vneg) i(vneg) v(xdut.smp_n)
+ v(xdut.base) v(xdut.boost) v(xdut.gate) v(xdut.gate_stack) v(xdut.hold1) v(xdut.hold2) v(xdut.hold3) v(xdut.hold4)
+ v(xdut.hold_level) v(xdut.hold_up) v(xdut.mid) v(xdut.pass_n) v(xdut.pull1) v(xdut.pull2) v(xdut.pull3)
+ v(xdut.track1) v(xdut.track2) v(xdut.track3) v(xdut.track4) v(xdut.track_level) v(xdut.track_up) v(xdut.park)

* cases 0 to 3 at VNEG = -0.1 V, 4 to 7 at the deepest level the pump may reach, VDD - 1.5 V
compose sampled_levels values 0.9 0.9 0 0 0.9 0.9 0 0
compose later_levels values 0.9 0 0 0.9 0.9 0 0 0.9
let vneg_levels = vector(8)
let vneg_levels[0] = -0.1
let vneg_levels[1] = -0.1
let vneg_levels[2] = -0.1
let vneg_levels[3] = -0.1
let vneg_levels[4] = supply - 1.5
let vneg_levels[5] = supply - 1.5
let vneg_levels[6] = supply - 1.5
let vneg_levels[7] = supply - 1.5
let drift_mv = vector(8)
let track_na = vector(8)
let hold_na = vector(8)
let q_sample_fc = vector(8)
let q_track_fc = vector(8)
let stress_v = vector(8)
let case = 0
while case < 8
  let sampled_now = sampled_levels[case]
  let later_now = later_levels[case]
  let vneg_now = vneg_levels[case]
  alterparam sampled = $&sampled_now
  alterparam later = $&later_now
  alterparam vneg = $&vneg_now
  reset
  run

  * DRIFT
  meas tran t_sample when v(smp)=0.6 fall=1
  let t_start = t_sample + 0.2u
  let t_stop = t_sample + 62.7u
  meas tran v_start find v(top) at=$&t_start
  meas tran v_stop find v(top) at=$&t_stop
  let drift_mv[case] = (v_stop - v_start)*1e3

  * VNEG LOAD: current into VNEG, positive when the pump must sink it
  meas tran t_track when v(smp)=0.6 rise=1
  let t_edge_start = t_track - 5n
  let t_edge_end = t_track + 100n
  meas tran q_track integ i(vneg) from=$&t_edge_start to=$&t_edge_end
  let t_quiet_from = t_sample - 0.52u
  let t_quiet_to = t_sample - 20n
  let t_hold_from = t_sample + 50u
  meas tran i_track avg i(vneg) from=$&t_quiet_from to=$&t_quiet_to
  meas tran i_hold avg i(vneg) from=$&t_hold_from to=$&t_stop
  let t_edge_start = t_sample - 5n
  let t_edge_end = t_sample + 100n
  meas tran q_sample integ i(vneg) from=$&t_edge_start to=$&t_edge_end
  let track_na[case] = i_track*1e9
  let hold_na[case] = i_hold*1e9
  let q_sample_fc[case] = q_sample*1e15
  let q_track_fc[case] = q_track*1e15

  * STRESS
  let worst = 0
  let device = 1
  while device <= $#drains
    set drain = $drains[$&device]
    set gate = $gates[$&device]
    set source = $sources[$&device]
    let across = vecmax(abs(v($drain) - v($gate)))
    let across = max(across, vecmax(abs(v($gate) - v($source))))
    let across = max(across, vecmax(abs(v($drain) - v($source))))
    if across > worst
      let worst = across
      let worst_device = device
    end
    let device = device + 1
  end
  let stress_v[case] = worst

  let drift = drift_mv[case]
  let itrack = track_na[case]
  let ihold = hold_na[case]
  let qsample = q_sample_fc[case]
  let qtrack = q_track_fc[case]
  echo "VNEG $&vneg_now V, sampled $&sampled_now V, IN then at $&later_now V: drift $&drift mV over 62.5 us"
  echo "  VNEG current $&itrack nA tracking, $&ihold nA holding; charge $&qsample fC at sampling, $&qtrack fC at the start of tracking"
  echo "  stress $&worst V (M$&worst_device)"
  let case = case + 1
end

* one side; a differential drift of 1 LSB allows half of it on each side moving apart
let worst_mv = vecmax(abs(drift_mv[0,3]))
let worst_lsb = worst_mv*1e-3/lsb
let worst_deep_lsb = vecmax(abs(drift_mv[4,7]))*1e-3/lsb
let vneg_track_na = vecmax(track_na)
let vneg_hold_na = vecmax(hold_na)
let vneg_sample_fc = vecmax(q_sample_fc)
let stress_max = vecmax(stress_v)
print worst_mv worst_lsb worst_deep_lsb
print vneg_track_na vneg_hold_na vneg_sample_fc stress_max
.endc
.end
