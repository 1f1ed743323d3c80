* device table of {device} w={width} l={length} at {temp} C, {process} models
.include "{models}"
.option gmin={gmin}
.temp {temp}
xm d g 0 b {device} w={width} l={length}
vd d 0 0
vg g 0 0
vb b 0 0
.control
set filetype=binary
{sweeps}
quit
.endc
.end
