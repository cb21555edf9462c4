sampler: on-resistance over the input range, step settling, injection, sine tracking, energy, top-plate load
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/sampler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.9 vcm=0.45
.temp 27
.option method=gear reltol=1e-4

* array top plate: two plates of 1.6 pF
.param side=32.6
.param ct={2*(cap_carea*side*side + 40e-18*4*side)}
.param fin=124k irun=10u
* CT at this corner, read back by the control section
vct ct_value 0 {ct}

* SUPPLIES: the sampler under energy test has its own
vdd vdd 0 {vdd}
venergy vdd_energy 0 {vdd}
vneg vneg 0 -0.15

* CLOCK: SMP high 1.5 us of every 4 us, first fall at 2.5 us
vsmp smp_src 0 pulse(0 {vdd} 1u 1n 1n 1.499u 4u)
vtrack track_src 0 pwl(0 0 1u 0 1.001u {vdd})
vhold hold_src 0 0

* ON-RESISTANCE: switch held closed, IN ramped, 10 uA drawn from TOP
xbron smp_ron track_src vdd 0 sg13g2_buf_2
xiron smpb_ron track_src vdd 0 sg13g2_inv_2
vron in_ron 0 pwl(0 0 2u 0 22u 0.9)
xron in_ron top_ron smp_ron smpb_ron vneg vdd 0 sampler
iron top_ron 0 pwl(0 0 1.5u 0 1.6u {irun})

* SINE: four differential pairs, 45 degrees apart, full scale through 1 kohm
xbs1 smp1 smp_src vdd 0 sg13g2_buf_2
xis1 smpb1 smp_src vdd 0 sg13g2_inv_2
xbs2 smp2 smp_src vdd 0 sg13g2_buf_2
xis2 smpb2 smp_src vdd 0 sg13g2_inv_2
xbs3 smp3 smp_src vdd 0 sg13g2_buf_2
xis3 smpb3 smp_src vdd 0 sg13g2_inv_2
xbs4 smp4 smp_src vdd 0 sg13g2_buf_2
xis4 smpb4 smp_src vdd 0 sg13g2_inv_2
vsp1 src_p1 0 sin({vcm} {vref/2} {fin} 0 0 0)
vsn1 src_n1 0 sin({vcm} {-vref/2} {fin} 0 0 0)
vsp2 src_p2 0 sin({vcm} {vref/2} {fin} 0 0 45)
vsn2 src_n2 0 sin({vcm} {-vref/2} {fin} 0 0 45)
vsp3 src_p3 0 sin({vcm} {vref/2} {fin} 0 0 90)
vsn3 src_n3 0 sin({vcm} {-vref/2} {fin} 0 0 90)
vsp4 src_p4 0 sin({vcm} {vref/2} {fin} 0 0 135)
vsn4 src_n4 0 sin({vcm} {-vref/2} {fin} 0 0 135)
rsp1 src_p1 in_p1 1k
rsn1 src_n1 in_n1 1k
rsp2 src_p2 in_p2 1k
rsn2 src_n2 in_n2 1k
rsp3 src_p3 in_p3 1k
rsn3 src_n3 in_n3 1k
rsp4 src_p4 in_p4 1k
rsn4 src_n4 in_n4 1k
xsp1 in_p1 top_p1 smp1 smpb1 vneg vdd_energy 0 sampler
xsn1 in_n1 top_n1 smp1 smpb1 vneg vdd 0 sampler
xsp2 in_p2 top_p2 smp2 smpb2 vneg vdd 0 sampler
xsn2 in_n2 top_n2 smp2 smpb2 vneg vdd 0 sampler
xsp3 in_p3 top_p3 smp3 smpb3 vneg vdd 0 sampler
xsn3 in_n3 top_n3 smp3 smpb3 vneg vdd 0 sampler
xsp4 in_p4 top_p4 smp4 smpb4 vneg vdd 0 sampler
xsn4 in_n4 top_n4 smp4 smpb4 vneg vdd 0 sampler
xcp1a top_p1 0 cap_cmim w={side*1u} l={side*1u}
xcp1b top_p1 0 cap_cmim w={side*1u} l={side*1u}
xcn1a top_n1 0 cap_cmim w={side*1u} l={side*1u}
xcn1b top_n1 0 cap_cmim w={side*1u} l={side*1u}
xcp2a top_p2 0 cap_cmim w={side*1u} l={side*1u}
xcp2b top_p2 0 cap_cmim w={side*1u} l={side*1u}
xcn2a top_n2 0 cap_cmim w={side*1u} l={side*1u}
xcn2b top_n2 0 cap_cmim w={side*1u} l={side*1u}
xcp3a top_p3 0 cap_cmim w={side*1u} l={side*1u}
xcp3b top_p3 0 cap_cmim w={side*1u} l={side*1u}
xcn3a top_n3 0 cap_cmim w={side*1u} l={side*1u}
xcn3b top_n3 0 cap_cmim w={side*1u} l={side*1u}
xcp4a top_p4 0 cap_cmim w={side*1u} l={side*1u}
xcp4b top_p4 0 cap_cmim w={side*1u} l={side*1u}
xcn4a top_n4 0 cap_cmim w={side*1u} l={side*1u}
xcn4b top_n4 0 cap_cmim w={side*1u} l={side*1u}

