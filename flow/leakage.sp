Leakage of the controller's kit cells at the reduced supply against the Liberty's

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 27
.param vdd=1.2

* CELLS
* The controller's cell types in static states, with the flip-flops held in reset as EN low holds them.
vdd vdd 0 {vdd}
xflop_0 q_0 0 0 0 vdd 0 sg13g2_dfrbpq_1
xflop_1 q_1 vdd vdd 0 vdd 0 sg13g2_dfrbpq_1
xgate_0 g_0 0 0 vdd 0 sg13g2_lgcp_1
xgate_1 g_1 vdd 0 vdd 0 sg13g2_lgcp_1
xinv_0 i_0 0 vdd 0 sg13g2_inv_1
xinv_1 i_1 vdd vdd 0 sg13g2_inv_1
xbuf_0 b_0 0 vdd 0 sg13g2_buf_1
xbuf_1 b_1 vdd vdd 0 sg13g2_buf_1
xnand_0 n_0 0 0 vdd 0 sg13g2_nand2_1
xnand_1 n_1 vdd vdd vdd 0 sg13g2_nand2_1
xnor_0 r_0 0 0 vdd 0 sg13g2_nor2_1
xnor_1 r_1 vdd vdd vdd 0 sg13g2_nor2_1
xaoi a_0 vdd 0 0 vdd 0 sg13g2_a21oi_1
xoai o_0 0 vdd vdd vdd 0 sg13g2_o21ai_1
xmux m_0 vdd 0 0 vdd 0 sg13g2_mux2_1

* MEASUREMENT
* The current is taken from a transient, after the nodes have settled, at the Liberty's supply and at
* the reduced one.
.control
foreach supply 1.2 0.9
    alterparam vdd = $supply
    reset
    tran 1n 300n
    let current = 0
    meas tran current avg i(vdd) from=200n to=300n
    echo "leakage $supply $&current"
end
.endc

.end
