* {cell} {pin} to {output} with {side}: dc transfer curves of {count} cases, {process} models
{models}
.option gmin={gmin} reltol={reltol}
.temp {temp}
{netlist}
vsupply vdd 0 0
vin {input} 0 0
{sides}
.control
set filetype=binary
{cases}
quit
.endc
.end
