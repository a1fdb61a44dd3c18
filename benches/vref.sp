* vref.sp  VREF at code 16 after a supply ramp
.include dut.sp
.param code = 16
.param tramp = 10u

* supply ramp from zero, through 1 Ohm
VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd})
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd})
RSUPD  vddd_s  VDDD  10

.option method=gear
.tran 200n 150u
.meas tran vref_v avg v(VREF) from=130u to=150u
.end
