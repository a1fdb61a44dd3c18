* dip.sp  Recovery from supply dips and from a short of VREF
.include dut.sp
.param code = 16
.param tramp = 10u

* ----------------------------------------------------------------------------
* Events
* ----------------------------------------------------------------------------
* Each event is followed by 100 us in which its recovery is judged; the
* control block repeats these times.
*   start   event                                   end
*   90u     VDD to 0 V for 5 us, 1 us edges          97u
*   197u    VDD to 0.7 V                             204u
*   304u    VDD to 1.5 V                             311u
*   411u    VREF to ground through 10 Ohm for 10 us  423u
.param tdip0 = 90u
.param tdip07 = 197u
.param tdip15 = 304u
.param tshort = 411u

VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd}
+                     {tdip0} {vdd} {tdip0+1u} 0 {tdip0+6u} 0 {tdip0+7u} {vdd}
+                     {tdip07} {vdd} {tdip07+1u} 0.7 {tdip07+6u} 0.7 {tdip07+7u} {vdd}
+                     {tdip15} {vdd} {tdip15+1u} 1.5 {tdip15+6u} 1.5 {tdip15+7u} {vdd})
RSUP   vdd_s   VDD  1

* VDDD dips with VDD, never above its own value, because the chip's 1.2 V
* rail is regulated from the same supply and drops out with it
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd}
+                     {tdip0} {vddd} {tdip0+1u} 0 {tdip0+6u} 0 {tdip0+7u} {vddd}
+                     {tdip07} {vddd} {tdip07+1u} {min(0.7, vddd)} {tdip07+6u} {min(0.7, vddd)} {tdip07+7u} {vddd}
+                     {tdip15} {vddd} {tdip15+1u} {min(1.5, vddd)} {tdip15+6u} {min(1.5, vddd)} {tdip15+7u} {vddd})
RSUPD  vddd_s  VDDD  10

* The short is a conductance ramped over 1 us to 0.1 S and back, since a
* hard switch stopped the transient with "timestep too small".
VGSHORT gshort 0  PWL(0 0 {tshort} 0 {tshort+1u} 0.1 {tshort+11u} 0.1 {tshort+12u} 0)
BSHORT  VREF   0  I = v(VREF)*v(gshort)

.save v(VREF)
.option method=gear
.control
tran 100n 523u
meas tran vref_set_v avg v(VREF) from=80u to=90u
meas tran vref_end_v avg v(VREF) from=513u to=523u

* ----------------------------------------------------------------------------
* Recovery times
* ----------------------------------------------------------------------------
* Every event is judged against the value settled before the first one,
* so a part that latched off cannot pass as settled at 0 V.
let band = 1e-3*vref_set_v
let outside = abs(v(VREF) - vref_set_v) gt band
define last_out(tend) vecmax(outside * (time ge tend) * (time le tend + 100e-6) * time)
define stuck(tend) vecmax(outside * (time ge tend + 99.5e-6) * (time le tend + 100e-6))

let last = last_out(97e-6)
let rec_dip0_us = (last gt 0)*(last - 97e-6)*1e6
let stuck_dip0 = stuck(97e-6)
let last = last_out(204e-6)
let rec_dip07_us = (last gt 0)*(last - 204e-6)*1e6
let stuck_dip07 = stuck(204e-6)
let last = last_out(311e-6)
let rec_dip15_us = (last gt 0)*(last - 311e-6)*1e6
let stuck_dip15 = stuck(311e-6)
let last = last_out(423e-6)
let rec_short_us = (last gt 0)*(last - 423e-6)*1e6
let stuck_short = stuck(423e-6)

* A part still outside the band at the end of a window gets 1000 us, which
* fails that row alone. An ERROR line would void the whole run and with it
* the rows of the events that did recover.
if stuck_dip0
  let rec_dip0_us = 1000
  echo "dip: VREF not back in the band 100 us after the dip to 0 V"
end
if stuck_dip07
  let rec_dip07_us = 1000
  echo "dip: VREF not back in the band 100 us after the dip to 0.7 V"
end
if stuck_dip15
  let rec_dip15_us = 1000
  echo "dip: VREF not back in the band 100 us after the dip to 1.5 V"
end
if stuck_short
  let rec_short_us = 1000
  echo "dip: VREF not back in the band 100 us after the short"
end

if (vref_set_v < 1.14) | (vref_set_v > 1.26)
  echo "ERROR: VREF settled at $&vref_set_v V before the first event, outside 1.14 to 1.26 V, so it did not start"
else
  print rec_dip0_us rec_dip07_us rec_dip15_us rec_short_us vref_end_v
end
.endc
.end