* STEP AND INJECTION: DC inputs through 1 kohm; the step input jumps 0 to 0.9 V during the first hold
xbi1 smp_dc smp_src vdd 0 sg13g2_buf_2
xii1 smpb_dc smp_src vdd 0 sg13g2_inv_2
vstep src_step 0 pwl(0 0 4.9u 0 4.901u {vref})
rstep src_step in_step 1k
xstep in_step top_step smp_dc smpb_dc vneg vdd 0 sampler
xcstepa top_step 0 cap_cmim w={side*1u} l={side*1u}
xcstepb top_step 0 cap_cmim w={side*1u} l={side*1u}
vinj1 src_inj1 0 0.05
vinj2 src_inj2 0 0.15
vinj3 src_inj3 0 0.25
vinj4 src_inj4 0 0.35
vinj5 src_inj5 0 0.45
vinj6 src_inj6 0 0.55
vinj7 src_inj7 0 0.65
vinj8 src_inj8 0 0.75
vinj9 src_inj9 0 0.85
rinj1 src_inj1 in_inj1 1k
rinj2 src_inj2 in_inj2 1k
rinj3 src_inj3 in_inj3 1k
rinj4 src_inj4 in_inj4 1k
rinj5 src_inj5 in_inj5 1k
rinj6 src_inj6 in_inj6 1k
rinj7 src_inj7 in_inj7 1k
rinj8 src_inj8 in_inj8 1k
rinj9 src_inj9 in_inj9 1k
xinj1 in_inj1 top_inj1 smp_dc smpb_dc vneg vdd 0 sampler
xinj2 in_inj2 top_inj2 smp_dc smpb_dc vneg vdd 0 sampler
xinj3 in_inj3 top_inj3 smp_dc smpb_dc vneg vdd 0 sampler
xinj4 in_inj4 top_inj4 smp_dc smpb_dc vneg vdd 0 sampler
xinj5 in_inj5 top_inj5 smp_dc smpb_dc vneg vdd 0 sampler
xinj6 in_inj6 top_inj6 smp_dc smpb_dc vneg vdd 0 sampler
xinj7 in_inj7 top_inj7 smp_dc smpb_dc vneg vdd 0 sampler
xinj8 in_inj8 top_inj8 smp_dc smpb_dc vneg vdd 0 sampler
xinj9 in_inj9 top_inj9 smp_dc smpb_dc vneg vdd 0 sampler
xcinj1a top_inj1 0 cap_cmim w={side*1u} l={side*1u}
xcinj1b top_inj1 0 cap_cmim w={side*1u} l={side*1u}
xcinj2a top_inj2 0 cap_cmim w={side*1u} l={side*1u}
xcinj2b top_inj2 0 cap_cmim w={side*1u} l={side*1u}
xcinj3a top_inj3 0 cap_cmim w={side*1u} l={side*1u}
xcinj3b top_inj3 0 cap_cmim w={side*1u} l={side*1u}
xcinj4a top_inj4 0 cap_cmim w={side*1u} l={side*1u}
xcinj4b top_inj4 0 cap_cmim w={side*1u} l={side*1u}
xcinj5a top_inj5 0 cap_cmim w={side*1u} l={side*1u}
xcinj5b top_inj5 0 cap_cmim w={side*1u} l={side*1u}
xcinj6a top_inj6 0 cap_cmim w={side*1u} l={side*1u}
xcinj6b top_inj6 0 cap_cmim w={side*1u} l={side*1u}
xcinj7a top_inj7 0 cap_cmim w={side*1u} l={side*1u}
xcinj7b top_inj7 0 cap_cmim w={side*1u} l={side*1u}
xcinj8a top_inj8 0 cap_cmim w={side*1u} l={side*1u}
xcinj8b top_inj8 0 cap_cmim w={side*1u} l={side*1u}
xcinj9a top_inj9 0 cap_cmim w={side*1u} l={side*1u}
xcinj9b top_inj9 0 cap_cmim w={side*1u} l={side*1u}

