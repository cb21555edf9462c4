# Bench decks overrode the corner temperature

The transistor benches each carried `.temp 27`. The sign-off run puts the corner's `.temp` at the top of the
deck and keeps the deck's own lines below it, and ngspice uses the last `.temp` it reads. Every corner would
therefore have been simulated at 27 C, with the fast corner's 85 C and the slow corner's -40 C lost. It was
found by reading the deck that `signoff sim` wrote for the power-down bench and by a two-line ngspice test
(a resistor with a temperature coefficient, `.temp -40` then `.temp 27`, reports 27 C).

Fix: the decks in benches/ carry no `.temp`. tools/sim.tcl appends the corner's temperature for hand runs.
The block testbenches beside each schematic keep their own `.temp`, since they are run by hand at one corner.
