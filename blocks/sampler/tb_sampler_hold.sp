sampler: top-plate drift over 62.5 us with the switch open, input held and swung
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/sampler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.9 vcm=0.45
.temp 27
.option method=gear reltol=1e-4

* CASE: the sampled level, and the level IN moves to 100 ns after the sampling instant
.param sampled={vref} later={vref}
.param side=32.6

vdd vdd 0 {vdd}

* CLOCK: one 1.5 us tracking phase, SMP falls at 2 us
vsmp smp_src 0 pwl(0 0 0.5u 0 0.501u {vdd} 2u {vdd} 2.001u 0)
xbsmp smp smp_src vdd 0 sg13g2_buf_2
xismp smpb smp_src vdd 0 sg13g2_inv_2

* INPUT through 1 kohm
vin src 0 pwl(0 {sampled} 2.1u {sampled} 2.101u {later})
rin src in 1k

xdut in top smp smpb vdd 0 sampler
xca top 0 cap_cmim w={side*1u} l={side*1u}
xcb top 0 cap_cmim w={side*1u} l={side*1u}

.tran 10n 65u 0 50n
.control
save v(top) v(smp)
let lsb = 2*0.9/1024
compose sampled_levels values 0.9 0.9 0 0
compose later_levels values 0.9 0 0 0.9
let drift_mv = vector(4)
let case = 0
while case < 4
  let sampled_now = sampled_levels[case]
  let later_now = later_levels[case]
  alterparam sampled = $&sampled_now
  alterparam later = $&later_now
  reset
  run
  meas tran t_sample when v(smp)=0.6 fall=1
  let t_start = t_sample + 0.2u
  let t_stop = t_sample + 62.7u
  meas tran v_start find v(top) at=$&t_start
  meas tran v_stop find v(top) at=$&t_stop
  let drift_mv[case] = (v_stop - v_start)*1e3
  let drift = drift_mv[case]
  echo "sampled $&sampled_now V, IN then at $&later_now V: drift $&drift mV over 62.5 us"
  let case = case + 1
end
* one side; a differential drift of 1 LSB allows half of it on each side moving apart
let worst_mv = vecmax(abs(drift_mv))
let worst_lsb = worst_mv*1e-3/lsb
print worst_mv worst_lsb
.endc
.end
