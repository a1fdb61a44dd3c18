* peak.sp  Peak VREF during the start on 1 us and 10 us supply ramps
.include dut.sp
.param code = 16
.param tramp = 1u

VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd})
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd})
RSUPD  vddd_s  VDDD  10

* the 1 ms ramp's peak is taken in benches/slowramp.sp
.save v(VREF)
.option method=gear
.control
tran 20n 100u
meas tran peak_1us max v(VREF)
meas tran final_1us avg v(VREF) from=90u to=100u
set peak_1us = "$&peak_1us"
set final_1us = "$&final_1us"
alterparam tramp = 10u
reset
tran 20n 100u
meas tran peak_10us max v(VREF)
meas tran final_10us avg v(VREF) from=90u to=100u

let peak_1us = $peak_1us
let final_1us = $final_1us
if (final_1us < 1.14) | (final_1us > 1.26) | (final_10us < 1.14) | (final_10us > 1.26)
  echo "ERROR: VREF ended at $&final_1us V (1 us ramp) and $&final_10us V (10 us ramp), outside 1.14 to 1.26 V, so it did not start"
else
  let peak_vref_v = (peak_1us gt peak_10us)*peak_1us + (peak_1us le peak_10us)*peak_10us
  print peak_1us peak_10us peak_vref_v
end
.endc
.end
