KOSAR model parameters: comparator offset and decision time

* OFFSET AND DECISION TIME
* The comparator as in the core: CLKC from a kit AND of CLK and CONV, both inputs on 3.2 pF top
* plates through 1 kohm, outputs buffered. The search halves a +-60 mV window on the differential
* input fourteen times, one comparison each; the mismatch draw stays fixed across the runs.
* Each run starts from the operating point, which holds the comparator in reset, so CLKC rises after
* 25 ns. A 0.2 ns step limit gives the offset and decision time of a 0.05 ns limit within their noise,
* at a fifth of the run time.
.param vos=0
.csparam half_supply={vdd/2} half_lsb={vref/1024}
vclk clk 0 pulse(0 {vdd} 24.5n 1n 1n 124n 250n)
vconv conv 0 {vdd}
xnand clkc_b clk conv vdd 0 sg13g2_nand2_1
xinv clkc clkc_b vdd 0 sg13g2_inv_2
xwclkc clkc 0 cparasitic c=15f
ep inp_s 0 vol='vcm + vos/2'
en inn_s 0 vol='vcm - vos/2'
rp inp_s inp 1k
rn inn_s inn 1k
cp inp 0 3.2p
cn inn 0 3.2p
vdd vdd 0 {vdd}
xdut inp inn clkc outp outn vdd 0 comparator
xbp bufp outp vdd 0 sg13g2_buf_1
xbn bufn outn vdd 0 sg13g2_buf_1

.control
set num_threads=1
* Shell variables carry the window across the plots that each run makes.
set low = -60m
set high = 60m
set undecided = 0
repeat 14
  let middle = ($low + $high)/2
  alterparam vos = $&middle
  reset
  tran 0.05n 150n 0 0.2n
  meas tran p_end find v(outp) at=145n
  meas tran n_end find v(outn) at=145n
  if p_end > half_supply & n_end < half_supply
    set high = "$&middle"
  else
    if n_end > half_supply & p_end < half_supply
      set low = "$&middle"
    else
      let count = $undecided + 1
      set undecided = "$&count"
      set low = "$&middle"
    end
  end
end
let offset = ($low + $high)/2
if $undecided > 1
  echo "error: the comparator left $undecided comparisons undecided"
  quit 1
end
if abs(offset) > 59m
  echo "error: the offset lies outside the search window"
  quit 1
end
print offset

* Decision time at half an LSB beyond the offset, from CLKC to the winning output.
let overdrive = offset + half_lsb
alterparam vos = $&overdrive
reset
tran 0.05n 150n 0 0.2n
meas tran clkc_rise when v(clkc)=half_supply rise=1
meas tran out_rise when v(outp)=half_supply rise=1
let decision_ns = (out_rise - clkc_rise)*1e9
print decision_ns
.endc
.end