* TOP-PLATE LOAD: switch open, TOP driven at mid-range for the AC run
xbpar smp_par hold_src vdd 0 sg13g2_buf_2
xipar smpb_par hold_src vdd 0 sg13g2_inv_2
vpar_in src_par 0 {vcm}
rpar src_par in_par 1k
vpar top_par 0 dc {vcm} ac 1
xpar in_par top_par smp_par smpb_par vneg vdd 0 sampler

* every sampler starts in hold; the shifter latches need a hint for the operating point
.nodeset v(xron.hold_level)={vdd} v(xron.track_level)=-0.15 v(xsp1.hold_level)={vdd} v(xsp1.track_level)=-0.15
+ v(xsn1.hold_level)={vdd} v(xsn1.track_level)=-0.15 v(xsp2.hold_level)={vdd} v(xsp2.track_level)=-0.15
+ v(xsn2.hold_level)={vdd} v(xsn2.track_level)=-0.15 v(xsp3.hold_level)={vdd} v(xsp3.track_level)=-0.15
+ v(xsn3.hold_level)={vdd} v(xsn3.track_level)=-0.15 v(xsp4.hold_level)={vdd} v(xsp4.track_level)=-0.15
+ v(xsn4.hold_level)={vdd} v(xsn4.track_level)=-0.15 v(xstep.hold_level)={vdd} v(xstep.track_level)=-0.15
+ v(xinj1.hold_level)={vdd} v(xinj1.track_level)=-0.15 v(xinj2.hold_level)={vdd} v(xinj2.track_level)=-0.15
+ v(xinj3.hold_level)={vdd} v(xinj3.track_level)=-0.15 v(xinj4.hold_level)={vdd} v(xinj4.track_level)=-0.15
+ v(xinj5.hold_level)={vdd} v(xinj5.track_level)=-0.15 v(xinj6.hold_level)={vdd} v(xinj6.track_level)=-0.15
+ v(xinj7.hold_level)={vdd} v(xinj7.track_level)=-0.15 v(xinj8.hold_level)={vdd} v(xinj8.track_level)=-0.15
+ v(xinj9.hold_level)={vdd} v(xinj9.track_level)=-0.15 v(xpar.hold_level)={vdd} v(xpar.track_level)=-0.15

.tran 2n 22.6u 0 0.4n
.control
save v(smp1) v(smp_dc) v(in_ron) v(top_ron) v(top_step)
+ v(top_p1) v(top_n1) v(top_p2) v(top_n2) v(top_p3) v(top_n3) v(top_p4) v(top_n4)
+ v(top_inj1) v(top_inj2) v(top_inj3) v(top_inj4) v(top_inj5) v(top_inj6) v(top_inj7) v(top_inj8) v(top_inj9)
+ i(venergy) i(vpar)
run
let supply = @vdd[dc]
let ct = @vct[dc]
let lsb = 2*0.9/1024

* ON-RESISTANCE OVER IN = 0 .. 0.9 V
let ron = (v(in_ron) - v(top_ron))/10u
meas tran ron_min min ron from=2.05u to=22u
meas tran ron_max max ron from=2.05u to=22u
meas tran ron_at_0 find ron at=2.05u
meas tran ron_at_45 find ron at=12u
meas tran ron_at_90 find ron at=22u
let spread_ns = (ron_max - ron_min)*ct*1e9
let tau_max_ns = (1k + ron_max)*ct*1e9

