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
* The step is held to 30 ns: at 50 ns the run at tt stopped with "timestep too small" at a clock edge of
* the hold. The figure moves with the step, as the numerical drift on the 512 units does, so the deck on
* plates stands in for it (signoff/pending).
.tran 10n {sample+63.2u} 0 30n uic
.control
save v(xcore.top_p) v(xcore.top_n)
let results = vector(4)
let index = 0
let t_start = sample_time + 0.5u
let t_stop = t_start + 62.5u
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
