* inv_2 at ntv: delay and slew by ngspice's own measure, for comparison with cavmin's measurement code
.include "{models}"
.include "{netlist}"
.option gmin=1e-15 method=gear reltol=1e-4
.temp 25
vvpwr VPWR 0 0.7
vvpb VPB 0 0.7
vvgnd VGND 0 0
vvnb VNB 0 0
* 20 % to 80 % in 2 ns, so the full ramp takes 2 / 0.6 ns
vin A 0 pwl(0 0 10n 0 13.3333333n 0.7 400n 0.7 403.3333333n 0)
xdut A VGND VNB VPB VPWR Y sky130_fd_sc_hd__inv_2
cload Y 0 10f
.tran 0.1n 800n 0 0.1n
.meas tran fall_delay trig v(A) val=0.35 rise=1 targ v(Y) val=0.35 fall=1
.meas tran fall_slew trig v(Y) val=0.56 fall=1 targ v(Y) val=0.14 fall=1
.meas tran rise_delay trig v(A) val=0.35 fall=1 targ v(Y) val=0.35 rise=1
.meas tran rise_slew trig v(Y) val=0.14 rise=1 targ v(Y) val=0.56 rise=1
.end
