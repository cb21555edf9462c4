KOSAR model parameters: preamplifier input noise

* The comparator with its preamplifier outputs brought out, CLKC high so that the pair integrates,
* and the outputs held near mid-ramp through 1 GH, which is open at every frequency that counts.
* inoise_spectrum is referred to the p input; the n input sits at VCM.
vdd vdd 0 {vdd}
vnoise inp cm dc 0 ac 1
vcm cm 0 {vcm}
vinn inn 0 {vcm}
xdut inp inn vdd outp outn vdd 0 xp xn comparator_probe
lxp xp bias 1e9
lxn xn bias 1e9
vbias bias 0 0.25

.control
set num_threads=1
noise v(xp, xn) vnoise dec 20 10 100g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
