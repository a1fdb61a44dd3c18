* collapse.sp  Re-arm of the start-up after collapses of VREF and short dips
.include dut.sp
.param code = 16
.param tramp = 10u

* ----------------------------------------------------------------------------
* Events
* ----------------------------------------------------------------------------
* Each event ends 99.7 us or more before the next starts, and its recovery
* is judged in the first 95 us; the control block repeats these times. A
* pull that is not caught leaves the part at zero, and the next pull then
* first lifts VREF to 1.21 V, which starts the core again, before it falls.
* y_set_us reads 1e6 where Y has not set by the first event.
*
*   start  event                                                  end
*   100u   VREF pulled to 0 V in 1 us, held 20 us                 122u
*   222u   VREF pulled to 0 V in 4 us                             247u
*   347u   VREF pulled to 0 V in 12 us                            380u
*   480u   VREF pulled to 0 V in 60 us                            561u
*   661u   VREF pulled to 0 V in 600 us                           1.241m
*   1.341m VREF shorted through 10 Ohm for 50 ns                  1.34107m
*   1.441m VREF shorted for 200 ns                                1.44122m
*   1.541m VREF shorted for 1 us                                  1.54202m
*   1.641m VREF shorted for 3 us                                  1.64402m
*   1.741m VDD to 0 V for 100 ns, 100 ns edges                    1.7413m
*   1.841m VDD to 0 V for 300 ns                                  1.8415m
*   1.941m VDD to 0 V for 1 us                                    1.9422m
*   2.041m VDD to 0 V for 2 us                                    2.0432m

* A pull of VREF through 10 Ohm to a source that starts at VREF's settled
* value and falls to 0 V at the given rate. The conductance comes on and
* goes off over 1 us, since a hard switch stops the transient.
.param vstart = 1.21
VPULL  vpull  0  PWL(0 {vstart}
+   100u {vstart}   102u 0     122u 0     222u {vstart}
+   223u {vstart}   227u 0     247u 0     347u {vstart}
+   348u {vstart}   360u 0     380u 0     480u {vstart}
+   481u {vstart}   541u 0     561u 0     661u {vstart}
+   662u {vstart}   1.221m 0   1.241m 0)
VGPULL gpull  0  PWL(0 0
+   100u 0 101u 0.1  121u 0.1  122u 0
+   222u 0 223u 0.1  246u 0.1  247u 0
+   347u 0 348u 0.1  379u 0.1  380u 0
+   480u 0 481u 0.1  560u 0.1  561u 0
+   661u 0 662u 0.1  1.240m 0.1  1.241m 0)
BPULL  VREF   vpull  I = v(gpull)*(v(VREF) - v(vpull))

* short pulses: 10 ns conductance edges
VGSHORT gshort 0  PWL(0 0
+   1.341m 0  1.34101m 0.1  1.34106m 0.1  1.34107m 0
+   1.441m 0  1.44101m 0.1  1.44121m 0.1  1.44122m 0
+   1.541m 0  1.54101m 0.1  1.54201m 0.1  1.54202m 0
+   1.641m 0  1.64101m 0.1  1.64401m 0.1  1.64402m 0)
BSHORT  VREF   0  I = v(VREF)*v(gshort)

* VDD dips with 100 ns edges: with 10 ns edges the run stopped with
* "timestep too small" at the rise after the 300 ns dip, and with 50 ns
* edges after the 2 us dip, both at the same npn13G2 of the core. A rail
* with its decoupling moves far slower than 33 V/us.
VSUP   vdd_s   0  PWL(0 0 {tramp} {vdd}
+   1.741m {vdd}  1.7411m 0  1.7412m 0  1.7413m {vdd}
+   1.841m {vdd}  1.8411m 0  1.8414m 0  1.8415m {vdd}
+   1.941m {vdd}  1.9411m 0  1.9421m 0  1.9422m {vdd}
+   2.041m {vdd}  2.0411m 0  2.0431m 0  2.0432m {vdd})
RSUP   vdd_s   VDD  1
VSUPD  vddd_s  0  PWL(0 0 {tramp} {vddd}
+   1.741m {vddd}  1.7411m 0  1.7412m 0  1.7413m {vddd}
+   1.841m {vddd}  1.8411m 0  1.8414m 0  1.8415m {vddd}
+   1.941m {vddd}  1.9411m 0  1.9421m 0  1.9422m {vddd}
+   2.041m {vddd}  2.0411m 0  2.0431m 0  2.0432m {vddd})
RSUPD  vddd_s  VDDD  10

.save v(VREF) v(VDD) v(xdut.xsu.x) v(xdut.xsu.y)
.option method=gear
.control
tran 100n 2.141m

* ----------------------------------------------------------------------------
* Latch delay after the first start
* ----------------------------------------------------------------------------
meas tran vref_set_v avg v(VREF) from=80u to=100u
meas tran x_fall_s when v(xdut.xsu.x)=0.5 fall=last from=0 to=100u
meas tran vdd_set avg v(VDD) from=80u to=100u
let y_level = vdd_set - 0.6
let y_high = (v(xdut.xsu.y) gt y_level)*(time le 100e-6)
let y_set_s = vecmin(time*y_high + (1 - y_high))
let x_fall_us = x_fall_s*1e6
let y_set_us = y_set_s*1e6

