KOSAR model parameters: sampler on-resistance over the input range

* One sampler with its switch closed after 1 us of hold, so that the bootstrap capacitor is charged,
* and 10 uA drawn from TOP while IN ramps from 0 to 0.9 V over 20 us. SMP comes through the core's
* buffers.
vdd vdd 0 {vdd}
vtrack track 0 pwl(0 0 1u 0 1.001u {vdd})
xbuf smp track vdd 0 sg13g2_buf_2
xinv smpb track vdd 0 sg13g2_inv_2
vin input 0 pwl(0 0 2u 0 22u 0.9)
xdut input plate smp smpb 0 vdd 0 sampler
iplate plate 0 pwl(0 0 1.5u 0 1.6u 10u)

.tran 5n 22.1u
.control
set num_threads=1
run
* Ron at 0, 0.1 .. 0.9 V of input, where the ramp passes those values
let drop = v(input) - v(plate)
meas tran drop0 find drop at=2.0000u
meas tran drop1 find drop at=4.2222u
meas tran drop2 find drop at=6.4444u
meas tran drop3 find drop at=8.6667u
meas tran drop4 find drop at=10.8889u
meas tran drop5 find drop at=13.1111u
meas tran drop6 find drop at=15.3333u
meas tran drop7 find drop at=17.5556u
meas tran drop8 find drop at=19.7778u
meas tran drop9 find drop at=22.0000u
let ron0 = drop0/10u
let ron1 = drop1/10u
let ron2 = drop2/10u
let ron3 = drop3/10u
let ron4 = drop4/10u
let ron5 = drop5/10u
let ron6 = drop6/10u
let ron7 = drop7/10u
let ron8 = drop8/10u
let ron9 = drop9/10u
print ron0 ron1 ron2 ron3 ron4 ron5 ron6 ron7 ron8 ron9
.endc
.end
