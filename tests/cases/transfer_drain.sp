* drain currents of one nfet_01v8 and one pfet_01v8_hvt, sized as the flattened netlist and as the kit netlist
.include "{models}"
.option gmin=1e-15
.temp 25
vsupply vdd 0 0.7
vgn gn 0 0.7
vgp gp 0 0
vdn_flat dn_flat 0 0.7
vdn_kit dn_kit 0 0.7
vdp_flat dp_flat 0 0
vdp_kit dp_kit 0 0
xn_flat dn_flat gn 0 0 sky130_fd_pr__nfet_01v8 {nfet}
xn_kit dn_kit gn 0 0 sky130_fd_pr__nfet_01v8 w=650000u l=150000u
xp_flat dp_flat gp vdd vdd sky130_fd_pr__pfet_01v8_hvt {pfet}
xp_kit dp_kit gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.control
set numdgt=10
op
print i(vdn_flat)
print i(vdn_kit)
print i(vdp_flat)
print i(vdp_kit)
quit
.endc
.end
