* startup.sp  Settling of VREF after a 10 us supply ramp
.include dut.sp
.param code = 16
.param tramp = 10u

VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd})
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd})
RSUPD  vddd_s  VDDD  10

* start-up current left after settling: injected by the kick, clamp and
* steal devices, and drawn by the pull-up, latch, replica, detector and
* clamp branches
.save v(VREF) @n.xdut.xsu.xmkl.nsg13_hv_pmos[ids] @n.xdut.xsu.xmgs.nsg13_hv_pmos[ids]
+ @n.xdut.xsu.xmqs.nsg13_hv_nmos[ids]
+ @n.xdut.xsu.xmw1.nsg13_hv_pmos[ids] @n.xdut.xsu.xmwc1.nsg13_hv_pmos[ids]
+ @n.xdut.xsu.xmyp.nsg13_hv_pmos[ids] @n.xdut.xsu.xmrt1.nsg13_hv_pmos[ids]
+ @n.xdut.xsu.xmcl1.nsg13_hv_nmos[ids] @n.xdut.xsu.xmgd.nsg13_hv_pmos[ids]
+ @n.xdut.xsu.xmzp1.nsg13_hv_pmos[ids]

.option method=gear
.control
tran 20n 200u
wrdata startup.txt v(VREF)
* the sums are measured whole, since a switch that is off carries an
* exact zero, which a measure of its own would report as no value
let inject = abs(@n.xdut.xsu.xmkl.nsg13_hv_pmos[ids]) + abs(@n.xdut.xsu.xmgs.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xsu.xmqs.nsg13_hv_nmos[ids])
let draw = abs(@n.xdut.xsu.xmw1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xsu.xmwc1.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xsu.xmyp.nsg13_hv_pmos[ids]) + abs(@n.xdut.xsu.xmrt1.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xsu.xmcl1.nsg13_hv_nmos[ids]) + abs(@n.xdut.xsu.xmgd.nsg13_hv_pmos[ids])
+ + abs(@n.xdut.xsu.xmzp1.nsg13_hv_pmos[ids])
meas tran inject_a avg inject from=180u to=200u
meas tran draw_a avg draw from=180u to=200u
let su_inject_na = inject_a*1e9
let su_draw_na = draw_a*1e9
print su_inject_na su_draw_na
.endc
.endc
.end
