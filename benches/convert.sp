KOSAR one conversion at 250 kS/s of a DC input
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.include $ROOT/blocks/kosar_adc/kosar_adc.spice
.param vdd=1.2 vref=0.9 vcm=0.45 vddd=0.9
* KLU, because the default sparse solver factors this matrix seven times slower at -40 C than at 27 C
.option method=gear reltol=3e-4 klu

* INPUT: +0.3 V differential, which an ideal converter reads as code 682
.param vin=0.3
.csparam ideal_code={floor(vin/(2*vref/1024)) + 512}
.csparam vinp_off={vcm+vin/2+0.2} vinn_off={vcm-vin/2+0.2} pmos_off={vref-0.2}
.csparam half_vdd={vdd/2}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* CLOCK AND CONTROLS, 1 ns edges
vclk clk_src 0 pulse(0 {vddd} 0 1n 1n 124n 250n)
rclk clk_src clk 50
ven en_src 0 pwl(0 0 609n 0 610n {vddd})
ren en_src en 50
vspeed speed_src 0 {vddd}
rspeed speed_src speed 50

* INPUT through 1 kohm a side
vinp inp_src 0 {vcm+vin/2}
vinn inn_src 0 {vcm-vin/2}
rinp inp_src inp 1k
rinn inn_src inn 1k

* CONVERTER
xadc inp inn vref vcm clk en speed d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vddd 0 kosar_adc
* The controller's reset reaches SMP at the first falling clock edge, so the top plates
* float at the operating point; they start at VCM.
.ic v(xadc.xcore.top_p)={vcm} v(xadc.xcore.top_n)={vcm}
xloaddone ldone done vddd 0 sg13g2_inv_1

.tran 1n 5.2u 0 5n
.control
save v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(done)
save v(vdd) i(vdd) v(vref_src) i(vref) v(vcm_src) i(vcm) v(vddd) i(vddd)
save v(xadc.xcore.xsamp_p.gate) v(xadc.xcore.xsamp_n.gate)
save v(xadc.xcore.join) v(xadc.xcore.joinb) v(xadc.xcore.track) v(xadc.xcore.trackb)
save v(xadc.xcore.ph1) v(xadc.xcore.lvl_buf0) v(xadc.xcore.mid_buf0) v(xadc.xcore.lvl_buf1) v(xadc.xcore.mid_buf1) v(xadc.xcore.lvl_buf2) v(xadc.xcore.mid_buf2) v(xadc.xcore.lvl_buf3) v(xadc.xcore.mid_buf3)
+ v(xadc.xcore.lvl_buf4) v(xadc.xcore.mid_buf4) v(xadc.xcore.lvl_buf5) v(xadc.xcore.mid_buf5) v(xadc.xcore.lvl_buf6) v(xadc.xcore.mid_buf6) v(xadc.xcore.lvl_buf7) v(xadc.xcore.mid_buf7)
run
let code = (v(d9) gt 0.5)*512 + (v(d8) gt 0.5)*256 + (v(d7) gt 0.5)*128 + (v(d6) gt 0.5)*64
+ + (v(d5) gt 0.5)*32 + (v(d4) gt 0.5)*16 + (v(d3) gt 0.5)*8 + (v(d2) gt 0.5)*4
+ + (v(d1) gt 0.5)*2 + (v(d0) gt 0.5)
meas tran code_out find code when v(done)=0.5 fall=1
let error_lsb = abs(code_out - ideal_code)
print code_out ideal_code error_lsb

* ENERGY of the frame that ends at DONE, from VDD, VREF, VCM and VDDD
meas tran frame_end when v(done)=0.5 rise=1
let frame_start = frame_end - 4u
let drawn = -(v(vdd)*i(vdd) + v(vref_src)*i(vref) + v(vcm_src)*i(vcm) + v(vddd)*i(vddd))
meas tran energy integ drawn from=$&frame_start to=$&frame_end
let energy_pj = energy*1e12
let drawn_vddd = -v(vddd)*i(vddd)
meas tran energy_vddd integ drawn_vddd from=$&frame_start to=$&frame_end
let energy_vddd_pj = energy_vddd*1e12
print energy_pj energy_vddd_pj

