* drain current of {device} over gate and drain bias, models through {form}
{models}
.option gmin={gmin}
.temp {temp}
xm d g 0 0 {device} w={width} l={length}
vd d 0 0
vg g 0 0
.control
set numdgt=10
dc vg {gate} vd {drain}
print i(vd)
quit
.endc
.end
