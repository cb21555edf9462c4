lvl_delay: delays against three kit delay gates, edges, swing and supply current
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/xschem/lvl_delay.spice
.include ../../build/xschem/level_shift.spice
.include ../../build/xschem/bp_driver.spice
.param vddd=0.9 vdd=1.2
.temp 27
.option method=gear reltol=1e-4

* CASES
* slow: mos_ss, cap_wcs, -40 C, vddd=0.81 vdd=1.08
* fast: mos_ff, cap_bcs, 85 C, vddd=0.99 vdd=1.32
* hot slow: mos_ss, cap_wcs, 85 C, vddd=0.81 vdd=1.08
* cold fast: mos_ff, cap_bcs, -40 C, vddd=0.99 vdd=1.32
* crossings: mos_sf and mos_fs, cap_typ, 27 C, vddd=0.9 vdd=1.2

* SUPPLIES
* The shifters, the reference chain and the loads have rails of their own, so that vdd carries only the cell.
vdd vdd 0 {vdd}
vchain vchain 0 {vdd}
vddd vddd 0 {vddd}
vdrive vdrive 0 {vdd}
vload vload 0 {vdd}
vref vref 0 {vdd}
vcm vcm 0 {vdd/2}

* INPUT: 4 MHz clock on VDDD, then a level shifter for each path as in the core
.param period=250n
vsource source 0 pulse(0 {vddd} {period/4} 50p 50p {period/2-50p} {period})
xbuffer lvl source vddd 0 sg13g2_buf_1
xshift lvl in_drive in_n vddd vdrive 0 level_shift
vsense_in in_drive in 0
xdut in out vdd 0 lvl_delay
xshift_chain lvl chain_drive chain_n vddd vdrive 0 level_shift
vsense_chain chain_drive chain_in 0
xgate1 chain_d chain_in vchain 0 sg13g2_dlygate4sd3_1
xgate2 chain_e chain_d vchain 0 sg13g2_dlygate4sd3_1
xgate3 chain_out chain_e vchain 0 sg13g2_dlygate4sd3_1

* LOADS: what lvl_buf drives in the core
* MID and PH1 are held high, the state in which LVL moves.
xplate out vload vload plate vref vcm vload 0 bp_driver
xinv out_n out vload 0 sg13g2_inv_1
xwire out 0 cparasitic c=4f
xplate_chain chain_out vload vload plate_chain vref vcm vload 0 bp_driver
xinv_chain chain_out_n chain_out vload 0 sg13g2_inv_1
xwire_chain chain_out 0 cparasitic c=4f

.tran 10p {1.5*period}
.control
run
let supply = v(vdd)[0]
let half = supply/2
let low = 0.1*supply
let high = 0.9*supply
let period = 250n
let t_rise = 0.25*period
let t_fall = 0.75*period

* DELAYS
meas tran delay_rise trig v(in) val=$&half rise=1 targ v(out) val=$&half rise=1
meas tran delay_fall trig v(in) val=$&half fall=1 targ v(out) val=$&half fall=1
meas tran chain_delay_rise trig v(chain_in) val=$&half rise=1 targ v(chain_out) val=$&half rise=1
meas tran chain_delay_fall trig v(chain_in) val=$&half fall=1 targ v(chain_out) val=$&half fall=1
let rise_ps = delay_rise*1e12
let fall_ps = delay_fall*1e12
let chain_rise_ps = chain_delay_rise*1e12
let chain_fall_ps = chain_delay_fall*1e12
let rise_ratio = delay_rise/chain_delay_rise
let fall_ratio = delay_fall/chain_delay_fall
print rise_ps fall_ps chain_rise_ps chain_fall_ps rise_ratio fall_ratio

