* core_vbe.sp  dVBE of the drawn core at a forced VREF
* VREF is held at 1.2 V through 1 kOhm, so the branch currents are near
* their closed-loop values at 27 C. One kit rppd of the trim segment's width
* and total length (32 steps of w=2u l=6.2u) stands between STOP and SBOT.

XDUT   VREF    VA    STOP  SBOT  IQ3  0  fennel_core

* forced output, trim segment, flat Q3 current
VFORCE vref_s  0     DC 1.2
RFORCE vref_s  VREF  1k
XSEG   STOP    SBOT  0  rppd w=2u l=198.4u
IZ     0       IQ3   DC 2u

.op
.control
set num_threads=1
run
let dvbe  = 1000 * (v(VA) - v(xdut.VB))
let vbe_a = 1000 * v(VA)
echo "dvbe_mv = $&dvbe"
echo "vbe_a_mv = $&vbe_a"
.endc
.end
