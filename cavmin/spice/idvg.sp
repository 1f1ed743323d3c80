* drain currents of {device} at fixed biases, models through {form}
{models}
.option gmin={gmin}
.temp {temp}
xm d g s b {device} w={width} l={length}
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0
.control
{points}
quit
.endc
.end
