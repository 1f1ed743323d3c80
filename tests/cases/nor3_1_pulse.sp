* nor3_1 at ss_n40C_1v28: Y rising after A has been high for {width}, against the steady start of the library
.include "{models}"
.include "{netlist}"
.option gmin=1e-15 method=gear reltol=1e-4
.temp -40
vvpwr VPWR 0 1.28
vvpb VPB 0 1.28
vvgnd VGND 0 0
vvnb VNB 0 0
vb B 0 0
vc C 0 0
* 20 % to 80 % in 10 ps both ways; A falls at 1 ns plus the pulse width
vin A 0 pwl(0 0 1n 0 1.0166667n 1.28 {fall} 1.28 {fallen} 0)
xdut A B C VGND VNB VPB VPWR Y sky130_fd_sc_hd__nor3_1
cload Y 0 0.5f
.tran 1p {stop} 0 1p
.meas tran rise_delay trig v(A) val=0.64 fall=1 targ v(Y) val=0.64 rise=1
.end