* ----------------------------------------------------------------------------
* Recovery and peak after each event
* ----------------------------------------------------------------------------
* Recovery is the last time outside 0.1 % of the settled value within
* 95 us of the event's end, less that end; a part still outside at the
* end gets 1000 us. The peak is the highest VREF in that window. The
* window stops short of 100 us because the next short or dip starts
* 99.7 to 99.9 us after the end of the one before.
let band = 1e-3*vref_set_v
let outside = abs(v(VREF) - vref_set_v) gt band
define last_out(tend) vecmax(outside * (time ge tend) * (time le tend + 95e-6) * time)
define stuck(tend) vecmax(outside * (time ge tend + 94e-6) * (time le tend + 95e-6))
define peak(tend) vecmax(v(VREF) * (time ge tend) * (time le tend + 95e-6))

let last = last_out(0.000122)
let rec_pull1_us = (last gt 0)*(last - 0.000122)*1e6
if stuck(0.000122)
  let rec_pull1_us = 1000
end
let peak_pull1_v = peak(0.000122)
let last = last_out(0.000247)
let rec_pull4_us = (last gt 0)*(last - 0.000247)*1e6
if stuck(0.000247)
  let rec_pull4_us = 1000
end
let peak_pull4_v = peak(0.000247)
let last = last_out(0.00038)
let rec_pull12_us = (last gt 0)*(last - 0.00038)*1e6
if stuck(0.00038)
  let rec_pull12_us = 1000
end
let peak_pull12_v = peak(0.00038)
let last = last_out(0.000561)
let rec_pull60_us = (last gt 0)*(last - 0.000561)*1e6
if stuck(0.000561)
  let rec_pull60_us = 1000
end
let peak_pull60_v = peak(0.000561)
let last = last_out(0.001241)
let rec_pull600_us = (last gt 0)*(last - 0.001241)*1e6
if stuck(0.001241)
  let rec_pull600_us = 1000
end
let peak_pull600_v = peak(0.001241)
let last = last_out(0.00134107)
let rec_short50n_us = (last gt 0)*(last - 0.00134107)*1e6
if stuck(0.00134107)
  let rec_short50n_us = 1000
end
let peak_short50n_v = peak(0.00134107)
let last = last_out(0.00144122)
let rec_short200n_us = (last gt 0)*(last - 0.00144122)*1e6
if stuck(0.00144122)
  let rec_short200n_us = 1000
end
let peak_short200n_v = peak(0.00144122)
let last = last_out(0.00154202)
let rec_short1u_us = (last gt 0)*(last - 0.00154202)*1e6
if stuck(0.00154202)
  let rec_short1u_us = 1000
end
let peak_short1u_v = peak(0.00154202)
let last = last_out(0.00164402)
let rec_short3u_us = (last gt 0)*(last - 0.00164402)*1e6
if stuck(0.00164402)
  let rec_short3u_us = 1000
end
let peak_short3u_v = peak(0.00164402)
let last = last_out(0.0017413)
let rec_dip100n_us = (last gt 0)*(last - 0.0017413)*1e6
if stuck(0.0017413)
  let rec_dip100n_us = 1000
end
let peak_dip100n_v = peak(0.0017413)
let last = last_out(0.0018415)
let rec_dip300n_us = (last gt 0)*(last - 0.0018415)*1e6
if stuck(0.0018415)
  let rec_dip300n_us = 1000
end
let peak_dip300n_v = peak(0.0018415)
let last = last_out(0.0019422)
let rec_dip1u_us = (last gt 0)*(last - 0.0019422)*1e6
if stuck(0.0019422)
  let rec_dip1u_us = 1000
end
let peak_dip1u_v = peak(0.0019422)
let last = last_out(0.0020432)
let rec_dip2u_us = (last gt 0)*(last - 0.0020432)*1e6
if stuck(0.0020432)
  let rec_dip2u_us = 1000
end
let peak_dip2u_v = peak(0.0020432)

if (vref_set_v < 1.14) | (vref_set_v > 1.26)
  echo "ERROR: VREF settled at $&vref_set_v V before the first event, outside 1.14 to 1.26 V, so it did not start"
else
  print x_fall_us y_set_us rec_pull1_us rec_pull4_us rec_pull12_us rec_pull60_us rec_pull600_us
  print rec_short50n_us rec_short200n_us rec_short1u_us rec_short3u_us
  print rec_dip100n_us rec_dip300n_us rec_dip1u_us rec_dip2u_us
  print peak_pull1_v peak_pull4_v peak_pull12_v peak_pull60_v peak_pull600_v
  print peak_short50n_v peak_short200n_v peak_short1u_v peak_short3u_v
  print peak_dip100n_v peak_dip300n_v peak_dip1u_v peak_dip2u_v
end
.endc
.end
