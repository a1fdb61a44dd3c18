* iq.sp  Idle supply current after start-up
.include dut.sp
.param code = 16
.param tramp = 10u

VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd})
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd})
RSUPD  vddd_s  VDDD  10

* current taken from a transient, never from an operating point
.option method=gear
.tran 200n 150u
.meas tran idd_a avg i(VSUP) from=130u to=150u
.meas tran idd_ua param='-idd_a*1e6'
.end
