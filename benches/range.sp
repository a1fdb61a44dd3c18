* range.sp  Trim range: VREF at codes 0 and 31 against code 16
.include dut.sp
.param code = 16
.param tramp = 10u

VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd})
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd})
RSUPD  vddd_s  VDDD  10

* codes 0 and 31 flip every level shifter once
.save v(VREF)
.option method=gear
.control
tran 200n 150u
meas tran v16 avg v(VREF) from=130u to=150u
set v16 = "$&v16"
alterparam code = 0
reset
tran 200n 150u
meas tran v0 avg v(VREF) from=130u to=150u
set v0 = "$&v0"
alterparam code = 31
reset
tran 200n 150u
meas tran v31 avg v(VREF) from=130u to=150u

let v16 = $v16
let v0 = $v0
if (v16 < 1.14) | (v16 > 1.26)
  echo "ERROR: VREF settled at $&v16 V at code 16, outside 1.14 to 1.26 V, so it did not start"
else
  let range_low_pct = (v0/v16 - 1)*100
  let range_high_pct = (v31/v16 - 1)*100
  print range_low_pct range_high_pct
end
.endc
.end
