bp_driver: two-step settling of the MSB bottom plate, VREF and VCM charge
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/bp_driver.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.9 vcm=0.45 ph1=42n
.temp 27
.option method=gear reltol=1e-4

* SUPPLIES AND REFERENCES THROUGH 100 OHM
vdd vdd 0 {vdd}
vref vref_src 0 {vref}
rref vref_src vref 100
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100

* CONTROLS: LVL and MID change 0.5 ns after the edge at 1 us, PH1 from the edge
vlvl lvl_n 0 pwl(0 {vdd} 1.0005u {vdd} 1.0015u 0 2.0005u 0 2.0015u {vdd})
vmid mid_n 0 pwl(0 {vdd} 1.0005u {vdd} 1.0015u 0)
vph1 ph1_n 0 pulse({vdd} 0 1u 1n 1n {ph1} 1u)
xilvl lvl lvl_n vdd 0 sg13g2_inv_1
ximid mid mid_n vdd 0 sg13g2_inv_1
xiph1 ph1 ph1_n vdd 0 sg13g2_inv_1
xdut lvl mid ph1 out vref vcm vdd 0 bp_driver

* LOAD: C8 (256 units) against the rest of the array on the top plate
xc8 top out cap_cmim w=32.4u l=32.4u
xcrest top 0 cap_cmim w=32.4u l=32.4u
xwout out 0 cparasitic c=15f

.tran 0.05n 3u
.control
run
let err = abs(v(out) - v(vref))
meas tran ph1_end when v(ph1)=0.6 fall=1
meas tran settled when err=0.44m fall=last from=1u to=1.9u
let settle_ns = (settled - ph1_end)*1e9
meas tran vcm_reached find v(out) at=1.03u
meas tran qref integ i(vref) from=0.99u to=1.9u
meas tran qcm integ i(vcm) from=0.99u to=1.9u
meas tran qref_down integ i(vref) from=1.99u to=2.9u
meas tran qcm_down integ i(vcm) from=1.99u to=2.9u
let vref_charge_fc = -qref*1e15
let vcm_charge_fc = -qcm*1e15
let vref_charge_down_fc = -qref_down*1e15
let vcm_charge_down_fc = -qcm_down*1e15
print settle_ns vcm_reached vref_charge_fc vcm_charge_fc vref_charge_down_fc vcm_charge_down_fc
.endc
.end
