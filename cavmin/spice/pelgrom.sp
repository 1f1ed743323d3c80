* {device} w={width} l={length}: gate sweeps of {count} mismatch instances in {process}, seed {seed}
.include "{models}"
.option seed={seed}
.option gmin={gmin}
.temp 25
vs s 0 {supply}
vd d s {drain}
vg g s 0
{instances}
.control
set wr_singlescale
dc vg 0 {end} {step}
wrdata currents.txt {vectors}
quit
.endc
.end
