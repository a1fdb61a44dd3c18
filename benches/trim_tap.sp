* trim_tap.sp  Tap position of the trim tree at codes 0, 16 and 31
.param tcode = 10u

XDUT   TOP  BOT  VTAP  C0  C1  C2  C3  C4  CB4  VDD  0  fennel_trim

* string ends near their macro levels, amplifier gate on the tap
VTOP   TOP   0  DC 0.70
VBOT   BOT   0  DC 0.66
VSUP   VDD   0  DC {vdd}
CGATE  VTAP  0  3p

* code 0, then 16 at tcode, then 31 at 2*tcode, 20 ns edges through 1 kOhm
VC0    c0_s  0  PWL(0 0 {2*tcode} 0 {2*tcode+20n} {vdd})
VC1    c1_s  0  PWL(0 0 {2*tcode} 0 {2*tcode+20n} {vdd})
VC2    c2_s  0  PWL(0 0 {2*tcode} 0 {2*tcode+20n} {vdd})
VC3    c3_s  0  PWL(0 0 {2*tcode} 0 {2*tcode+20n} {vdd})
VC4    c4_s  0  PWL(0 0 {tcode} 0 {tcode+20n} {vdd})
VCB4   cb4_s 0  PWL(0 {vdd} {tcode} {vdd} {tcode+20n} 0)
RC0    c0_s  C0   1k
RC1    c1_s  C1   1k
RC2    c2_s  C2   1k
RC3    c3_s  C3   1k
RC4    c4_s  C4   1k
RCB4   cb4_s CB4  1k

.save v(TOP) v(BOT) v(VTAP)
.option method=gear
.control
set num_threads=1
tran 10n 30u

* tap position in steps from BOT, at the end of each code
meas tran vtap0  find v(VTAP) at=9.9u
meas tran vtap16 find v(VTAP) at=19.9u
meas tran vtap31 find v(VTAP) at=29.9u
meas tran vtop   find v(TOP)  at=29.9u
meas tran vbot   find v(BOT)  at=29.9u
let span = vtop - vbot
let pos0  = 31 * (vtap0 - vbot) / span
let pos16 = 31 * (vtap16 - vbot) / span
let pos31 = 31 * (vtap31 - vbot) / span
let worst = abs(pos0 - 31)
let err16 = abs(pos16 - 15)
let err31 = abs(pos31)
let worst = (worst gt err16)*worst + (worst le err16)*err16
let worst = (worst gt err31)*worst + (worst le err31)*err31
echo "tap_c0_steps = $&pos0"
echo "tap_c16_steps = $&pos16"
echo "tap_c31_steps = $&pos31"
echo "tap_error_steps = $&worst"
.endc
.end
