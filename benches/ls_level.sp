* ls_level.sp  Output levels of the level shifter after a rise and a fall
* VDDD and the input swing sit at 1.08 V, the lowest VDDD. The run at the
* corner's VDD is repeated at 3.6 V, where the latch PMOS hold out longest
* against the 1.08 V gates of MN1 and MN2.

XDUT   A  AN  A  AN  Q  QB  VDDD  VDD  0  fennel_ls

.param vsup = {vdd}

* supplies, VDD ramping from zero so that the latch takes its start state
VSUP   vdd_s  0     PWL(0 0 1u {vsup})
RSUP   vdd_s  VDD   1
VSUPD  VDDD   0     DC 1.08

* input edges of 2 ns through 10 kOhm, rise at 3 us and fall at 6 us
VIN    a_s    0     PWL(0 0 3u 0 3.002u 1.08 6u 1.08 6.002u 0)
RIN    a_s    A     10k

CQ     Q      0     20f
CQB    QB     0     20f

.save v(VDD) v(Q) v(QB)
.option method=gear
.control
set num_threads=1

* worst level error of Q and QB, 2.5 us after each edge, in mV
tran 5n 8.5u
meas tran vdd_rise find v(VDD) at=5.5u
meas tran q_rise   find v(Q)   at=5.5u
meas tran qb_rise  find v(QB)  at=5.5u
meas tran vdd_fall find v(VDD) at=8.5u
meas tran q_fall   find v(Q)   at=8.5u
meas tran qb_fall  find v(QB)  at=8.5u
let q_high  = abs(vdd_rise - q_rise)
let qb_high = abs(vdd_fall - qb_fall)
compose errors values $&q_high $&qb_rise $&q_fall $&qb_high
let worst_corner = 1e3 * vecmax(abs(errors))
set worst_corner = "$&worst_corner"

alterparam vsup = 3.6
reset
tran 5n 8.5u
meas tran vdd_rise find v(VDD) at=5.5u
meas tran q_rise   find v(Q)   at=5.5u
meas tran qb_rise  find v(QB)  at=5.5u
meas tran vdd_fall find v(VDD) at=8.5u
meas tran q_fall   find v(Q)   at=8.5u
meas tran qb_fall  find v(QB)  at=8.5u
let q_high  = abs(vdd_rise - q_rise)
let qb_high = abs(vdd_fall - qb_fall)
compose errors values $&q_high $&qb_rise $&q_fall $&qb_high
let worst_36 = 1e3 * vecmax(abs(errors))

compose both values $worst_corner $&worst_36
let q_error_mv = vecmax(both)
print q_error_mv
.endc
.end
