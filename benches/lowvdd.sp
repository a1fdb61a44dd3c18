* lowvdd.sp  Start at 2.5 V, then step to 3.3 V
.include dut.sp
.param code = 16
.param tramp = 10u

* ramp to the corner supply (2.5 V at the slow corner), then step to 3.3 V
VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd} 150u {vdd} 160u 3.3)
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd})
RSUPD  vddd_s  VDDD  10

.option method=gear
.control
tran 200n 300u
meas tran vlow avg v(VREF) from=130u to=150u
meas tran vhigh avg v(VREF) from=280u to=300u

* a reference that never started must not pass as a small difference
if (vlow < 1.14) | (vlow > 1.26)
  echo "ERROR: VREF settled at $&vlow V at the low supply, outside 1.14 to 1.26 V, so it did not start"
else
  let dvref_mv = abs(vhigh - vlow)*1e3
  print dvref_mv
end
.endc
.end
