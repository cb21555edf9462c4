KOSAR model parameters: weights and top-plate parasitic of both arrays

* Each top node as the core holds it during a conversion: the extracted half array, the sampler open,
* the comparator in reset and the estimated wire to them. TOP is driven with 1 V of AC on one side at a
* time, every bottom plate returns to AC ground through 1 ohm, and the current in each return is that
* plate's capacitance to TOP. What TOP draws beyond the plates is Cp.
vdd vdd 0 {vdd}
vsmp smp 0 0
vsmpb smpb 0 {vdd}
vclkc clkc 0 0
vinp inp 0 {vcm}
vinn inn 0 {vcm}

vtopp topp_src 0 dc {vcm} ac 1
rtopp topp_src top_p 1
vtopn topn_src 0 dc {vcm} ac 0
rtopn topn_src top_n 1

* P SIDE
vp8 p8_ret 0 0
rp8 p8 p8_ret 1
vp7 p7_ret 0 0
rp7 p7 p7_ret 1
vp6 p6_ret 0 0
rp6 p6 p6_ret 1
vp5 p5_ret 0 0
rp5 p5 p5_ret 1
vp4 p4_ret 0 0
rp4 p4 p4_ret 1
vp3 p3_ret 0 0
rp3 p3 p3_ret 1
vp2 p2_ret 0 0
rp2 p2 p2_ret 1
vp1 p1_ret 0 0
rp1 p1 p1_ret 1
vp0 p0_ret 0 0
rp0 p0 p0_ret 1
vpd pd_ret 0 0
rpd pd pd_ret 1
vpt8 pt8_ret 0 0
rpt8 pt8 pt8_ret 1
vpt7 pt7_ret 0 0
rpt7 pt7 pt7_ret 1
xdac_p top_p p8 p7 p6 p5 p4 p3 p2 p1 p0 pd pt8 pt7 0 cdac
xsamp_p inp top_p smp smpb 0 vdd 0 sampler
xwtop_p top_p 0 cparasitic c=1f

* N SIDE
vn8 n8_ret 0 0
rn8 n8 n8_ret 1
vn7 n7_ret 0 0
rn7 n7 n7_ret 1
vn6 n6_ret 0 0
rn6 n6 n6_ret 1
vn5 n5_ret 0 0
rn5 n5 n5_ret 1
vn4 n4_ret 0 0
rn4 n4 n4_ret 1
vn3 n3_ret 0 0
rn3 n3 n3_ret 1
vn2 n2_ret 0 0
rn2 n2 n2_ret 1
vn1 n1_ret 0 0
rn1 n1 n1_ret 1
vn0 n0_ret 0 0
rn0 n0 n0_ret 1
vnd nd_ret 0 0
rnd nd nd_ret 1
vnt8 nt8_ret 0 0
rnt8 nt8 nt8_ret 1
vnt7 nt7_ret 0 0
rnt7 nt7 nt7_ret 1
xdac_n top_n n8 n7 n6 n5 n4 n3 n2 n1 n0 nd nt8 nt7 0 cdac
xsamp_n inn top_n smp smpb 0 vdd 0 sampler
xwtop_n top_n 0 cparasitic c=1f

xcomp top_p top_n clkc outp outn vdd 0 comparator

.control
set num_threads=1
let omega = 2*pi*1e6

* P SIDE, in fF: C0..C8, CD, the trims on C8 and C7, Cp
ac lin 1 1meg 1meg
let cap_p0 = imag(i(vp0))/omega*1e15
let cap_p1 = imag(i(vp1))/omega*1e15
let cap_p2 = imag(i(vp2))/omega*1e15
let cap_p3 = imag(i(vp3))/omega*1e15
let cap_p4 = imag(i(vp4))/omega*1e15
let cap_p5 = imag(i(vp5))/omega*1e15
let cap_p6 = imag(i(vp6))/omega*1e15
let cap_p7 = imag(i(vp7))/omega*1e15
let cap_p8 = imag(i(vp8))/omega*1e15
let cap_p9 = imag(i(vpd))/omega*1e15
let cap_p10 = imag(i(vpt8))/omega*1e15
let cap_p11 = imag(i(vpt7))/omega*1e15
let total_p = -imag(i(vtopp))/omega*1e15
let cap_p12 = total_p - cap_p0 - cap_p1 - cap_p2 - cap_p3 - cap_p4 - cap_p5 - cap_p6 - cap_p7 - cap_p8
+ - cap_p9 - cap_p10 - cap_p11
* A plate with no current is a missing net, not a weight.
if cap_p0 <= 0 | cap_p1 <= 0 | cap_p2 <= 0 | cap_p3 <= 0 | cap_p4 <= 0 | cap_p5 <= 0
+ | cap_p6 <= 0 | cap_p7 <= 0 | cap_p8 <= 0 | cap_p9 <= 0 | cap_p10 <= 0 | cap_p11 <= 0
  echo "error: a p-side bottom plate carries no current to TOP"
  quit 1
end
print cap_p0 cap_p1 cap_p2 cap_p3 cap_p4 cap_p5 cap_p6 cap_p7 cap_p8 cap_p9 cap_p10 cap_p11 cap_p12

* N SIDE, in a new plot
alter vtopp ac = 0
alter vtopn ac = 1
ac lin 1 1meg 1meg
let cap_n0 = imag(i(vn0))/omega*1e15
let cap_n1 = imag(i(vn1))/omega*1e15
let cap_n2 = imag(i(vn2))/omega*1e15
let cap_n3 = imag(i(vn3))/omega*1e15
let cap_n4 = imag(i(vn4))/omega*1e15
let cap_n5 = imag(i(vn5))/omega*1e15
let cap_n6 = imag(i(vn6))/omega*1e15
let cap_n7 = imag(i(vn7))/omega*1e15
let cap_n8 = imag(i(vn8))/omega*1e15
let cap_n9 = imag(i(vnd))/omega*1e15
let cap_n10 = imag(i(vnt8))/omega*1e15
let cap_n11 = imag(i(vnt7))/omega*1e15
let total_n = -imag(i(vtopn))/omega*1e15
let cap_n12 = total_n - cap_n0 - cap_n1 - cap_n2 - cap_n3 - cap_n4 - cap_n5 - cap_n6 - cap_n7 - cap_n8
+ - cap_n9 - cap_n10 - cap_n11

if cap_n0 <= 0 | cap_n1 <= 0 | cap_n2 <= 0 | cap_n3 <= 0 | cap_n4 <= 0 | cap_n5 <= 0
+ | cap_n6 <= 0 | cap_n7 <= 0 | cap_n8 <= 0 | cap_n9 <= 0 | cap_n10 <= 0 | cap_n11 <= 0
  echo "error: an n-side bottom plate carries no current to TOP"
  quit 1
end
print cap_n0 cap_n1 cap_n2 cap_n3 cap_n4 cap_n5 cap_n6 cap_n7 cap_n8 cap_n9 cap_n10 cap_n11 cap_n12
.endc
.end
