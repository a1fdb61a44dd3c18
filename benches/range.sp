* range.sp  Trim range: VREF at codes 0 and 31 against code 16
.include macro.sp
.param tramp = 10u

VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd})
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd})
RSUPD  vddd_s  VDDD  10

* code 16 from the ramp, code 0 loaded at 150 us and code 31 at 300 us,
* so every level shifter flips once each way
VCODE0 code0_s 0  PWL(0 0 300u 0 300.001u {vddd})
VCODE1 code1_s 0  PWL(0 0 300u 0 300.001u {vddd})
VCODE2 code2_s 0  PWL(0 0 300u 0 300.001u {vddd})
VCODE3 code3_s 0  PWL(0 0 300u 0 300.001u {vddd})
VCODE4 code4_s 0  PWL(0 0 {tramp} {vddd} 150u {vddd} 150.001u 0 300u 0 300.001u {vddd})
RCODE0 code0_s CODE0  10k
RCODE1 code1_s CODE1  10k
RCODE2 code2_s CODE2  10k
RCODE3 code3_s CODE3  10k
RCODE4 code4_s CODE4  10k

.save v(VREF)
.option method=gear
.control
tran 200n 450u
meas tran v16 avg v(VREF) from=130u to=150u
meas tran v0 avg v(VREF) from=280u to=300u
meas tran v31 avg v(VREF) from=430u to=450u

if (v16 < 1.14) | (v16 > 1.26)
  echo "ERROR: VREF settled at $&v16 V at code 16, outside 1.14 to 1.26 V, so it did not start"
else
  let range_low_pct = (v0/v16 - 1)*100
  let range_high_pct = (v31/v16 - 1)*100
  print range_low_pct range_high_pct
end
.endc
.end
