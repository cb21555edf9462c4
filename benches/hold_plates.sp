KOSAR hold on plates: both samplers, the comparator and the pump, each array as two large cap_cmim plates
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

* SMP through the core's kit buffers, high from 20 ns to the sampling instant
vsmp smp 0 pwl(0 0 20n 0 21n {vdd} {sample} {vdd} {sample+1n} 0)
xbsmp smp_buf smp vdd 0 sg13g2_buf_2
xismp smpb smp vdd 0 sg13g2_inv_2
xbspd spd_buf spd vdd 0 sg13g2_buf_1

* BLOCKS ON THE TOP PLATES
xsamp_p inp top_p smp_buf smpb vneg vdd 0 sampler
xsamp_n inn top_n smp_buf smpb vneg vdd 0 sampler
xpump clk spd_buf en vneg vdd 0 neg_pump
xphase clk conv spd_buf clkc ph1 vdd 0 phase_gen
xcomp top_p top_n clkc outp outn vdd 0 comparator
xcap_p1 top_p 0 cap_cmim w={side*1u} l={side*1u}
xcap_p2 top_p 0 cap_cmim w={side*1u} l={side*1u}
xcap_n1 top_n 0 cap_cmim w={side*1u} l={side*1u}
xcap_n2 top_n 0 cap_cmim w={side*1u} l={side*1u}

* As in the hold deck, the run starts from rest: the open plates leave the operating point to leakage.
.tran 10n {sample+63.2u} 0 50n uic
.control
save v(top_p) v(top_n) v(vneg)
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
  let vd = v(top_p) - v(top_n)
  meas tran start find vd at=$&t_start
  meas tran stop find vd at=$&t_stop
  let results[index] = abs(stop - start)/lsb_volts
  let index = index + 1
end
let plates_pos_held_lsb = results[0]
let plates_pos_swung_lsb = results[1]
let plates_neg_held_lsb = results[2]
let plates_neg_swung_lsb = results[3]
let drift_lsb = vecmax(results)
print plates_pos_held_lsb plates_pos_swung_lsb plates_neg_held_lsb plates_neg_swung_lsb drift_lsb
.endc
.end
