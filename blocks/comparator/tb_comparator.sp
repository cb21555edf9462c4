comparator: decision delay, output latch, energy and kickback at 250 kS/s timing
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../../build/xschem/comparator.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2 vref=0.9 vcm=0.45
.param cm=0.45 vin=0.88m
.temp 27
.option method=gear reltol=1e-4

* SUPPLIES: the comparators have their own
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddk vddk 0 {vdd}

* CLOCK: CLKC = CLK and CONV, high from 125 ns + k*250 ns for 125 ns
vclk clk 0 pulse(0 {vdd} 124.5n 1n 1n 124n 250n)
vconv conv 0 {vdd}
xnand clkc_b clk conv vdd 0 sg13g2_nand2_1
xinv clkc clkc_b vdd 0 sg13g2_inv_2
xwclkc clkc 0 cparasitic c=15f

* INPUTS: sign + + - - + over five cycles, changed in the low phase, 1 kohm onto the top plates
vsign sign 0 pwl(0 1 562n 1 563n -1 1062n -1 1063n 1)
ep inp_s 0 vol='cm + vin/2*v(sign)'
en inn_s 0 vol='cm - vin/2*v(sign)'
rp inp_s inp 1k
rn inn_s inn 1k
cp inp 0 3.2p
cn inn 0 3.2p
xdut inp inn clkc outp outn vddc 0 comparator
xbp bufp outp vdd 0 sg13g2_buf_1
xbn bufn outn vdd 0 sg13g2_buf_1

* KICKBACK: a second comparator on floating top plates (100 Mohm) at +vin
vkp kp_s 0 {cm+vin/2}
vkn kn_s 0 {cm-vin/2}
rkp kp_s kp 100meg
rkn kn_s kn 100meg
ckp kp 0 3.2p
ckn kn 0 3.2p
xkick kp kn clkc kickp kickn vddk 0 comparator
xbkp bufkp kickp vdd 0 sg13g2_buf_1
xbkn bufkn kickn vdd 0 sg13g2_buf_1

.control
save v(vdd) v(clkc) v(outp) v(outn) v(kp) v(kn) i(vddc)
set worst_ns = 0
set failures = 0
foreach amplitude 0.88m 0.1m
  foreach common 0.3 0.45 0.6
    alterparam vin = $amplitude
    alterparam cm = $common
    reset
    tran 0.05n 1375n
    let supply = mean(v(vdd))
    let half = supply/2
    let hi = 0.9*supply
    let lo = 0.1*supply
    let worst = 0
    let clear_worst = 0
    let bad = 0
    set previous = none

    * EACH CYCLE: decision, clear of the previous decision, result at the end of the high and low phases
    foreach k 1 2 3 4 5
      if $k = 3 | $k = 4
        set winner = outn
        set loser = outp
      else
        set winner = outp
        set loser = outn
      end
      let start = 125n + ($k - 1)*250n
      let high_end = start + 124n
      let low_end = start + 249n
      let tc = -1
      let td = -1
      meas tran tc when v(clkc)=$&half rise=$k
      meas tran td when v($winner)=$&half rise=1 from=$&start to=$&high_end
      if tc < 0 | td < 0
        let bad = bad + 1
      else
        let delay = (td - tc)*1e9
        if delay > worst
          let worst = delay
        end
      end
      if $k > 1
        let tclear = -1
        meas tran tclear when v($previous)=$&half fall=1 from=$&start to=$&high_end
        if tclear < 0 | tclear > td
          let bad = bad + 1
        else
          let clear_ns = (tclear - tc)*1e9
          if clear_ns > clear_worst
            let clear_worst = clear_ns
          end
        end
      end
      meas tran win_high find v($winner) at=$&high_end
      meas tran lose_high find v($loser) at=$&high_end
      meas tran win_low find v($winner) at=$&low_end
      meas tran lose_low find v($loser) at=$&low_end
      meas tran lose_peak max v($loser) from=$&td to=$&low_end
      if win_high < hi | lose_high > lo | win_low < hi | lose_low > lo | lose_peak > lo
        let bad = bad + 1
      end
      set previous = $winner
    end
    echo "cm $common vin $amplitude: worst delay $&worst ns, clear $&clear_worst ns, failed checks $&bad"
    if worst > $worst_ns
      set worst_ns = "$&worst"
    end
    let failures = $failures + bad
    set failures = "$&failures"

    * ENERGY AND KICKBACK at the nominal input
    if $common = 0.45 & $amplitude = 0.88m
      meas tran charge integ i(vddc) from=374n to=1374n
      let energy_fj = -charge*supply/4*1e15
      meas tran kp_before find v(kp) at=624n
      meas tran kn_before find v(kn) at=624n
      meas tran kp_after find v(kp) at=749n
      meas tran kn_after find v(kn) at=749n
      meas tran kp_peak max v(kp) from=624n to=749n
      let kick_cm_uv = ((kp_after - kp_before) + (kn_after - kn_before))/2*1e6
      let kick_diff_uv = ((kp_after - kp_before) - (kn_after - kn_before))*1e6
      let kick_peak_uv = (kp_peak - kp_before)*1e6
      let kick_charge_fc = 3.2p*(kp_peak - kp_before)*1e15
      print energy_fj kick_cm_uv kick_diff_uv kick_peak_uv kick_charge_fc
    end
  end
end
echo "worst delay $worst_ns ns, failed checks $failures"
.endc
.end
