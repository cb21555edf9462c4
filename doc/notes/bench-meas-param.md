# Measures on parameters failed inside .control

The sweep, hold, power and convert decks computed figures with `meas tran NAME param='...'` inside the
`.control` section. ngspice accepts that form only as a dot-command outside `.control`; inside it every such
measure failed ("no such function as 'param=...'"), and the figures built on them were never printed. The first
whole-converter sweep with integration stand-ins printed its six codes but no error.

Fix: values the control script needs from the netlist's parameters are exported with `.csparam` (expected
codes, the LSB, the unit charge, the ideal code of the convert run), and the figures are plain `let`
expressions. `.csparam` values follow `alterparam` and `reset`, which the hold bench relies on.
