* codestep.sp  Code step 15 to 16 with skewed bits, while the loop runs (design review L4, D5)
.include macro.sp
.param tramp = 10u

VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd})
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd})
RSUPD  vddd_s  VDDD  10

* ----------------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------------
* 15 to 16 with the MSB first at tfirst (through 31), back to 15 at once at
* tback, and 15 to 16 with the MSB last at tlast (through 0); the control
* block repeats these times. The bits change 0.16 ns apart, 0.64 ns from
* the first to the last, four times the skew of the routed register at its
* slow corner (0.16 ns from the earliest to the latest CODE output,
* flow/output_skew.tcl), to cover the chip's routing of the five lines.
.param tskew  = 0.16n
.param tfirst = 150u
.param tback  = 200u
.param tlast  = 250u

VCODE0 code0_s 0  PWL(0 0 {tramp} {vddd} {tfirst+4*tskew} {vddd} {tfirst+4*tskew+1n} 0
+                     {tback} 0 {tback+1n} {vddd} {tlast} {vddd} {tlast+1n} 0)
VCODE1 code1_s 0  PWL(0 0 {tramp} {vddd} {tfirst+3*tskew} {vddd} {tfirst+3*tskew+1n} 0
+                     {tback} 0 {tback+1n} {vddd} {tlast+tskew} {vddd} {tlast+tskew+1n} 0)
VCODE2 code2_s 0  PWL(0 0 {tramp} {vddd} {tfirst+2*tskew} {vddd} {tfirst+2*tskew+1n} 0
+                     {tback} 0 {tback+1n} {vddd} {tlast+2*tskew} {vddd} {tlast+2*tskew+1n} 0)
VCODE3 code3_s 0  PWL(0 0 {tramp} {vddd} {tfirst+tskew} {vddd} {tfirst+tskew+1n} 0
+                     {tback} 0 {tback+1n} {vddd} {tlast+3*tskew} {vddd} {tlast+3*tskew+1n} 0)
VCODE4 code4_s 0  PWL(0 0 {tfirst} 0 {tfirst+1n} {vddd}
+                     {tback} {vddd} {tback+1n} 0 {tlast+4*tskew} 0 {tlast+4*tskew+1n} {vddd})
RCODE0 code0_s CODE0  10k
RCODE1 code1_s CODE1  10k
RCODE2 code2_s CODE2  10k
RCODE3 code3_s CODE3  10k
RCODE4 code4_s CODE4  10k

.save v(VREF)
.option method=gear
.control
tran 20n 300u
meas tran v15_first avg v(VREF) from=130u to=150u
meas tran v16_first avg v(VREF) from=180u to=200u
meas tran vmax_first max v(VREF) from=150u to=200u
meas tran vmin_first min v(VREF) from=150u to=200u
meas tran v15_last avg v(VREF) from=230u to=250u
meas tran v16_last avg v(VREF) from=280u to=300u
meas tran vmax_last max v(VREF) from=250u to=300u
meas tran vmin_last min v(VREF) from=250u to=300u

* each glitch is how far VREF leaves the band between the two settled
* values of its step, in steps
* gt and le, since ">" on a let line would redirect its output
let step_first = v16_first - v15_first
let step_last = v16_last - v15_last
let over_up = vmax_first - v16_first
let over_down = v15_first - vmin_first
let glitch_first = (over_up gt over_down)*over_up + (over_up le over_down)*over_down
let glitch_first = (glitch_first gt 0)*glitch_first
let over_up = vmax_last - v16_last
let over_down = v15_last - vmin_last
let glitch_last = (over_up gt over_down)*over_up + (over_up le over_down)*over_down
let glitch_last = (glitch_last gt 0)*glitch_last
if (v15_first < 1.14) | (v15_first > 1.26)
  echo "ERROR: VREF settled at $&v15_first V at code 15, outside 1.14 to 1.26 V, so it did not start"
else
  if (step_first <= 0) | (step_last <= 0)
    echo "ERROR: VREF fell from code 15 to code 16 ($&step_first V with the MSB first, $&step_last V with the MSB last)"
  else
    let step_mv = step_first*1e3
    let msb_first_steps = glitch_first/step_first
    let msb_last_steps = glitch_last/step_last
    let glitch_steps = (msb_first_steps gt msb_last_steps)*msb_first_steps + (msb_first_steps le msb_last_steps)*msb_last_steps
    let glitch_mv = (msb_first_steps gt msb_last_steps)*glitch_first*1e3 + (msb_first_steps le msb_last_steps)*glitch_last*1e3
    print step_mv glitch_mv msb_first_steps msb_last_steps glitch_steps
  end
end
.endc
.end