* OUTPUT EDGES, 10 to 90 percent
meas tran edge_rise trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
meas tran edge_fall trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1
meas tran chain_edge_rise trig v(chain_out) val=$&low rise=1 targ v(chain_out) val=$&high rise=1
meas tran chain_edge_fall trig v(chain_out) val=$&high fall=1 targ v(chain_out) val=$&low fall=1
let edge_rise_ps = edge_rise*1e12
let edge_fall_ps = edge_fall*1e12
let chain_edge_rise_ps = chain_edge_rise*1e12
let chain_edge_fall_ps = chain_edge_fall*1e12
print edge_rise_ps edge_fall_ps chain_edge_rise_ps chain_edge_fall_ps

* SWING
* A glitch shows as more than three crossings of half supply in the run (two edges and the next rise).
let above = v(out) gt half
let points = length(above)
let out_crossings = mean(abs(above[1,points-1] - above[0,points-2]))*(points - 1)
let out_top_mv = (vecmax(v(out)) - supply)*1e3
let out_bottom_mv = vecmin(v(out))*1e3
let inner_top_mv = (max(vecmax(v(xdut.slow)), vecmax(v(xdut.mid))) - supply)*1e3
let inner_bottom_mv = min(vecmin(v(xdut.slow)), vecmin(v(xdut.mid)))*1e3
print out_crossings out_top_mv out_bottom_mv inner_top_mv inner_bottom_mv

* DEVICE VOLTAGE: the largest |VGS|, |VGD| or |VDS| of the cell (inner nodes against the rails and each
* other), and of the last kit delay gate's inner nodes against the rails, against the kit's 1.5 V
let rail = v(vdd)
let vs = v(xdut.slow)
let vm = v(xdut.mid)
let vo = v(out)
let dut_pairs = vector(5)
let dut_pairs[0] = max(vecmax(abs(rail - vs)), vecmax(abs(vs)))
let dut_pairs[1] = max(vecmax(abs(rail - vm)), vecmax(abs(vm)))
let dut_pairs[2] = max(vecmax(abs(rail - vo)), vecmax(abs(vo)))
let dut_pairs[3] = vecmax(abs(vs - vm))
let dut_pairs[4] = vecmax(abs(vm - vo))
let device_v = vecmax(dut_pairs)
let chain_device_v = max(max(vecmax(abs(rail - v(xgate3.net2))), vecmax(abs(v(xgate3.net2)))), max(vecmax(abs(rail - v(xgate3.net3))), vecmax(abs(v(xgate3.net3)))))
print device_v chain_device_v

* SUPPLY CURRENT
* Average over one clock period with both edges, then the last 40 ns of each state.
* The cell's input charge comes from its shifter, so it is listed apart as the charge of the rising edge.
let cycle_from = t_rise - 12.5n
let cycle_to = cycle_from + period
meas tran charge_cycle integ i(vdd) from=$&cycle_from to=$&cycle_to
meas tran chain_charge_cycle integ i(vchain) from=$&cycle_from to=$&cycle_to
let current_na = -charge_cycle/period*1e9
let chain_current_na = -chain_charge_cycle/period*1e9
let high_from = t_rise + 80n
let high_to = t_rise + 120n
let low_from = t_fall + 80n
let low_to = t_fall + 120n
meas tran current_high avg i(vdd) from=$&high_from to=$&high_to
meas tran current_low avg i(vdd) from=$&low_from to=$&low_to
meas tran chain_current_high avg i(vchain) from=$&high_from to=$&high_to
meas tran chain_current_low avg i(vchain) from=$&low_from to=$&low_to
let static_high_pa = -current_high*1e12
let static_low_pa = -current_low*1e12
let chain_static_high_pa = -chain_current_high*1e12
let chain_static_low_pa = -chain_current_low*1e12
let edge_to = t_rise + 50n
meas tran charge_in integ i(vsense_in) from=$&cycle_from to=$&edge_to
meas tran chain_charge_in integ i(vsense_chain) from=$&cycle_from to=$&edge_to
let input_fc = charge_in*1e15
let chain_input_fc = chain_charge_in*1e15
print current_na chain_current_na input_fc chain_input_fc
print static_high_pa static_low_pa chain_static_high_pa chain_static_low_pa
.endc
.end
