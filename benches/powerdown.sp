KOSAR power-down: supply and reference current with EN low
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.include $ROOT/blocks/kosar_adc/kosar_adc.spice
.param vdd=1.2 vref=0.9 vcm=0.45 vddd=0.9
.csparam lsb={2*vref/1024}
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCES, up from 0 in 100 ns as in the wake deck
* The operating point is solved with every supply at 0, so no node starts in a state that a chip coming
* out of power-up would not have. Solved with the supplies up and the inputs at the ends of the range,
* the sparse solver found none at the slow corner.
vdd vdd 0 pwl(0 0 100n {vdd})
vddd vddd 0 pwl(0 0 100n {vddd})
vref vref_src 0 pwl(0 0 100n {vref})
rref vref_src vref 100
vcm vcm_src 0 pwl(0 0 100n {vcm})
rcm vcm_src vcm 100

* EN low throughout. The clock's first falling edge comes at 20 ns, before the supplies are up, so the
* controller's reset state (SMP high) holds from power-up; it runs three more cycles, then stops low.
vclk clk_src 0 pwl(0 {vddd} 20n {vddd} 21n 0 0.125u 0 0.126u {vddd} 0.25u {vddd} 0.251u 0 0.375u 0 0.376u {vddd}
+ 0.5u {vddd} 0.501u 0 0.625u 0 0.626u {vddd} 0.75u {vddd} 0.751u 0)
rclk clk_src clk 50
ven en 0 0
vspeed speed 0 {vddd}

* INPUT through 1 kohm a side, up with VCM and then, from 1 us on, at the two ends of the range: the p side
* at 0 V, where the samplers' PMOS halves barely conduct and the parking switches hold the plate, and the n side
* at VREF
vinp inp_src 0 pwl(0 0 100n {vcm} 1u {vcm} 1.1u 0)
vinn inn_src 0 pwl(0 0 100n {vcm} 1u {vcm} 1.1u {vref})
rinp inp_src inp 1k
rinn inn_src inn 1k

* CONVERTER
xadc inp inn vref vcm clk en speed d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vddd 0 kosar_adc
xloaddone ldone done vddd 0 sg13g2_inv_1

.tran 10n 20u 0 100n
.control
run
meas tran supply avg i(vdd) from=10u to=20u
meas tran reference avg i(vref) from=10u to=20u
meas tran midscale avg i(vcm) from=10u to=20u
meas tran digital avg i(vddd) from=10u to=20u
meas tran input_p avg i(vinp) from=10u to=20u
meas tran input_n avg i(vinn) from=10u to=20u
let current_na = (abs(supply) + abs(reference) + abs(midscale) + abs(digital))*1e9
let supply_na = -supply*1e9
let vref_na = -reference*1e9
let vcm_na = -midscale*1e9
let vddd_na = -digital*1e9
* The trim's join must stay open with EN low: closed, it would tie VREF to an input through a trim plate.
let input_p_na = -input_p*1e9
let input_n_na = -input_n*1e9
* NO NODE FLOATS: each top plate, and the node between its sampler's stacked gates, ends the power-down
* on its input
meas tran top_p find v(xadc.xcore.top_p) at=20u
meas tran top_n find v(xadc.xcore.top_n) at=20u
meas tran mid_p find v(xadc.xcore.xsamp_p.mid) at=20u
meas tran mid_n find v(xadc.xcore.xsamp_n.mid) at=20u
meas tran in_p find v(inp) at=20u
meas tran in_n find v(inn) at=20u
let distance = vector(4)
let distance[0] = abs(top_p - in_p)
let distance[1] = abs(top_n - in_n)
let distance[2] = abs(mid_p - in_p)
let distance[3] = abs(mid_n - in_n)
let plate_lsb = vecmax(distance)/lsb
print supply_na vref_na vcm_na vddd_na current_na input_p_na input_n_na plate_lsb
.endc
.end
