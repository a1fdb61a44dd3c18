* slowramp.sp  Start-up from a slow supply ramp, then a brown-out restart
.include dut.sp
.param code = 16
.param tramp = 1m

* VDD creeps up over 1 ms from zero with every I_Z copy off (design review
* cases 2 and 3 of the second review), settles, then sags to 1 V for 100 us
* and comes back in 10 us
VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd} 1.2m {vdd} 1.201m 1.0 1.301m 1.0 1.311m {vdd})
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 10u {vddd})
RSUPD  vddd_s  VDDD  10

.save v(VREF)
.option method=gear
.control
tran 100n 1.5m
meas tran vref_ramp_v avg v(VREF) from=1.15m to=1.2m
meas tran peak_ramp_v max v(VREF) from=0 to=1.2m
meas tran vref_sag_v avg v(VREF) from=1.25m to=1.3m
meas tran vref_restart_v avg v(VREF) from=1.45m to=1.5m
.endc
.end