* TRIM TIMING
* A switch counts as off while its gate is 0.2 V short of conducting: an NMOS gate below 0.2 V, or
* below its sampler's input plus 0.2 V, and a PMOS gate above VREF - 0.2 V.
* The join must close only after both samplers have opened, as SMP falls.
meas tran gate_p_off when v(xadc.xcore.xsamp_p.gate)=$&vinp_off fall=1 td=1.5u
meas tran gate_n_off when v(xadc.xcore.xsamp_n.gate)=$&vinn_off fall=1 td=1.5u
meas tran join_n_on when v(xadc.xcore.join)=0.2 rise=1 td=1.5u
meas tran join_p_on when v(xadc.xcore.joinb)=$&pmos_off fall=1 td=1.5u
let trim_join_ns = (min(join_n_on, join_p_on) - max(gate_p_off, gate_n_off))*1e9
* The input switches must close only after the join has opened, as SMP rises at the frame's end.
meas tran join_n_off when v(xadc.xcore.join)=0.2 fall=1 td=$&frame_start
meas tran join_p_off when v(xadc.xcore.joinb)=$&pmos_off rise=1 td=$&frame_start
meas tran track_n_on when v(xadc.xcore.track)=0.2 rise=1 td=$&frame_end
meas tran track_p_on when v(xadc.xcore.trackb)=$&pmos_off fall=1 td=$&frame_end
let trim_return_ns = (min(track_n_on, track_p_on) - max(join_n_off, join_p_off))*1e9
let trim_margin_ns = min(trim_join_ns, trim_return_ns)
print trim_join_ns trim_return_ns trim_margin_ns

