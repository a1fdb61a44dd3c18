Architecture as built
=====================

fennel-ref is a Kuijk bandgap loop on IHP SG13G2 with a curvature branch
and a 5-bit tap trim. This document holds the design as it is built and
each change from the first plan, with its reason. The first plan put the
core at one Q1 unit, a current ratio of about 1 between the branches, an
output stage whose pull-up was a copy of I_Z, and a start-up that sensed
VREF. The review of the first cut (doc/design_review.rst, section 6)
showed that each of these fails a binding row, and the changes below
replace them.

1 Core
------

The core is a Kuijk loop. The amplifier holds node A (Q1) equal to the
tap of the PTAT string that feeds the Q2 array, and VREF is taken above
the core node VC through R1 and R2. With the tap at a fraction x of the
string R_S counted from node B, the relations of the first plan still
hold.

.. code-block:: text

   I_B      = dVBE / (x R_S)
   I_A/I_B  = (1 - x) R_S / R_A
   dVBE     = VT ln(12 I_A/I_B)          (Q2 has 12 times Q1's units)
   VC       = VBE1 + dVBE (1 - x)/x
   VREF     = VC (1 + R1/R2) + R1 (I_A + I_B)

The kit draws the area of each npn13G2 instance with 10 % sigma, whatever
its Nx, so only separate instances average. A 1 % error in the
saturation current of Q1 moves dVBE by VT/100, which the PTAT gain
multiplies into VREF. The first cut had one Q1 unit, a current ratio
near 1 (dVBE of 64 mV) and a gain from dVBE to VREF of about 10.6, so Q1
alone spread VREF by 35 mV (one sigma). The core is therefore changed as
follows.

* Q1 is eight unit instances, Q2 is 96 (the 1:12 emitter ratio kept) and
  Q3 is eight.
* Branch A runs at about eight times branch B's current, so the density
  ratio is 96 and dVBE is about 122 mV at 27 C. The gain from dVBE (or
  from an amplifier offset) to VREF falls to about 7.6.
* Every resistor stays one rppd unit (w=1u l=80u, about 20.6 kOhm). The
  unit counts are R1 1.5 (one unit and a parallel pair), R2 8, R_A 2, the
  upper string 15, the lower string 9 and R_nl 35. The trim segment is 31
  steps of rppd w=2u l=8u between them, about -4.6 to +5.0 % of VREF.
* I_A is about 5.2 uA, I_B about 0.65 uA and the divider current about
  5.3 uA, so the core and divider take about 11 uA.
* R_nl now draws about 35 nA from the top of the segment into Q3, whose
  node sits about 25 mV below it. Its weight R_upper/R_nl is set for zero
  curvature at the typical corner, which a scratch study with an ideal
  amplifier found near 35 units. The bow left is the cubic part of VBE,
  about 4 ppm/C.

The budget for the untrimmed spread at code 16 is a sigma of at most 1 %
at each corner, with every sample within 4 % of the trim target. The HBT
and resistor share is about 7 mV. The amplifier's input-referred offset
must stay below 0.25 mV (one sigma), about 1.9 mV at VREF, because an
offset is not PTAT: the trim removes it with the PTAT gain and tilts the
slope by about 2.8 ppm/C for each millivolt at VREF. The mirror and pair
areas follow from that.

2 Output stage
--------------

In the first cut the pull-up was twelve copies of I_Z = VREF/R_Z, and the
amplifier's second stage pulled down. The pull-up's current rose with
VREF by about 10.9 uS, more than the core's conductance, so with the
amplifier out of control (the start-up clamp, no pair headroom, a supply
dip) VREF ran away, up to 1.95 V or down to 0.04 V.

The output stage is changed so that nothing feeds VREF with a current
that grows with VREF faster than the load takes it. The amplifier
drives a PMOS pull-up (MPU) between VDD and VREF, and the sink at VREF is
a cascoded NMOS copy of the bias NB (6 uA), which rises with VREF and so
steadies the node. The first stage is a PMOS pair (300/6 um each, weak
inversion) into a folded cascode with degenerated sinks and a long PMOS
mirror, so its output G is referred to VDD and the pull-up's gate follows
the supply. The compensation capacitor runs from VREF into the source of
the output-side cascode rather than to G, because a capacitor to G holds
G to VREF at audio frequencies and puts the supply ripple across the
pull-up's VSG. The pair's gate capacitance at the tap (about 3 pF behind
130 kOhm of string) would make the tap's share of VREF fall with
frequency until the feedback changes sign, so a feed-forward capacitor
from VREF to the tap keeps that divider flat.

3 Start-up
----------

The first start-up released once the amplifier mirror carried a copy of
the kick and VREF had passed a PMOS detector near 0.77 V. The core
conducts only from a VREF of about 0.9 V and the amplifier needs about
1.9 V of VDD, so on a slow ramp at the slow corner the start-up released
at a VDD of 1.56 V and the loop fell back to the zero state.

The start-up now releases its node X only when three series devices
conduct: an NMOS at node A (Q1 conducts), the VREF detector, and a
replica of the amplifier's tail and input device at node A's voltage,
whose current needs the VDD headroom of the input stage. Every HBT stays
diode-connected, so the sense is made with MOS devices. While X is high
the start-up kicks the bias line PB, steals Q3's current until Q1
conducts (so R_nl cannot lift the tap above node A at a low VREF), and
holds the pull-up's gate on a diode that carries a current set by a
resistor from VDD. The pull-up then mirrors a bounded current (8 to
15 uA from 2.5 to 3.6 V) instead of running open while the amplifier has
no bias. After the release a latch cuts the strong pull-up of X, and the
start-up draws and injects at most 10 nA. The peak VREF during the start
must stay at or below 1.26 V on ramps of 1 us, 10 us and 1 ms at every
corner (project rows ``peak_fast_ramp`` and ``peak_slow_ramp``).

The latch node Y is lifted by a weak copy of I_Z (about 37 nA) into
0.45 pF, so it sets about 30 us after the release at typ instead of at
once, and the chain's 0.1 uA flows until then. If the loop rings down
into the zero state in that time, node A falls, the series pull-down of
X opens and X rises on the chain, which resets Y and repeats the start.
Any of the three sensors re-arms the start-up in this way, and each
re-arm starts Y's delay again.

Once Y is set, X's only pull-up is the 1:600 copy of I_Z, which is zero
in the zero state, so the first start-up kept a later collapse of VREF
at 0 V until VDD fell far enough to reset Y. A capacitor CVY (cap_cmim,
about 0.7 pF) now runs from VREF to Y. With CY it couples about 0.6 of a
fall of VREF into Y, so a fast collapse of VREF from 1.2 V takes Y from
VDD to below the threshold of X's enable MWO. The chain then lifts X,
MYN pulls Y to ground and the start repeats. In the running state CVY
carries no current. A short of VREF to ground, a supply dip deep enough
to stop the loop and an ESD event on VREF pull VREF down faster than
MYP (37 nA) can recharge Y through CVY and CY (1.15 pF, about
32 mV/us). A slower collapse is not caught by CVY: at typ, a fall of
1.2 V in 4 us restarts the part and a fall in 12 us does not
(``benches/collapse.sp``, runs/record/collapse-typ.txt). It is caught
only if VDD falls low enough to reset Y, as before. With CVY, Y sets
about 55 us after the release (85 us after the start of the 10 us ramp
at typ). The recovery from dips of VDD to 0, 0.7 and 1.5 V for 5 us and
from a 10 us short of VREF through 10 Ohm is judged at every corner by
project rows (``dip_vdd0``, ``dip_vdd07``, ``dip_vdd15`` and
``short_vref``, VREF back within 0.1 % in at most 100 us).

4 V-to-I and the copies of I_Z
------------------------------

I_Z = VREF/R_Z is made by forcing VREF across R_Z. At 2.5 V and -40 C
with ss devices, the first V-to-I's follower MF was in triode, so I_Z and
every copy followed VDD and PSRR at 1 kHz fell to 42.7 dB. The master MZ
now runs near weak inversion (8/4 um at 1 uA), which lifts PB, and MD
and MF are long (40/8 um), so MF keeps its saturation there. The NMOS
bias NB is a degenerated master, and every NB copy drops the same 0.25 V
across its own rppd, so the resistor ratio sets the currents. Q3's copy
(two I_Z units) and the output sink are cascoded, so a change of VDD from
2.5 to 3.6 V moves Q3's current by well under 0.5 %.

5 Trim procedure
----------------

The trim is one reading of VREF at code 16 and 25 C. The first procedure
added the typical code table, in volts, to the reading. A sample's steps
scale with its own PTAT part, so far codes missed. The procedure now
predicts VREF at each code from the reading, with the typical table's
steps scaled by a + b (V16/T16 - 1), where the codes below 16 and those
above take their own a and b, because the two halves of the segment scale
differently with a sample. The fit leaves 0.090 % of prediction error at
the end codes over its 48 samples. The scales are
fitted from runs at the three corners at seeds 1001 to 1016, which the
sign-off never uses (``make trim-fit``). The fit is a generated file,
committed with its generator, and make trim, make mc and the trim and tc
benches run the same search.
