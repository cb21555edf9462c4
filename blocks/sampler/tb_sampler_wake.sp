sampler: power-down and the first tracking phase after power-up and EN, with SMP gated by EN and without
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/sampler.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.9 vcm=0.45
.temp 27
.option method=gear reltol=1e-4

* Array top plate: two plates of 1.6 pF, starting at VCM
.param side=32.6

* SUPPLIES up from 0 in 100 ns; VNEG tied to VSS while EN is low
vdd vdd 0 pwl(0 0 100n {vdd})
vneg vneg_src 0 pwl(0 0 6.5u 0 8u -0.15)
rneg vneg_src vneg 10k
xcneg vneg 0 cap_cmim w=20u l=20u

* CONTROLLER'S SMP: high from power-up, as its reset gives it, until the first sampling instant at 30 us
* EN rises at 6.5 us. The gated case takes SMP and EN as kosar_core does; the ungated one takes SMP alone.
vsmp smp_src 0 pwl(0 {vdd} 30u {vdd} 30.001u 0)
ven en_src 0 pwl(0 0 6.5u 0 6.501u {vdd})
xbsmp smp_ungated smp_src vdd 0 sg13g2_buf_2
xasmp smp_gated smp_src en_src vdd 0 sg13g2_and2_2
xitrack trackb smp_src vdd 0 sg13g2_inv_2
xalow smp_low smp_src en_src vdd 0 sg13g2_and2_2
xilow trackb_low smp_src vdd 0 sg13g2_inv_2

* INPUT: one side of +0.2 V differential, and the bottom of the range, through 1 kohm
vin src 0 {vcm-0.1}
rin src in 1k
vlow low_src 0 0
rlow low_src low 1k

xungated in top_ungated smp_ungated trackb vneg vdd 0 sampler
xua top_ungated 0 cap_cmim w={side*1u} l={side*1u}
xub top_ungated 0 cap_cmim w={side*1u} l={side*1u}
xgated in top_gated smp_gated trackb vneg vdd 0 sampler
xga top_gated 0 cap_cmim w={side*1u} l={side*1u}
xgb top_gated 0 cap_cmim w={side*1u} l={side*1u}
xlow low top_low smp_low trackb_low vneg vdd 0 sampler
xla top_low 0 cap_cmim w={side*1u} l={side*1u}
xlb top_low 0 cap_cmim w={side*1u} l={side*1u}
.ic v(top_ungated)={vcm} v(top_gated)={vcm} v(top_low)={vcm}

.tran 5n 32u 0 20n
.control
save v(in) v(top_ungated) v(top_gated) v(smp_src) v(vdd) v(low) v(top_low)
+ v(xungated.boost) v(xungated.base) v(xungated.gate) v(xgated.boost) v(xgated.base) v(xgated.gate)
run
let lsb = 2*0.9/1024
let charge_gated = v(xgated.boost)-v(xgated.base)
let charge_ungated = v(xungated.boost)-v(xungated.base)
let plate_gated = v(top_gated)-v(in)
let plate_ungated = v(top_ungated)-v(in)

* POWER-DOWN STATE just before EN: bootstrap charge and gate node
meas tran boost_pd find charge_gated at=6.4u
meas tran gate_pd find v(xgated.gate) at=6.4u
meas tran boost_pd_ungated find charge_ungated at=6.4u
meas tran gate_pd_ungated find v(xungated.gate) at=6.4u
* The PMOS halves barely conduct below about 0.3 V, and there the parking switches hold the plate in power-down
let plate_low = v(top_low)-v(low)
meas tran plate_low_pd find plate_low at=6.4u
let plate_low_mv = plate_low_pd*1e3

* TRACKING: gate node late in the phase, and the plate held after the sampling instant
meas tran gate_track find v(xgated.gate) at=29.9u
meas tran gate_track_ungated find v(xungated.gate) at=29.9u
meas tran tracked find plate_gated at=29.9u
meas tran tracked_ungated find plate_ungated at=29.9u
meas tran held find plate_gated at=31u
meas tran held_ungated find plate_ungated at=31u
let track_lsb = tracked/lsb
let track_ungated_lsb = tracked_ungated/lsb
let error_lsb = held/lsb
let error_ungated_lsb = held_ungated/lsb
print boost_pd gate_pd boost_pd_ungated gate_pd_ungated plate_low_mv gate_track gate_track_ungated
print track_lsb track_ungated_lsb error_lsb error_ungated_lsb
.endc
.end
