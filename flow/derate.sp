Delay of the controller's kit cells at 0.81 V against 1.08 V, slow models

.lib cornerMOSlv.lib mos_ss
.include sg13g2_stdcell.spice
.param vdd=1.08

* STIMULUS
* Every cell input is driven by its own kit inverter, so that its edges have a gate's slew.
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 9.95n 20n)

* CELLS
* Each cell passes its driven input to its output, the other inputs holding it sensitised, into 10 fF.
xdrv_inv_1 d_inv_1 in vdd 0 sg13g2_inv_1
xinv_1 o_inv_1 d_inv_1 vdd 0 sg13g2_inv_1
cinv_1 o_inv_1 0 10f

xdrv_buf_1 d_buf_1 in vdd 0 sg13g2_inv_1
xbuf_1 o_buf_1 d_buf_1 vdd 0 sg13g2_buf_1
cbuf_1 o_buf_1 0 10f

xdrv_buf_4 d_buf_4 in vdd 0 sg13g2_inv_1
xbuf_4 o_buf_4 d_buf_4 vdd 0 sg13g2_buf_4
cbuf_4 o_buf_4 0 10f

xdrv_nand2_1 d_nand2_1 in vdd 0 sg13g2_inv_1
xnand2_1 o_nand2_1 d_nand2_1 vdd vdd 0 sg13g2_nand2_1
cnand2_1 o_nand2_1 0 10f

xdrv_nand2b_1 d_nand2b_1 in vdd 0 sg13g2_inv_1
xnand2b_1 o_nand2b_1 0 d_nand2b_1 vdd 0 sg13g2_nand2b_1
cnand2b_1 o_nand2b_1 0 10f

xdrv_nand3b_1 d_nand3b_1 in vdd 0 sg13g2_inv_1
xnand3b_1 o_nand3b_1 0 d_nand3b_1 vdd vdd 0 sg13g2_nand3b_1
cnand3b_1 o_nand3b_1 0 10f

xdrv_nor2_1 d_nor2_1 in vdd 0 sg13g2_inv_1
xnor2_1 o_nor2_1 d_nor2_1 0 vdd 0 sg13g2_nor2_1
cnor2_1 o_nor2_1 0 10f

xdrv_nor2b_1 d_nor2b_1 in vdd 0 sg13g2_inv_1
xnor2b_1 o_nor2b_1 d_nor2b_1 vdd vdd 0 sg13g2_nor2b_1
cnor2b_1 o_nor2b_1 0 10f

xdrv_nor3_1 d_nor3_1 in vdd 0 sg13g2_inv_1
xnor3_1 o_nor3_1 d_nor3_1 0 0 vdd 0 sg13g2_nor3_1
cnor3_1 o_nor3_1 0 10f

xdrv_a21o_1 d_a21o_1 in vdd 0 sg13g2_inv_1
xa21o_1 o_a21o_1 d_a21o_1 vdd 0 vdd 0 sg13g2_a21o_1
ca21o_1 o_a21o_1 0 10f

xdrv_a21oi_1 d_a21oi_1 in vdd 0 sg13g2_inv_1
xa21oi_1 o_a21oi_1 d_a21oi_1 vdd 0 vdd 0 sg13g2_a21oi_1
ca21oi_1 o_a21oi_1 0 10f

xdrv_o21ai_1 d_o21ai_1 in vdd 0 sg13g2_inv_1
xo21ai_1 o_o21ai_1 d_o21ai_1 0 vdd vdd 0 sg13g2_o21ai_1
co21ai_1 o_o21ai_1 0 10f

xdrv_mux2_1 d_mux2_1 in vdd 0 sg13g2_inv_1
xmux2_1 o_mux2_1 d_mux2_1 0 0 vdd 0 sg13g2_mux2_1
cmux2_1 o_mux2_1 0 10f

xdrv_nand3_1 d_nand3_1 in vdd 0 sg13g2_inv_1
xnand3_1 o_nand3_1 d_nand3_1 vdd vdd vdd 0 sg13g2_nand3_1
cnand3_1 o_nand3_1 0 10f

xdrv_nand4_1 d_nand4_1 in vdd 0 sg13g2_inv_1
xnand4_1 o_nand4_1 d_nand4_1 vdd vdd vdd vdd 0 sg13g2_nand4_1
cnand4_1 o_nand4_1 0 10f

xdrv_nor4_1 d_nor4_1 in vdd 0 sg13g2_inv_1
xnor4_1 o_nor4_1 d_nor4_1 0 0 0 vdd 0 sg13g2_nor4_1
cnor4_1 o_nor4_1 0 10f

xdrv_and2_1 d_and2_1 in vdd 0 sg13g2_inv_1
xand2_1 o_and2_1 d_and2_1 vdd vdd 0 sg13g2_and2_1
cand2_1 o_and2_1 0 10f

xdrv_and3_1 d_and3_1 in vdd 0 sg13g2_inv_1
xand3_1 o_and3_1 d_and3_1 vdd vdd vdd 0 sg13g2_and3_1
cand3_1 o_and3_1 0 10f

