* offset.sp  Input-referred offset of the amplifier in the running loop
.include dut.sp
.param code = 16
.param tramp = 10u

VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd})
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd})
RSUPD  vddd_s  VDDD  10

* With some 90 dB of loop gain the amplifier holds VTAP - VA at its own
* input offset, to microvolts, so the settled difference is the offset.
.save v(VREF) v(xdut.VTAP) v(xdut.VA)
.option method=gear
.control
tran 200n 150u
meas tran vref_v avg v(VREF) from=130u to=150u
meas tran vtap avg v(xdut.VTAP) from=130u to=150u
meas tran va avg v(xdut.VA) from=130u to=150u
if (vref_v < 1.14) | (vref_v > 1.26)
  echo "ERROR: VREF settled at $&vref_v V, outside 1.14 to 1.26 V, so it did not start"
else
  let offset_mv = (vtap - va)*1e3
  print offset_mv
end
.endc
.end
