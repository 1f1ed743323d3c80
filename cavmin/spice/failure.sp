* {cell}: transfer curves of every arc state for the Vmin search, {process} models
{models}
.option gmin={gmin} reltol={reltol}
.temp {temp}
{netlist}
vsupply vdd 0 0
* the sweep s runs from 0 to 1 and the input follows it in three straight segments, the middle one from low to high
vs s 0 0
vlow low 0 0
vhigh high 0 0
bplace place 0 v = v(low)*min(v(s)/{first}, 1) + (v(high)-v(low))*min(max((v(s)-{first})/({second}-{first}), 0), 1) + (v(vdd)-v(high))*max((v(s)-{second})/(1-{second}), 0)
{inputs}
.end
