bp_driver on the MSB plate at 250 kS/s: settling after PH1, VREF and VCM charge of a move up and a move down
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.param vdd=1.2 vref=0.9 vcm=0.45
.option method=gear reltol=1e-4

* PH1 at 250 kS/s is 43.6 ns in the phase_gen schematic at the slow corner (29.3 at tt, 20.1 at
* fast). The longest is used at every corner, since it leaves the least of the 125 ns low half.
.param ph1=43.6n
.param up=0.5u down=1.0u window=250n
.csparam vref_level={vref}
.csparam vcm_level={vcm}
.csparam half_vdd={vdd/2}
.csparam up_time={up}
.csparam down_time={down}
.csparam up_end={up+window}
.csparam down_end={down+window}
.csparam up_last={up+window-10n}
.csparam down_last={down+window-10n}

* SUPPLY AND REFERENCES THROUGH 100 OHM
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* CONTROLS
* LVL and MID change 0.5 ns after the falling clock edge, PH1 starts on it. The source pulse
* is 1 ns shorter than PH1 so that PH1 is its full width at half the supply.
vlvl lvl_n 0 pwl(0 {vdd} {up+0.5n} {vdd} {up+1.5n} 0 {down+0.5n} 0 {down+1.5n} {vdd})
vmid mid_n 0 pwl(0 {vdd} {up+0.5n} {vdd} {up+1.5n} 0)
vph1 ph1_n 0 pulse({vdd} 0 {up} 1n 1n {ph1-1n} {down-up})
xilvl lvl lvl_n vdd 0 sg13g2_inv_1
ximid mid mid_n vdd 0 sg13g2_inv_1
xiph1 ph1 ph1_n vdd 0 sg13g2_inv_1
xdut lvl mid ph1 out vref vcm vdd 0 bp_driver

* LOAD
* C8 against the rest of the array on the top plate. The extracted half array puts 77 fF from the C8 bus
* and plates to the substrate and 139 fF to the plates of other bits, which their drivers hold; the wire
* from the driver to the array edge is the 3 fF estimated in kosar_core.
xc8 top out cap_cmim w=32.4u l=32.4u
xcrest top 0 cap_cmim w=32.4u l=32.4u
xwplate out 0 cparasitic c=216f
xwout out 0 cparasitic c=3f

* The top plate is held only by capacitors; 1 Gohm to VCM gives the operating point a DC path
* and moves it by under 1 uV within the run.
rtop top vcm_src 1g

.tran 0.05n 1.5u
.control
run

* PH1
meas tran ph1_rise when v(ph1)=$&half_vdd rise=1
meas tran ph1_end_up when v(ph1)=$&half_vdd fall=1
meas tran ph1_end_down when v(ph1)=$&half_vdd fall=2
let ph1_ns = (ph1_end_up - ph1_rise)*1e9

* SETTLING
* The last entry into the 1/4 LSB band is only the settling time if the plate is still in
* the band at the end of the window, so that is checked first.
let error_up = abs(v(out) - $&vref_level)
let error_down = abs(v(out))
meas tran end_error_up max error_up from=$&up_last to=$&up_end
meas tran end_error_down max error_down from=$&down_last to=$&down_end
meas tran settled_up when error_up=0.44m fall=last from=$&up_time to=$&up_end
meas tran settled_down when error_down=0.44m fall=last from=$&down_time to=$&down_end
let settle_up_ns = (settled_up - ph1_end_up)*1e9
let settle_down_ns = (settled_down - ph1_end_down)*1e9
if end_error_up >= 0.44m
  let settle_up_ns = 1000
end
if end_error_down >= 0.44m
  let settle_down_ns = 1000
end
let settle_ns = settle_up_ns
if settle_down_ns > settle_ns
  let settle_ns = settle_down_ns
end

* VCM STEP
* How close the plate came to VCM by the end of PH1, for the record.
meas tran plate_up find v(out) at=$&ph1_end_up
meas tran plate_down find v(out) at=$&ph1_end_down
let vcm_miss_up_mv = (plate_up - $&vcm_level)*1e3
let vcm_miss_down_mv = (plate_down - $&vcm_level)*1e3

* CHARGE
meas tran q_vref_up integ i(vref) from=$&up_time to=$&up_end
meas tran q_vcm_up integ i(vcm) from=$&up_time to=$&up_end
meas tran q_vref_down integ i(vref) from=$&down_time to=$&down_end
meas tran q_vcm_down integ i(vcm) from=$&down_time to=$&down_end
let vref_charge_up_fc = -q_vref_up*1e15
let vcm_charge_up_fc = -q_vcm_up*1e15
let vref_charge_down_fc = -q_vref_down*1e15
let vcm_charge_down_fc = -q_vcm_down*1e15

print ph1_ns settle_up_ns settle_down_ns settle_ns vcm_miss_up_mv vcm_miss_down_mv
print vref_charge_up_fc vcm_charge_up_fc vref_charge_down_fc vcm_charge_down_fc
.endc
.end
