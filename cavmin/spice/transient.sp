* {cell} {pin} with {side} at {corner}: delay and slew over {count} points
.include "{models}"
.include "{netlist}"
.option gmin={gmin} method=gear reltol=1e-4
.temp {temp}
{supplies}
{sides}
vin {pin} 0 pwl(0 0 1 0)
xdut {ports} {cell}
cload {output} 0 1f
.control
set wr_singlescale
{points}
quit
.endc
.end