xdrv_and4_1 d_and4_1 in vdd 0 sg13g2_inv_1
xand4_1 o_and4_1 d_and4_1 vdd vdd vdd vdd 0 sg13g2_and4_1
cand4_1 o_and4_1 0 10f

xdrv_or2_1 d_or2_1 in vdd 0 sg13g2_inv_1
xor2_1 o_or2_1 d_or2_1 0 vdd 0 sg13g2_or2_1
cor2_1 o_or2_1 0 10f

xdrv_or3_1 d_or3_1 in vdd 0 sg13g2_inv_1
xor3_1 o_or3_1 d_or3_1 0 0 vdd 0 sg13g2_or3_1
cor3_1 o_or3_1 0 10f

xdrv_or4_1 d_or4_1 in vdd 0 sg13g2_inv_1
xor4_1 o_or4_1 d_or4_1 0 0 0 vdd 0 sg13g2_or4_1
cor4_1 o_or4_1 0 10f

xdrv_xor2_1 d_xor2_1 in vdd 0 sg13g2_inv_1
xxor2_1 o_xor2_1 d_xor2_1 0 vdd 0 sg13g2_xor2_1
cxor2_1 o_xor2_1 0 10f

xdrv_xnor2_1 d_xnor2_1 in vdd 0 sg13g2_inv_1
xxnor2_1 o_xnor2_1 d_xnor2_1 0 vdd 0 sg13g2_xnor2_1
cxnor2_1 o_xnor2_1 0 10f

xdrv_a22oi_1 d_a22oi_1 in vdd 0 sg13g2_inv_1
xa22oi_1 o_a22oi_1 d_a22oi_1 vdd 0 0 vdd 0 sg13g2_a22oi_1
ca22oi_1 o_a22oi_1 0 10f

xdrv_a221oi_1 d_a221oi_1 in vdd 0 sg13g2_inv_1
xa221oi_1 o_a221oi_1 d_a221oi_1 vdd 0 0 0 vdd 0 sg13g2_a221oi_1
ca221oi_1 o_a221oi_1 0 10f

xdrv_dlygate4sd3_1 d_dlygate4sd3_1 in vdd 0 sg13g2_inv_1
xdlygate4sd3_1 o_dlygate4sd3_1 d_dlygate4sd3_1 vdd 0 sg13g2_dlygate4sd3_1
cdlygate4sd3_1 o_dlygate4sd3_1 0 10f

* The clock gate is held open, so GCLK follows CLK.
xdrv_lgcp_1 d_lgcp_1 in vdd 0 sg13g2_inv_1
xlgcp_1 o_lgcp_1 d_lgcp_1 vdd vdd 0 sg13g2_lgcp_1
clgcp_1 o_lgcp_1 0 10f

* The flip-flop toggles through an inverter from Q to D, so successive clock edges give a rising and
* a falling Q.
xdrv_dfrbpq_1 d_dfrbpq_1 in vdd 0 sg13g2_inv_1
xdfrbpq_1 o_dfrbpq_1 d_dfrbpq_1 toggle vdd vdd 0 sg13g2_dfrbpq_1
xtoggle toggle o_dfrbpq_1 vdd 0 sg13g2_inv_1
cdfrbpq_1 o_dfrbpq_1 0 10f

* MEASUREMENT
* Driven inputs rise near 11, 31 and 51 ns and fall near 21 and 41 ns. A failed measure keeps its old
* value, so each result is cleared first and a zero is rejected by the flow script.
.control
foreach temperature -40 85
    foreach supply 1.08 0.81
        alterparam vdd = $supply
        reset
        option temp = $temperature
        tran 10p 70n
        let half = $supply / 2
        foreach cell inv_1 buf_1 buf_4 nand2_1 nand2b_1 nand3b_1 nor2_1 nor2b_1 nor3_1 a21o_1 a21oi_1 o21ai_1 mux2_1 lgcp_1 nand3_1 nand4_1 nor4_1 and2_1 and3_1 and4_1 or2_1 or3_1 or4_1 xor2_1 xnor2_1 a22oi_1 a221oi_1 dlygate4sd3_1
            let first = 0
            let second = 0
            meas tran first trig v(d_$cell) val=$&half rise=2 targ v(o_$cell) val=$&half td=30n cross=1
            meas tran second trig v(d_$cell) val=$&half fall=3 targ v(o_$cell) val=$&half td=40n cross=1
            echo "delay $cell $temperature $supply $&first $&second"
        end
        let first = 0
        let second = 0
        meas tran first trig v(d_dfrbpq_1) val=$&half rise=2 targ v(o_dfrbpq_1) val=$&half td=30n cross=1
        meas tran second trig v(d_dfrbpq_1) val=$&half rise=3 targ v(o_dfrbpq_1) val=$&half td=50n cross=1
        echo "delay dfrbpq_1 $temperature $supply $&first $&second"
    end
end
.endc

.end
