KOSAR driver map: every bottom plate on the rail that its bit's LVL selects, both levels
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.param vdd=1.2 vref=0.9 vcm=0.45 vddd=0.9
.option method=gear reltol=1e-4
.csparam vref_volts={vref}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vvss vss 0 0
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* INPUT at mid-scale through 1 kohm a side
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 1k
rinn inn_src inn 1k

* CONTROLLER OUTPUTS HELD, as with EN low, and every LVL high, then low from 100 ns
* With CLK low PH1 stays low and no driver selects VCM, so each plate sits on VREF or VSS.
vclk clk 0 0
ven en 0 0
vsmp smp 0 0
vconv conv 0 0
vspd spd 0 {vddd}
vlvl lvl 0 pwl(0 {vddd} 100n {vddd} 101n 0)
xcore inp inn vref vcm clk en smp conv spd
+ lvl lvl lvl lvl lvl lvl lvl lvl lvl lvl
+ 0 0 0 0 0 0 0 0 0 0
+ outp outn vdd vddd vss kosar_core

* The top plates float in hold, so the run starts from rest, as at power-up.
.tran 0.1n 200n 0 1n uic
.control
save v(xcore.bp0) v(xcore.bp1) v(xcore.bp2) v(xcore.bp3) v(xcore.bp4) v(xcore.bp5) v(xcore.bp6)
+ v(xcore.bp7) v(xcore.bp8) v(xcore.bpd) v(xcore.bn0) v(xcore.bn1) v(xcore.bn2) v(xcore.bn3) v(xcore.bn4)
+ v(xcore.bn5) v(xcore.bn6) v(xcore.bn7) v(xcore.bn8) v(xcore.bnd)
run
let errors = vector(4)
let index = 0
foreach instant 95n 195n
  let high = vref_volts*(index eq 0)
  let low = vref_volts - high
  meas tran p0 find v(xcore.bp0) at=$instant
  meas tran p1 find v(xcore.bp1) at=$instant
  meas tran p2 find v(xcore.bp2) at=$instant
  meas tran p3 find v(xcore.bp3) at=$instant
  meas tran p4 find v(xcore.bp4) at=$instant
  meas tran p5 find v(xcore.bp5) at=$instant
  meas tran p6 find v(xcore.bp6) at=$instant
  meas tran p7 find v(xcore.bp7) at=$instant
  meas tran p8 find v(xcore.bp8) at=$instant
  meas tran pd find v(xcore.bpd) at=$instant
  meas tran n0 find v(xcore.bn0) at=$instant
  meas tran n1 find v(xcore.bn1) at=$instant
  meas tran n2 find v(xcore.bn2) at=$instant
  meas tran n3 find v(xcore.bn3) at=$instant
  meas tran n4 find v(xcore.bn4) at=$instant
  meas tran n5 find v(xcore.bn5) at=$instant
  meas tran n6 find v(xcore.bn6) at=$instant
  meas tran n7 find v(xcore.bn7) at=$instant
  meas tran n8 find v(xcore.bn8) at=$instant
  meas tran nd find v(xcore.bnd) at=$instant
  let p = vector(10)
  let p[0] = p0
  let p[1] = p1
  let p[2] = p2
  let p[3] = p3
  let p[4] = p4
  let p[5] = p5
  let p[6] = p6
  let p[7] = p7
  let p[8] = p8
  let p[9] = pd
  let n = vector(10)
  let n[0] = n0
  let n[1] = n1
  let n[2] = n2
  let n[3] = n3
  let n[4] = n4
  let n[5] = n5
  let n[6] = n6
  let n[7] = n7
  let n[8] = n8
  let n[9] = nd
  let errors[index] = vecmax(abs(p - high))*1e6
  let errors[index + 1] = vecmax(abs(n - low))*1e6
  let index = index + 2
end
let error_p_high_uv = errors[0]
let error_n_low_uv = errors[1]
let error_p_low_uv = errors[2]
let error_n_high_uv = errors[3]
let error_uv = vecmax(errors)
print error_p_high_uv error_n_low_uv error_p_low_uv error_n_high_uv error_uv
.endc
.end
