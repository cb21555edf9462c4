# The falling-edge clock keeps its one inverter. The flow would next clone it beside every register and
# clock gate, which gives each of them its own inverter again.
rename repair_clock_inverters {}
proc repair_clock_inverters {} {}
