* {cell} {pin} to {output} with {side}: {count} input ramps on the flat netlist
{models}
.option gmin={gmin} method=gear reltol=1e-4
.temp {temp}
{netlist}
vsupply vdd 0 0
vin {input_node} 0 pwl(0 0 1 0)
{sides}
cload {output_node} 0 1f
.control
set wr_singlescale
{ramps}
quit
.endc
.end
