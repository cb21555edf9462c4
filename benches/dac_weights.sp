KOSAR half array: bit weights and top-plate parasitic of the extracted cdac

* TOP is driven with 1 V of AC; every bottom plate and VSS is held at AC ground through 1 ohm,
* and the current in each return gives that plate's capacitance to TOP.
vtop top_src 0 dc 0 ac 1
rtop top_src top 1
vb8 b8_ret 0 0
rb8 b8 b8_ret 1
vb7 b7_ret 0 0
rb7 b7 b7_ret 1
vb6 b6_ret 0 0
rb6 b6 b6_ret 1
vb5 b5_ret 0 0
rb5 b5 b5_ret 1
vb4 b4_ret 0 0
rb4 b4 b4_ret 1
vb3 b3_ret 0 0
rb3 b3 b3_ret 1
vb2 b2_ret 0 0
rb2 b2 b2_ret 1
vb1 b1_ret 0 0
rb1 b1 b1_ret 1
vb0 b0_ret 0 0
rb0 b0 b0_ret 1
vbd bd_ret 0 0
rbd bd bd_ret 1
vbt8 bt8_ret 0 0
rbt8 bt8 bt8_ret 1
vbt7 bt7_ret 0 0
rbt7 bt7 bt7_ret 1

xdut top b8 b7 b6 b5 b4 b3 b2 b1 b0 bd bt8 bt7 0 cdac

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6

* CAPACITANCES
* The AC vectors are read directly, so no measure can keep a stale value.
* The trim plates are part of their bits once SMP falls.
let trim8 = imag(i(vbt8))/omega
let trim7 = imag(i(vbt7))/omega
let c8 = imag(i(vb8))/omega + trim8
let c7 = imag(i(vb7))/omega + trim7
let c6 = imag(i(vb6))/omega
let c5 = imag(i(vb5))/omega
let c4 = imag(i(vb4))/omega
let c3 = imag(i(vb3))/omega
let c2 = imag(i(vb2))/omega
let c1 = imag(i(vb1))/omega
let c0 = imag(i(vb0))/omega
let cd = imag(i(vbd))/omega
let total = -imag(i(vtop))/omega
let bits = c8 + c7 + c6 + c5 + c4 + c3 + c2 + c1 + c0 + cd

* WEIGHTS IN UNITS
let weight_c8 = c8/bits*512
let weight_c7 = c7/bits*512
let weight_c6 = c6/bits*512
let weight_c5 = c5/bits*512
let weight_c4 = c4/bits*512
let weight_c3 = c3/bits*512
let weight_c2 = c2/bits*512
let weight_c1 = c1/bits*512
let weight_c0 = c0/bits*512
let weight_cd = cd/bits*512
let errors = vector(10)
let errors[0] = abs(weight_c8 - 256)
let errors[1] = abs(weight_c7 - 128)
let errors[2] = abs(weight_c6 - 64)
let errors[3] = abs(weight_c5 - 32)
let errors[4] = abs(weight_c4 - 16)
let errors[5] = abs(weight_c3 - 8)
let errors[6] = abs(weight_c2 - 4)
let errors[7] = abs(weight_c1 - 2)
let errors[8] = abs(weight_c0 - 1)
let errors[9] = abs(weight_cd - 1)
let error_units = vecmax(errors)
let top_parasitic_ff = (total - bits)*1e15
let unit_ff = bits/512*1e15
let trim_ff = (trim8 + trim7)*1e15

* A plate with no current means a missing net, not a weight.
if trim8 <= 0 | trim7 <= 0 | c8 <= 0 | c7 <= 0 | c6 <= 0 | c5 <= 0 | c4 <= 0 | c3 <= 0 | c2 <= 0 | c1 <= 0 | c0 <= 0 | cd <= 0
  echo "error: a bottom plate carries no current to TOP"
  quit 1
end

print error_units top_parasitic_ff unit_ff trim_ff
print weight_c8 weight_c7 weight_c6 weight_c5 weight_c4 weight_c3 weight_c2 weight_c1 weight_c0 weight_cd
.endc
.end
