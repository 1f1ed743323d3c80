* {cell} at {corner}: dc supply currents over {count} input states and gmin values
.include "{models}"
.include "{netlist}"
.option gmin={gmin}
.temp {temp}
{supplies}
{inputs}
xdut {ports} {cell}
.control
{points}
quit
.endc
.end