* TWO-STEP ORDER
* A driver sends its plate to VCM while MID and PH1 are both high and to its LVL rail otherwise. Bits 7 to
* 0 take their trial level on the controller edge after the bit above, with MID rising on the same edge,
* and MID falls on the next edge. LVL must move only once VCM is selected, and MID must fall before the
* next PH1 rises, or the plate passes straight between rails or back through VCM. Gaps at VDD/2 on the
* nets that reach the p-side drivers; the n-side levels follow LVL by an inverter.
let order_gap = vector(16)
meas tran mid_rise0 when v(xadc.xcore.mid_buf0)=$&half_vdd rise=1 td=$&gate_p_off
meas tran lvl_rise0 when v(xadc.xcore.lvl_buf0)=$&half_vdd rise=1 td=$&gate_p_off
meas tran mid_fall0 when v(xadc.xcore.mid_buf0)=$&half_vdd fall=1 td=$&mid_rise0
let edge_on = mid_rise0 - 2e-9
let edge_off = mid_fall0 - 2e-9
meas tran ph1_on0 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_on
meas tran ph1_off0 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_off
let order_gap[0] = (lvl_rise0 - max(mid_rise0, ph1_on0))*1e9
let order_gap[1] = (ph1_off0 - mid_fall0)*1e9
meas tran mid_rise1 when v(xadc.xcore.mid_buf1)=$&half_vdd rise=1 td=$&gate_p_off
meas tran lvl_rise1 when v(xadc.xcore.lvl_buf1)=$&half_vdd rise=1 td=$&gate_p_off
meas tran mid_fall1 when v(xadc.xcore.mid_buf1)=$&half_vdd fall=1 td=$&mid_rise1
let edge_on = mid_rise1 - 2e-9
let edge_off = mid_fall1 - 2e-9
meas tran ph1_on1 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_on
meas tran ph1_off1 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_off
let order_gap[2] = (lvl_rise1 - max(mid_rise1, ph1_on1))*1e9
let order_gap[3] = (ph1_off1 - mid_fall1)*1e9
meas tran mid_rise2 when v(xadc.xcore.mid_buf2)=$&half_vdd rise=1 td=$&gate_p_off
meas tran lvl_rise2 when v(xadc.xcore.lvl_buf2)=$&half_vdd rise=1 td=$&gate_p_off
meas tran mid_fall2 when v(xadc.xcore.mid_buf2)=$&half_vdd fall=1 td=$&mid_rise2
let edge_on = mid_rise2 - 2e-9
let edge_off = mid_fall2 - 2e-9
meas tran ph1_on2 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_on
meas tran ph1_off2 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_off
let order_gap[4] = (lvl_rise2 - max(mid_rise2, ph1_on2))*1e9
let order_gap[5] = (ph1_off2 - mid_fall2)*1e9
meas tran mid_rise3 when v(xadc.xcore.mid_buf3)=$&half_vdd rise=1 td=$&gate_p_off
meas tran lvl_rise3 when v(xadc.xcore.lvl_buf3)=$&half_vdd rise=1 td=$&gate_p_off
meas tran mid_fall3 when v(xadc.xcore.mid_buf3)=$&half_vdd fall=1 td=$&mid_rise3
let edge_on = mid_rise3 - 2e-9
let edge_off = mid_fall3 - 2e-9
meas tran ph1_on3 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_on
meas tran ph1_off3 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_off
let order_gap[6] = (lvl_rise3 - max(mid_rise3, ph1_on3))*1e9
let order_gap[7] = (ph1_off3 - mid_fall3)*1e9
meas tran mid_rise4 when v(xadc.xcore.mid_buf4)=$&half_vdd rise=1 td=$&gate_p_off
meas tran lvl_rise4 when v(xadc.xcore.lvl_buf4)=$&half_vdd rise=1 td=$&gate_p_off
meas tran mid_fall4 when v(xadc.xcore.mid_buf4)=$&half_vdd fall=1 td=$&mid_rise4
let edge_on = mid_rise4 - 2e-9
let edge_off = mid_fall4 - 2e-9
meas tran ph1_on4 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_on
meas tran ph1_off4 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_off
let order_gap[8] = (lvl_rise4 - max(mid_rise4, ph1_on4))*1e9
let order_gap[9] = (ph1_off4 - mid_fall4)*1e9
meas tran mid_rise5 when v(xadc.xcore.mid_buf5)=$&half_vdd rise=1 td=$&gate_p_off
meas tran lvl_rise5 when v(xadc.xcore.lvl_buf5)=$&half_vdd rise=1 td=$&gate_p_off
meas tran mid_fall5 when v(xadc.xcore.mid_buf5)=$&half_vdd fall=1 td=$&mid_rise5
let edge_on = mid_rise5 - 2e-9
let edge_off = mid_fall5 - 2e-9
meas tran ph1_on5 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_on
meas tran ph1_off5 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_off
let order_gap[10] = (lvl_rise5 - max(mid_rise5, ph1_on5))*1e9
let order_gap[11] = (ph1_off5 - mid_fall5)*1e9
meas tran mid_rise6 when v(xadc.xcore.mid_buf6)=$&half_vdd rise=1 td=$&gate_p_off
meas tran lvl_rise6 when v(xadc.xcore.lvl_buf6)=$&half_vdd rise=1 td=$&gate_p_off
meas tran mid_fall6 when v(xadc.xcore.mid_buf6)=$&half_vdd fall=1 td=$&mid_rise6
let edge_on = mid_rise6 - 2e-9
let edge_off = mid_fall6 - 2e-9
meas tran ph1_on6 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_on
meas tran ph1_off6 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_off
let order_gap[12] = (lvl_rise6 - max(mid_rise6, ph1_on6))*1e9
let order_gap[13] = (ph1_off6 - mid_fall6)*1e9
meas tran mid_rise7 when v(xadc.xcore.mid_buf7)=$&half_vdd rise=1 td=$&gate_p_off
meas tran lvl_rise7 when v(xadc.xcore.lvl_buf7)=$&half_vdd rise=1 td=$&gate_p_off
meas tran mid_fall7 when v(xadc.xcore.mid_buf7)=$&half_vdd fall=1 td=$&mid_rise7
let edge_on = mid_rise7 - 2e-9
let edge_off = mid_fall7 - 2e-9
meas tran ph1_on7 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_on
meas tran ph1_off7 when v(xadc.xcore.ph1)=$&half_vdd rise=1 td=$&edge_off
let order_gap[14] = (lvl_rise7 - max(mid_rise7, ph1_on7))*1e9
let order_gap[15] = (ph1_off7 - mid_fall7)*1e9
let order_margin_ns = vecmin(order_gap)
print order_margin_ns
.endc
.end
