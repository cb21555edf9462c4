level_shift: delays, high time, static current and energy from VDDD to VDD
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../build/xschem/level_shift.spice
.param vddd=0.9 vdd=1.2
.temp 27
.option method=gear reltol=1e-4

* CASES
* slow: mos_ss, cap_wcs, -40 C, vddd=0.81 vdd=1.08
* fast: mos_ff, cap_bcs, 85 C, vddd=0.99 vdd=1.32
* low crossing: mos_ss, cap_wcs, -40 C, vddd=0.81 vdd=1.32
* high crossing: mos_ff, cap_bcs, 85 C, vddd=0.99 vdd=1.08

* SUPPLIES
* The input buffer and the loads have rails of their own, so that vddd and vdd carry only the shifter.
vddd vddd 0 {vddd}
vdd vdd 0 {vdd}
vvss vss 0 0
vdrive vdrive 0 {vddd}
vload vload 0 {vdd}

* INPUT: CLK at 4 MHz from a kit buffer on VDDD
.param period=250n
vsource source 0 pulse(0 {vddd} {period/4} 50p 50p {period/2-50p} {period})
xdrive in_drive source vdrive 0 sg13g2_buf_1
vsense_in in_drive in 0
xdut in out outb vddd vdd vss level_shift

* LOADS: two inv_2 inputs and 10 fF of wire on each output
vsense_out out out_load 0
vsense_outb outb outb_load 0
xload1 load1 out_load vload 0 sg13g2_inv_2
xload2 load2 out_load vload 0 sg13g2_inv_2
xload3 load3 outb_load vload 0 sg13g2_inv_2
xload4 load4 outb_load vload 0 sg13g2_inv_2
xwout out_load 0 cparasitic c=10f
xwoutb outb_load 0 cparasitic c=10f

.tran 10p {2.5*period}
.control
run
let supply_d = v(vddd)[0]
let supply = v(vdd)[0]
let half_d = supply_d/2
let half = supply/2
let period = 250n
let t_rise = 1.25*period
let t_fall = 1.75*period

* DELAYS AND HIGH TIME
meas tran delay_out_rise trig v(in) val=$&half_d rise=2 targ v(out) val=$&half rise=2
meas tran delay_out_fall trig v(in) val=$&half_d fall=2 targ v(out) val=$&half fall=2
meas tran delay_outb_fall trig v(in) val=$&half_d rise=2 targ v(outb) val=$&half fall=2
meas tran delay_outb_rise trig v(in) val=$&half_d fall=2 targ v(outb) val=$&half rise=2
meas tran high_in trig v(in) val=$&half_d rise=2 targ v(in) val=$&half_d fall=2
meas tran high_out trig v(out) val=$&half rise=2 targ v(out) val=$&half fall=2
meas tran low_outb trig v(outb) val=$&half fall=2 targ v(outb) val=$&half rise=2
let out_rise_ps = delay_out_rise*1e12
let out_fall_ps = delay_out_fall*1e12
let outb_rise_ps = delay_outb_rise*1e12
let outb_fall_ps = delay_outb_fall*1e12
let out_spread_ps = abs(delay_out_rise - delay_out_fall)*1e12
let outb_spread_ps = abs(delay_outb_rise - delay_outb_fall)*1e12
let high_in_ns = high_in*1e9
let high_out_ns = high_out*1e9
let low_outb_ns = low_outb*1e9
let high_change_ps = (high_out - high_in)*1e12
print out_rise_ps out_fall_ps outb_rise_ps outb_fall_ps out_spread_ps outb_spread_ps
print high_in_ns high_out_ns low_outb_ns high_change_ps

* STATIC CURRENT: the last 40 ns of each state
let high_from = t_rise + 80n
let high_to = t_rise + 120n
let low_from = t_fall + 80n
let low_to = t_fall + 120n
meas tran ivddd_high avg i(vddd) from=$&high_from to=$&high_to
meas tran ivdd_high avg i(vdd) from=$&high_from to=$&high_to
meas tran ivddd_low avg i(vddd) from=$&low_from to=$&low_to
meas tran ivdd_low avg i(vdd) from=$&low_from to=$&low_to
let vddd_high_pa = -ivddd_high*1e12
let vdd_high_pa = -ivdd_high*1e12
let vddd_low_pa = -ivddd_low*1e12
let vdd_low_pa = -ivdd_low*1e12
print vddd_high_pa vdd_high_pa vddd_low_pa vdd_low_pa

* ENERGY OF EACH EDGE, loads included, from 1 ns before the input edge to 9 ns after
let rise_from = t_rise - 1n
let rise_to = t_rise + 9n
let fall_from = t_fall - 1n
let fall_to = t_fall + 9n
meas tran qvddd_rise integ i(vddd) from=$&rise_from to=$&rise_to
meas tran qvdd_rise integ i(vdd) from=$&rise_from to=$&rise_to
meas tran qvddd_fall integ i(vddd) from=$&fall_from to=$&fall_to
meas tran qvdd_fall integ i(vdd) from=$&fall_from to=$&fall_to
let rise_vddd_fj = -qvddd_rise*supply_d*1e15
let rise_vdd_fj = -qvdd_rise*supply*1e15
let fall_vddd_fj = -qvddd_fall*supply_d*1e15
let fall_vdd_fj = -qvdd_fall*supply*1e15
let cycle_fj = rise_vddd_fj + rise_vdd_fj + fall_vddd_fj + fall_vdd_fj
meas tran qout_rise integ i(vsense_out) from=$&rise_from to=$&rise_to
meas tran qoutb_fall integ i(vsense_outb) from=$&fall_from to=$&fall_to
meas tran qin_rise integ i(vsense_in) from=$&rise_from to=$&rise_to
let load_fj = (qout_rise + qoutb_fall)*supply*1e15
let own_fj = cycle_fj - load_fj
let input_fj = qin_rise*supply_d*1e15
print rise_vddd_fj rise_vdd_fj fall_vddd_fj fall_vdd_fj cycle_fj
print load_fj own_fj input_fj

* DEVICE VOLTAGES
* terminal pairs (gate, drain, source) of every device; relist them when the schematic changes
set pairs = ( in xdut.in_n in vddd xdut.in_n vddd in vss xdut.in_n vss vddd xdut.in_late in xdut.in_late vss xdut.in_late xdut.in_late xdut.level_n xdut.level_n vss xdut.in_n xdut.level xdut.level vss xdut.level xdut.stack_n xdut.level vdd xdut.stack_n vdd xdut.level_n xdut.stack xdut.level_n vdd xdut.stack vdd xdut.in_late xdut.stack_n xdut.level_n xdut.stack_n xdut.in_n xdut.stack xdut.level xdut.stack xdut.level_n out out vdd out vss xdut.level outb outb vdd outb vss )
let npairs = 28
let stress = 0
let k = 0
while k < npairs
  let ia = 2*k + 1
  let ib = 2*k + 2
  set na = $pairs[$&ia]
  set nb = $pairs[$&ib]
  let across = vecmax(abs(v($na) - v($nb)))
  if across > stress
    let stress = across
    set worst = "$na $nb"
  end
  let k = k + 1
end
let top_mv = 0
let bottom_mv = 0
foreach node v(out) v(outb) v(xdut.in_n) v(xdut.in_late) v(xdut.level) v(xdut.level_n) v(xdut.stack) v(xdut.stack_n)
  let top_mv = max(top_mv, (vecmax($node) - supply)*1e3)
  let bottom_mv = min(bottom_mv, vecmin($node)*1e3)
end
print stress top_mv bottom_mv
echo "worst pair: $worst"
.endc
.end
