* inv_2 from the kit subcircuit without gate sources: dc transfer curve at 0.70 V
.include "{models}"
.include "{netlist}"
.option gmin=1e-15 reltol={reltol}
.temp 25
vsupply vdd 0 0.7
vin a 0 0
xdut a 0 0 vdd vdd y sky130_fd_sc_hd__inv_2
.control
set filetype=binary
dc vin 0 {stop} {step}
write kit.raw v(y)
quit
.endc
.end
