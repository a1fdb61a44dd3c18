* vddd.sp  VDDD absent, VDDD late with a code, and VDDD lost after trim
.include macro.sp
.param tramp = 10u
.param vddd_on = 1
.param tdelay = 0
.param tlost = 1

* VDD ramps from zero at t = 0 in every run
VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd})
RSUP   vdd_s   VDD  1

* VDDD and the code bits ramp after tdelay, or stay at 0 V, and fall to
* 0 V at tlost. Code 5 (00101) in the late run, 16 (10000) otherwise.
.param late = {tdelay > 0 ? 1 : 0}
VSUPD  vddd_s  0  PWL(0 0 {tdelay} 0 {tdelay+tramp} {vddd_on*vddd} {tlost} {vddd_on*vddd} {tlost+1u} 0)
RSUPD  vddd_s  VDDD  10
VCODE0 code0_s 0  PWL(0 0 {tdelay} 0 {tdelay+tramp} {late*vddd_on*vddd} {tlost} {late*vddd_on*vddd} {tlost+1u} 0)
VCODE2 code2_s 0  PWL(0 0 {tdelay} 0 {tdelay+tramp} {late*vddd_on*vddd} {tlost} {late*vddd_on*vddd} {tlost+1u} 0)
VCODE4 code4_s 0  PWL(0 0 {tdelay} 0 {tdelay+tramp} {(1-late)*vddd_on*vddd} {tlost} {(1-late)*vddd_on*vddd} {tlost+1u} 0)
RCODE0 code0_s CODE0  10k
RCODE2 code2_s CODE2  10k
RCODE4 code4_s CODE4  10k
RCODE1 CODE1 0  10k
RCODE3 CODE3 0  10k

.save v(VREF)
.option method=gear
.control
* code 16 with both supplies together, the reference value
tran 200n 150u
meas tran v16 avg v(VREF) from=130u to=150u
* each run makes a new plot, so the values travel in shell variables
set v16 = "$&v16"

* VDDD held at 0 V, every code input at 0 V (design review L3)
alterparam vddd_on = 0
reset
tran 200n 150u
meas tran vref_vddd0 avg v(VREF) from=130u to=150u
set vref_vddd0 = "$&vref_vddd0"

* VDDD and code 5 rising 80 us after VDD, so the shifters first rest at
* code 16 and then step; VDDD then lost at 250 us, and the code is held
alterparam vddd_on = 1
alterparam tdelay = 80u
alterparam tlost = 250u
reset
tran 50n 380u
meas tran vrest avg v(VREF) from=70u to=80u
meas tran v5 avg v(VREF) from=230u to=250u
meas tran vmax max v(VREF) from=80u to=250u
meas tran vmin min v(VREF) from=80u to=250u
meas tran vheld avg v(VREF) from=360u to=380u

* a reference that never started must not pass as a small difference
let v16 = $v16
let vref_vddd0 = $vref_vddd0
if (v16 < 1.14) | (v16 > 1.26)
  echo "ERROR: VREF settled at $&v16 V with both supplies, outside 1.14 to 1.26 V, so it did not start"
else
  if v5 >= vrest
    echo "ERROR: VREF did not fall from code 16 to code 5 when VDDD rose ($&vrest V to $&v5 V)"
  else
    * excursion outside the band from the resting value to the code-5 value,
    * in code-5 trim steps (11 steps between the two codes)
    let step = (vrest - v5)/11
    let over_up = vmax - vrest
    let over_down = v5 - vmin
    let glitch = (over_up gt over_down)*over_up + (over_up le over_down)*over_down
    let late_glitch_steps = (glitch gt 0)*glitch/step
    let vddd0_dvref_mv = abs(vref_vddd0 - v16)*1e3
    let rest_dvref_mv = abs(vrest - v16)*1e3
    let held_dvref_mv = abs(vheld - v5)*1e3
    print vddd0_dvref_mv rest_dvref_mv late_glitch_steps held_dvref_mv
  end
end
.endc
.end