* STEP: 0 to 0.9 V, error 10 ns before the second sampling edge
meas tran t_step when v(smp_dc)=0.6 fall=2
let t_end = t_step - 10n
meas tran top_step_end find v(top_step) at=$&t_end
let step_error_mv = (top_step_end - 0.9)*1e3

* INJECTION: held value 200 ns after the first sampling instant
meas tran t_inj when v(smp_dc)=0.6 fall=1
let t_after = t_inj + 200n
let inj_mv = vector(9)
let inj_in = vector(9)
let n = 0
foreach top top_inj1 top_inj2 top_inj3 top_inj4 top_inj5 top_inj6 top_inj7 top_inj8 top_inj9
  meas tran held find v($top) at=$&t_after
  let inj_in[n] = 0.05 + 0.1*n
  let inj_mv[n] = (held - inj_in[n])*1e3
  let n = n + 1
end
let inj_spread_mv = vecmax(inj_mv) - vecmin(inj_mv)
* linear part (a gain error) removed through the end points
let inj_line = inj_mv[0] + (inj_mv[8] - inj_mv[0])*(inj_in - 0.05)/0.8
let inj_bow_mv = vecmax(abs(inj_mv - inj_line))

* SINE: 24 differential samples against the ideal RC with the lowest on-resistance
let tau = (1k + ron_min)*ct
let w = 2*pi*124k
let gain = 1/sqrt(1 + (w*tau)^2)
let lag = atan(w*tau)
let sample_t = vector(24)
let sample_v = vector(24)
let ideal_v = vector(24)
let ideal_s = vector(24)
let n = 0
let pair = 0
foreach pair_top 1 2 3 4
  let k = 1
  while k < 7
    meas tran ts when v(smp1)=0.6 fall=$&k
    meas tran vp find v(top_p$pair_top) at=$&ts
    meas tran vn find v(top_n$pair_top) at=$&ts
    let phase = w*ts + pair*pi/4 - lag
    let sample_t[n] = ts
    let sample_v[n] = vp - vn
    let ideal_v[n] = 0.9*gain*sin(phase)
    let ideal_s[n] = 0.9*gain*w*cos(phase)
    let n = n + 1
    let k = k + 1
  end
  let pair = pair + 1
end
let err = sample_v - ideal_v
let sine_error_max_mv = vecmax(abs(err))*1e3
* offset, timing and gain removed by least squares; what is left is distortion
let e1 = err - mean(err)
let s1 = ideal_s - mean(ideal_s)
let delay = mean(e1*s1)/mean(s1*s1)
let e2 = e1 - delay*s1
let v1 = ideal_v - mean(ideal_v)
let v2 = v1 - s1*mean(v1*s1)/mean(s1*s1)
let e3 = e2 - v2*mean(e2*v2)/mean(v2*v2)
let delay_ns = delay*1e9
let residual_max_mv = vecmax(abs(e3))*1e3
let residual_rms = sqrt(mean(e3*e3)*24/(24 - 3))
let sndr_db = 20*log10(0.9/sqrt(2)/residual_rms)

* ENERGY: one sampler's VDD charge over one 4 us period
meas tran q_period integ i(venergy) from=10.5u to=14.5u
let energy_pj = -q_period*supply*1e12

print ron_min ron_max ron_at_0 ron_at_45 ron_at_90 spread_ns tau_max_ns
print step_error_mv inj_spread_mv inj_bow_mv
let n = 0
while n < 9
  let level = inj_in[n]
  let shift = inj_mv[n]
  echo "injection at IN = $&level V: $&shift mV"
  let n = n + 1
end
print sine_error_max_mv delay_ns residual_max_mv sndr_db energy_pj

* TOP-PLATE CAPACITANCE ADDED BY THE OPEN SAMPLER
ac lin 1 1meg 1meg
let top_load_ff = -imag(i(vpar))/(2*pi*1meg)*1e15
print top_load_ff
.endc
.end
