KOSAR power-down: supply and reference current with EN low
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include $ROOT/build/cells.spice
.include sg13g2_stdcell.spice
.include $ROOT/blocks/kosar_core/kosar_core.spice
.include $ROOT/blocks/kosar_adc/kosar_adc.spice
.param vdd=1.2 vref=0.9 vcm=0.45 vddd=0.9
.option method=gear reltol=1e-4

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* EN low throughout. The clock runs three cycles, so that the reset state reaches the controller outputs, then stops low.
vclk clk_src 0 pwl(0 0 0.125u 0 0.126u {vddd} 0.25u {vddd} 0.251u 0 0.375u 0 0.376u {vddd} 0.5u {vddd} 0.501u 0
+ 0.625u 0 0.626u {vddd} 0.75u {vddd} 0.751u 0)
rclk clk_src clk 50
ven en 0 0
vspeed speed 0 {vddd}

* INPUT at mid-scale through 1 kohm a side
vinp inp_src 0 {vcm}
vinn inn_src 0 {vcm}
rinp inp_src inp 1k
rinn inn_src inn 1k

* CONVERTER
xadc inp inn vref vcm clk en speed d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done vdd vddd 0 kosar_adc
* The controller's reset reaches SMP at the first falling clock edge, so the top plates
* float at the operating point; they start at VCM.
.ic v(xadc.xcore.top_p)={vcm} v(xadc.xcore.top_n)={vcm}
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
print supply_na vref_na vcm_na vddd_na current_na input_p_na input_n_na
.endc
.end
