KOSAR hold: top-plate drift over 62.5 us with the DAC in the sampling state
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.param vdd=1.2 vref=0.9 vcm=0.45
.option method=gear reltol=1e-4

* CASE: sign of the sampled end, and whether the input then swings to the other end
.param sign=1 swing=0
.param lsb={2*vref/1024}
.csparam lsb_volts={lsb}
.param sampled_p={vcm+sign*vref/2} sampled_n={vcm-sign*vref/2}
.param later_p={swing ? sampled_n : sampled_p} later_n={swing ? sampled_p : sampled_n}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* INPUT through 1 kohm a side; it swings 100 ns after the sampling instant
vinp inp_src 0 pwl(0 {sampled_p} 2.1u {sampled_p} 2.101u {later_p})
vinn inn_src 0 pwl(0 {sampled_n} 2.1u {sampled_n} 2.101u {later_n})
rinp inp_src inp 1k
rinn inn_src inn 1k

* CONTROLLER OUTPUTS HELD: clock stopped low, DAC in the sampling state, SMP falls at 2 us
vsmp smp 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
vclk clk 0 0
vconv conv 0 0
vspd spd 0 {vdd}
vhigh high 0 {vdd}
xcore inp inn vref vcm clk smp conv spd
+ 0 high 0 0 0 0 0 0 0 0
+ high 0 0 0 0 0 0 0 0 0
+ outp outn vdd 0 kosar_core

.tran 10n 65.2u 0 50n
.control
save v(xcore.top_p) v(xcore.top_n)
let results = vector(4)
let index = 0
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
  meas tran start find vd at=2.5u
  meas tran stop find vd at=65u
  let results[index] = abs(stop - start)/lsb_volts
  let index = index + 1
end
let drift_pos_held_lsb = results[0]
let drift_pos_swung_lsb = results[1]
let drift_neg_held_lsb = results[2]
let drift_neg_swung_lsb = results[3]
let drift_lsb = vecmax(results)
print drift_pos_held_lsb drift_pos_swung_lsb drift_neg_held_lsb drift_neg_swung_lsb drift_lsb
.endc
.end
