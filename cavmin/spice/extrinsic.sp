* overlap and junction charge of {device} w={width} l={length} at {temp} C, {process} models, {driven} ramped
.include "{models}"
.option gmin={gmin} method=trap reltol=1e-6 chgtol=1e-22
.temp {temp}
xm d g s b {device} w={width} l={length}
vd d 0 {drain}
vg g 0 {gate}
vs s 0 0
vb b 0 {body}
.control
set wr_singlescale
tran {step} {span} 0 {step}
wrdata ramp.txt i(vg) i(vd) i(vb)
quit
.endc
.end
