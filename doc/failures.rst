Design failures
===============

Each design failure met while building fennel-ref is given below with its
cause and its fix. The figures are from the schematic at the typical
corner unless a line says otherwise, from runs made while designing.

1 HBT self-heating stalls the start-up transient
------------------------------------------------

*Seen:* the first start-up transients stopped with "timestep too small"
about 5.4 us into the supply ramp, at many trim codes. The stop was inside
npn13G2's thermal node, whose temperature limiting function returned NaN
while the devices were still near zero current.

*Cause:* the default truncation-error control asks the thermal node for
a step far smaller than the circuit needs while the junctions turn on.

*Fix:* ``.option reltol=1e-4 trtol=1`` with Gear integration, set once in
``[spice] options`` of ``signoff/fennel_ref.toml`` and in the decks that
``scripts/corners.tcl`` writes. The thermal node stays as the kit has it.
Later ``rshunt=1e12`` (1 pA at 1 V) was added to both when the stop
returned with VDDD held at 0 V; on its own it did not cure that case
(section 9).

2 First trim step too coarse
----------------------------

*Seen:* with the first segment unit (rppd w=1u l=1.3u, about 0.4 kOhm) the
codes deck gave 0.49 to 0.58 % a step and a range of about +/-8 %.

*Cause:* the unit was sized for the planned string current before the core
resistors were fixed; the string carries more current through a larger
upper string than the plan assumed.

*Fix:* segment unit rppd w=2u l=1.6u (about 0.25 kOhm), written by
``scripts/gen_trim.py``. The codes deck now gives 0.307 to 0.341 % a step,
-5.00 % at code 0 and +4.96 % at code 31, monotonic.

3 Loop probe at the pull-down gate read positive feedback
---------------------------------------------------------

*Seen:* the first loop bench broke the main loop at the gate of the output
pull-down and printed a positive DC loop gain: the loop looked unstable
while the transient settled cleanly.

*Cause:* the output node has a local positive loop. The pull-up is a copy
of I_Z = VREF/R_Z, so its current rises with VREF, and the V-to-I's diode
MD hangs on VREF too. Seen from the pull-down gate the open loop then has
a right-half-plane pole, and its Bode plot says nothing about stability.

*Fix:* the main loop is now cut between the output stage drains and VREF,
and the V-to-I between the I_Z master and the gates of its copies, so each
cut opens every path of its loop. ``scripts/loop_bench.tcl`` stops with an
error if the main loop's DC gain has the wrong sign.

4 An ideal-amplifier study with a large R_nl stand-in misled the sizing
-----------------------------------------------------------------------

*Seen:* an early study of the core with an ideal amplifier and a stand-in
for R_nl with 720 pF of parasitic capacitance gave loop and settling
figures that the transistor circuit did not reproduce.

*Cause:* the stand-in's parasitic was two orders of magnitude above what
an 8-unit rppd chain has, and ngspice's operating point found the zero
state of the core (design review L1), so the study started from a state
the real circuit never reaches.

*Fix:* the study was dropped. Every bench starts from a supply ramp; the
AC benches seed their operating point with ``.nodeset`` from a settling
transient and print the VREF that the operating point found, which
``scripts/bench.tcl`` compares with the transient's.

5 Vectors of one plot are gone in the next
------------------------------------------

*Seen:* the first codes deck printed stale or missing figures after the
second code.

*Cause:* in ngspice each ``tran`` makes a new plot, and vectors made with
``let`` belong to the plot in which they were made.

*Fix:* ``benches/codes.sp`` keeps its running results in shell variables
(``set``), which outlive the plots.

6 The tc bench swept nothing and trimmed to code 1
--------------------------------------------------

*Seen:* the first tc run printed the same VREF at all twelve temperatures
and picked code 1 for a reading 1.9 mV from the target.

*Cause:* ``set temp`` in an ngspice control block is a shell variable and
does not change the circuit temperature; ``option temp`` does, but a
``reset`` brings back the header's ``.temp``. And ``compose ... values``
reads ``-0.059 -0.056`` as one subtraction, so the table of negative
offsets from code 16 lost its length and the search ran past its end.

*Fix:* ``scripts/tc_bench.tcl`` sets ``option temp`` after the reset, for
each point; ``scripts/trim.tcl`` composes the table as its positive
voltages and subtracts the code-16 value in the expression.

7 Start-up sense drew 0.3 uA for ever
-------------------------------------

*Seen:* the startup bench printed 302 nA drawn from VDD after settling,
against the 10 nA that the plan allows (design review L2).

*Cause:* the sense node X was pulled up by an always-on PMOS pair
(w=0.3u, two of l=50u) and held low by the sensing pair once started, so
the pull-up current flowed for good. A pull-up of a few nA from a channel
with its gate at ground would need millimetres of channel.

*Fix:* the strong pull-up is enabled by a latch node Y that a copy of I_Z
lifts once X has fallen; after the start only a 1:300 copy of I_Z (about
3.5 nA) pulls X up. The startup bench now prints 3.5 to 3.6 nA drawn at
all three corners.

8 Latched start-up let go at 0.64 V of supply on a slow ramp
------------------------------------------------------------

*Seen:* with the first latch, benches/slowramp.sp at the fast corner
(1 ms ramp to 3.6 V, 125 C) ended with VREF at 0.159 V.

*Cause:* at VDD = 0.64 V every device was below threshold, and the
sensing pair (gates at NM and VREF) beat the weak pull-up, so X fell and
the latch locked. With I_Z flowing, Q3's copy ran up the string while Q1
and Q2 were still off, lifting the tap above node A; the amplifier then
held VREF down (second review, case 3) and the 1:300 copy, scaled by the
small I_Z of that state, could not lift X again.

*Fix:* while X is high the start-up also sinks Q3's current (MQS), so the
amplifier asks for more VREF; the VREF condition of the sense is a PMOS
detector (MSP against a 1:300 copy of the mirror current) that trips
near 0.77 V at -40 C instead of a MOS gate at VREF, which tripped near
0.55 V and held X low through a brown-out; and X carries 55 fF. The slow
ramp and the brown-out restart pass at the three corners.

9 Transient stopped at the start-up's release
---------------------------------------------

*Seen:* with VDDD held at 0 V the transient stopped with "timestep too
small" at 5.41 us in Q3's thermal node, although the same deck with VDDD
present ran; other options moved the stop by a few ps or removed it.

*Cause:* X fell from 1.2 V to 0 in about 15 ns, and the step it put into
the loop, with Q3's current switching back on, left the HBT thermal node
with no step size the truncation-error control accepted.

*Fix:* 55 fF (XCX) on X, so the release takes tens of ns, and a softer
kick (MK from w=0.5u l=4u to w=0.3u l=20u, a few uA into PB), after the
same stop came back at 4.1 us in the tc sweep of the copy without R_nl
with the first kick. The stop came back once more in the brown-out of
benches/slowramp.sp at 1.304 ms, as VDD returned; ``gmin=1e-15`` cured
it where ``itl4=100`` and trapezoidal integration did not. The options
became ``reltol=1e-4 trtol=1 rshunt=1e12 abstol=1e-14 vntol=1e-7
gmin=1e-15`` (the start-up's nodes carry nA, so the absolute tolerances
were tighter than the defaults); section 12 changes them again. The
decks run with the kit's thermal node.

10 Code step dipped VREF by four trim steps
-------------------------------------------

*Seen:* benches/codestep.sp (code 15 to 16 while running) dipped VREF by
16 mV, 4.2 steps of 3.8 mV, against one step allowed (design review L4).

*Cause:* all 62 gate lines of the tree change on this step. The falling
lines pulled the channel charge of their switches out of the string (STOP
and SBOT fell from 0.66 V to 0.27 V), and the rising lines put it back
10 ns later, the skew between the level shifter's two outputs. The string
carried the deficit for those 10 ns and the loop answered it. Slower
edges and 0.5 pF on VTAP did not help (4.2 to 8.6 steps): the charge is
the same whatever its speed.

*Fix:* bits 0 to 3 make both gate lines from the shifter's C output
through matched inverter chains one stage apart, so each falling line's
charge is returned by its partner within a nanosecond; bit 4, the last
level into VTAP, stays break-before-make. The generator
scripts/gen_trim.py writes the new drivers.

11 Start-up settling stretched by a slow tail
---------------------------------------------

*Seen:* with the detector's sink MCL at 1:600 (four w=0.3u l=180u in
series), the startup bench settled in 32.8 us at typ and 38.1 us at fast,
against 13.5 us before. VREF reached 1.1928 V at 18 us and crept up by
1.6 mV over the next 50 us (a run of the bench's deck with every node
saved, typ).

*Cause:* the internal nodes of the long series stacks (MCL on NM, MWC on
PB) settle through their own nA, some 0.1 V in tens of us, and the
channel charge that moves with them is coupled through hundreds of um2
of gate into the amplifier's mirror node and the I_Z gate line. The time
grows with the square of the stack's length.

*Fix:* MCL back to 1:300 (four l=90u). Settling is 15.0, 19.1 and
18.5 us (typ, slow, fast) for 6.3, 5.6 and 7.1 nA drawn after the start
(``runs/schematic/startup-*.txt``).


12 Transient stopped in the HBTs with the detector sink at 1:300
-----------------------------------------------------------------

*Seen:* after MCL went back to 1:300 (section 11), three runs of
scripts/record_runs.sh stopped with "timestep too small" in an HBT: the
loop bench's settling run at -40 C (Q3, 9.3 us), the tc sweep at 115 and
125 C (Q1, 10.8 us) and the slow ramp at the slow corner (Q3, 0.799 ms).

*Cause:* each stop came in a fast part of the start, where an HBT's
current moves by decades in a few hundred ns; at the slow-ramp stop MQS
had just pulled Q3's node to 5 mV. The thermal node of each HBT carries
a rise of a few mK, and ``vntol=1e-7`` asks for it to 0.1 uV; that this
is below what the Newton iteration settles to there is the likely cause,
which the screening below supports but does not prove. The slow-ramp stop also showed a
start-up event: at -40 C the start releases at VDD 1.56 V, before the
input pair has headroom, VREF falls to 0.04 V with the latch set, and
the brown-out path restarts it at VDD about 2.0 V (doc/design_review.rst,
R3).

*Fix:* ``vntol`` back to the ngspice default of 1e-6 and
``chgtol=1e-16``. Screened on copies of the failing decks: ``vntol=1e-6``
alone cured the tc and loop stops but not the slow ramp's; the default
``abstol=1e-12`` with it cured the slow ramp's but not the tc stop at
125 C; ``vntol=1e-6`` with ``chgtol=1e-16`` ran every one. The options are now
``reltol=1e-4 trtol=1 rshunt=1e12 abstol=1e-14 vntol=1e-6 chgtol=1e-16
gmin=1e-15``, and every bench of record_runs.sh ran to its end.

13 Loop bench's operating point failed at the slow corner, 125 C
----------------------------------------------------------------

*Seen:* in the whole ``signoff run``, the loop bench at the slow corner
and 125 C stopped with "Transient op failed, timestep too small" in its
AC deck at code 0, after its settling run had ended at VREF 1.1328 V with
node A and the tap at 0.535 V, the state expected at code 0.

*Cause:* the operating point, seeded with a nodeset from every node of the
settled ramp, did not converge at the transient's ``gmin=1e-15``; gmin
stepping, source stepping and the transient op that ngspice falls back on
all failed. ``gminsteps=40``, ``itl1=1000`` and ``abstol=1e-12`` did not
help on a copy of the deck.

*Fix:* the AC decks of the loop and psrr benches set ``gmin=1e-12``, the
ngspice default, after the header (``bench::seeded_op`` in
scripts/bench.tcl). The loop bench then ran at the three corners with
margins of 70.1 to 76.6 degrees.

14 Untrimmed VREF spread beyond the trim range
----------------------------------------------

*Seen:* in the whole ``signoff run``, 25 of the 120 mismatch samples of
the trim bench (40 at each corner) read VREF at code 16 outside the trim
range, from 1.096 to 1.337 V against the nominal 1.1945 V, and 7 of the
40 samples of the lowvdd bench settled outside 1.14 to 1.26 V.

*Cause:* the kit draws the area of each npn13G2 instance with 10 %
standard deviation whatever its Nx, and Q1 is one instance. Scratch runs
of the vref deck at typ, 8 seeds, with the mismatch of all but one group
of devices turned off (``mm_ok=0``; not kept) gave a standard deviation
of VREF of 35 mV for Q1 alone, 14.5 mV for the mirror M3/M4, 11 mV for
Q3, 7.7 mV for the input pair M1/M2, 4.3 mV for the twelve Q2 units and
1.8 mV for all other MOS; the rppd resistors gave 0.9 mV, and all
devices together 37 mV. Eight seeds give these to about 25 %.

*Fix:* Q1, Q2 and Q3 became 8, 96 and 8 unit instances, and branch A
runs at eight times branch B's current, so dVBE is about 122 mV and the
gain from a dVBE error to VREF fell from about 10.6 to 7.6. The unit
counts, PTAT gain and R_nl were set again (section 16), and the first
stage became a folded cascode sized for offset (doc/architecture.rst).

15 PSRR at 1 kHz low at the slow corner
---------------------------------------

*Seen:* the psrr bench gave 42.67 dB at the slow corner (2.5 V, -40 C)
against 65.25 dB at typ and 64.84 dB at fast, with the main loop's DC
gain at 52 dB there as at typ.

*Cause:* an operating point of the slow-corner AC deck (a copy with
device values printed) put the V-to-I's MF in triode, at a VDS of
0.085 V against 0.102 V to saturate: PB sits 1.22 V below VDD at this
corner and Z at VREF, so at 2.5 V the copy of I_Z follows VDD.

*Fix:* not made yet; the row stays in signoff/pending. MF needs headroom
at 2.5 V and -40 C: a master and copies in weak inversion, which lifts PB,
or a V-to-I that holds R_Z at less than VREF.

16 Core unit counts set from a study with an ideal amplifier
------------------------------------------------------------

*Seen:* with the new unit counts and the first cut's R_nl of 8 units, a
scratch DC study of the core (the core and trim string with an ideal
amplifier and an ideal copy of I_Z into Q3, not kept) gave a bow of
9.3 ppm/C, against 5.0 ppm/C with R_nl removed. The quadratic term of
VREF(T) had turned from -0.12 to +0.20 uV/C2.

*Cause:* at the lower current density of eight Q3 units, Q3's node sits
about 25 mV below the top of the segment, so R_nl draws current from the
string instead of feeding it, and 8 units weighted that term some four
times too strongly.

*Fix:* R_nl of 35 units, where the quadratic term crosses zero, and R1
and R2 of 1.5 and 8 units with an upper string of 15 for zero slope near
1.21 V. The same study gave 6.8 mV sigma of VREF over 24 seeds of HBT and
resistor mismatch, against 36 mV for the first cut's core. The DC sweep of
that study converged to the zero state when started at -40 C, so it
sweeps outward from 25 C, each point from the last.

17 Trim refusal wrote a file named trim_limit
---------------------------------------------

*Seen:* the first trim search refused every reading and left a file
named ``trim_limit`` in the run folder.

*Cause:* ``let trim_refused = trim_error[trim_code] > trim_limit`` is an
output redirection in ngspice's control language, as section 10's glitch
line already met.

*Fix:* the comparison is written with ``gt``; a test in
tests/test_trim.tcl fails on a ``>`` in any let line of the search.

18 Wire-load estimates refused by LVS
-------------------------------------

*Seen:* ``signoff run signoff/fennel_core.toml`` failed LVS with "the
schematic holds ideal elements": the five CW_* capacitors of the core.

*Cause:* the estimated wire loads of the schematic are ideal capacitors,
which no layout can match. The extraction gives the real loads, larger
on VB (167 fF against 30 fF) and smaller on VC (19 fF against 40 fF).

*Fix:* the core's generator no longer writes them, and the macro's
configuration gives fennel_core its layout key, so every macro bench
simulates the extracted core.

19 PSRR equal to the loop gain with Miller compensation to G
-------------------------------------------------------------

*Seen:* with the new output stage and its compensation capacitor from
VREF to G, the psrr bench gave 53.75 dB at 1 kHz at typ, no more than the
loop gain there.

*Cause:* at audio frequencies the capacitor holds G to VREF, not to VDD,
so supply ripple appears whole across the pull-up's VSG and only the
loop gain rejects it.

*Fix:* the capacitor feeds the source of the output-side cascode (f2),
which leaves G free to follow VDD.

20 VREF ran to 2.84 V at 125 C with the start-up stuck
------------------------------------------------------

*Seen:* in the loop bench's settling run at 125 C, code 0, VREF rose to
2.84 V with X held high.

*Cause:* the start-up's pull-down of G was an undegenerated copy of NB,
whose current grew with I_Z and beat the amplifier, so nothing brought G
back.

*Fix:* the pull-down of G was removed; while X is high G is held on a
diode with a resistor-set current (section 22).

21 False balance of the core near VREF 0.61 V
----------------------------------------------

*Seen:* the psrr bench's seeded operating point landed on VREF 0.61 V at
typ with VA = VTAP = 0.514 V, at about a tenth of the core current and X
latched low.

*Cause:* with R_nl drawing from the string and Q3 biased from VREF, the
Kuijk loop balances at a second low-current point. Node A alone cannot
tell it from the running state at 125 C, where VA is 0.51 V as well.

*Fix:* the release also needs the VREF detector (MSP against MCL, MS3 in
series). The operating point of an AC bench is still seeded from a
settled transient and checked against it.

22 Start-up overshoot to 3.06 V after the release
-------------------------------------------------

*Seen:* the peak deck (benches/peak.sp) read 3.06 V at typ on both the
1 us and the 10 us ramp, with VREF settling to 1.2086 V.

*Cause:* the kick holds PB low while X is high, NB climbs to about 1.5 V
against 1.07 V running, and the fold sinks and the output sink then run
far above their share. At the release the tap sits 0.18 V below node A,
so the amplifier pulls G down at its full slew and the pull-up, whose
current is steep in G, drives VREF up until the loop recovers.

*Fix, in part:* G is held on a diode with a resistor-set current while X
is high, so the pull-up cannot run open before the release, and the steal
of Q3's current ends once Q1 conducts. The peak fell to 2.42 V; three
recorded attempts (``runs/attempts/peak_fast_ramp-*.txt``) did not bring it
under 1.26 V, and the rows stay in signoff/pending.

23 Operating point stopped on the extracted core's dummies
-----------------------------------------------------------

*Seen:* with the core extracted, the psrr bench's seeded operating point
stopped with "Transient op failed, timestep too small" after "The
temperature limiting function received NaN", at typ, where the same deck
on the schematic core gave 79.2 dB at 1 kHz.

*Cause:* the extracted core holds its 68 dummy npn13G2 with every pin on
VSS. At zero power the self-heating node of such a device gave NaN, and
the Newton iteration of the operating point failed from good seeds. A
transient from a ramp is not affected.

*Fix:* the decks that take an operating point (psrr, loop, the DC
temperature sweep of the tc bench and make mc) leave out every instance
with all its pins on one net (``bench::without_shorted``). Such a device
carries no current and no signal.

24 AC operating point with the start-up latch set
-------------------------------------------------

*Seen:* at the slow corner, 125 C, code 16, the loop bench's operating
point came out at VREF 0.95 V (gmin 1e-12 S) and 1.22 V (temperature
nudged by 0.2 C), and in both the loop gain never reached 0 dB, so the
crossover measure failed.

*Cause:* the operating point settled with the start-up's X high, where
G is held on the clamp diode and the loop is open. The seeds of the
start-up's latch nodes did not hold it in the released state.

*Fix:* the AC decks first leave out the start-up's devices, which are off
in the running state and carry pA (``bench::small_signal_cells``), and
seed the rest from the settled ramp; without them the operating point at
code 0 fell into the zero state instead, so the cells with the start-up
are tried next. Each set is tried at gmin 1e-12 S and 1e-10 S, and the
first operating point within 5 mV of the settled VREF is taken
(``bench::seeded_run``). ngspice's transient operating point after a
failed one starts from zero supply, took minutes and ended in another
state; ``.optran 0`` did not stop it and was taken out again. So each
attempt now runs its operating point alone first, in a deck that quits
after it, and starts the AC
runs only when it is the settled state; a failed operating point had been
retried by each of the deck's four AC runs. At the slow corner, 125 C,
code 0 then found the settled state with the full cells at gmin 1e-10 S,
and the margins there are 74.4 to 76.4 degrees. The ramp that settles the
state still runs with the start-up.

*Superseded:* the AC decks now take the whole circuit, start-up included
(section 33).

25 Start from the ramp at code 0 fell to the zero state
-------------------------------------------------------

*Seen:* the loop bench's settling ramp at code 0 and -40 C ended with
VREF at 0.8 mV at typ, slow and fast, and one fit sample at ff, 3.6 V,
25 C (seed 1010) did the same at code 0 while codes 16 and 31 started.
After the changes below, ``make mc CORNER=ff VDD=3.3`` still found 5 of
40 samples at code 16 with VREF near 1 mV (``runs/mc/mc-ff-3.3.txt``,
where the script of the time labelled them "outside the trim range").
In seed 106 the start-up released at 20 us with VREF at 1.25 V and the
tap 43 mV below node A; G then rose, the pull-up shut, and VREF fell
through the low balance to zero by 28 us.

*Cause:* at code 0 the tap is the top of the segment, where R_nl joins
the string, so the steal of Q3's current pulls the tap itself down. The
amplifier met a tap 0.1 to 0.2 V below node A at the release, slewed G,
and VREF rang to 2.3 V and back through the low balance into the zero
state. With VREF at zero I_Z is zero, so the 1:600 copy that should lift
X again carries nothing, and the latch stays set.

*Cause, continued:* under the held G the pull-up carries about 10 uA,
less than the core and the output sink take at 1.2 V (about 17 uA), so
VREF is already falling when G is handed over.

*Fix, in part:* the start-up hands G to the amplifier over a few us (XB
rises through a long PMOS into 0.6 pF) and senses node A with a wider
device, after which the loop bench starts at code 0 at -40 and 125 C at
typ and fast. The fit and the range bench load codes 0 and 31 into a
running part instead of starting there, as a tester does. make mc now
reports such samples as "no start-up".

*Fix, second part:* the latch node Y is now lifted by a 1:27 copy of I_Z
(about 37 nA) into 0.45 pF instead of a whole I_Z unit into 55 fF, so it
sets some 30 us after the release. A collapse in that time opens the
pull-down of X through node A, X rises on the 0.1 uA chain, resets Y and
starts again. Seed 106 at ff, 3.3 V now falls at 24 us as before, is
restarted at 25 us and settles at 1.209 V by 40 us; ``make mc CORNER=ff
VDD=3.3`` finds no sample without a start-up (0 of 40, before 5). A
collapse after Y is set is still left only through the brown-out path
(signoff/pending, design:restart_from_zero).

26 No release with ff devices and wcs passives
----------------------------------------------

*Seen:* at the crossing of ff devices with wcs passives, 3.6 V and 125 C,
the vref, range, startup and psrr benches all found VREF at 0.947 V from
the ramp (``runs/crossings/*-ff_wcs.txt``). At ss devices with bcs passives,
2.5 V and -40 C, the start-up drew 10.10 nA after settling.

*Cause:* a transient with the start-up's nodes showed X at 1.3 V, half
released, for the whole run. With wcs passives and VREF held at 0.95 V,
I_Z and the replica's 1:600 copy of the tail are about 30 % low, and MS2
mirrored the replica 330 times, about 0.3 uA, while the chain of X
carries more than its nominal 0.1 uA with ff devices at 3.6 V. Widening
MS1 (the node A sense) changed nothing.

*Fix:* MS2 mirrors the replica 1000 times (w=30u, three fingers). At ff
with wcs passives the part now releases near 30 us and settles at
1.2199 V (startup 45.4 us; the vref and range benches met;
runs/crossings/). The psrr bench there settles to 1.2199 V but its
seeded operating point falls to the zero state with the small-signal
cells and stops with the full ones, so no PSRR figure exists at that
crossing; it is listed in signoff/pending. The start-up time at the sign-off corners moved from
32.5/35.9/39.9 us to 36.5/41.5/39.6 us, and the peak on the 1 us and
10 us ramps from 1.377/2.008/1.406 V to 1.481/1.382/1.500 V at typ, slow
and fast, a row that stays open. The ss/bcs draw of 10.10 nA is
unchanged and stays listed.

27 AC operating point at the slow corner, 125 C, fell to the zero state
-----------------------------------------------------------------------

*Seen:* after the start-up change of section 25, the loop bench at the
slow corner, 125 C, code 16 found no operating point in the settled
state: the small-signal cells went to VREF 1.0 mV at both gmin values,
and the full cells to 0.90 and 1.01 V, though the settling run ended at
1.2196 V with every start-up node at rest. The netlist of the small-signal
cells is the same as before the change, so the seeds alone differ.

*Cause:* the operating point is a Newton solve of a circuit with three DC
solutions, and from these seeds it left the settled one. An op with a
keeper of 1 kOhm to the settled VREF followed by an op without it showed
that ngspice starts each op afresh, so a first solve cannot seed the
second.

*Fix:* bench::seeded_run tries the small-signal cells once more with a
100 MOhm keeper from VREF to its settled value. With it the op lands at
1.21967 V (1 and 10 MOhm did too, 1 GOhm did not); the keeper then
carries about 0.2 pA and adds 10 nS at VREF, under 0.2 % of the core's
conductance, so the AC figures are those of the part.

*Superseded:* the keeper is gone; the op of the whole circuit is tried at
the transient's gmin first (section 33).

28 Model missed the hot end and both ends of the VBE law
---------------------------------------------------------

*Seen:* the first model, fitted from block runs of the unit npn13G2, missed
the transistors by 0.8 mV at -40 and 125 C, and turned up at 125 C less
than the macro did.

*Cause:* the kit's emission coefficient has a temperature coefficient, so
a VBE law with a constant n bends the wrong way at both ends, and each
npn unit leaks about 3 % of a 3 nA unit's current to the substrate at
125 C, which the law counted as junction current.

*Fix:* the law carries a factor (1 + nft dT), and each unit's substrate
current is fitted separately as an Arrhenius term from the same block run
and taken off the junction current. model.err_mv is now 0.19, 0.22 and
0.16 mV at typ, slow and fast.

29 The register froze inside ngspice on a second analysis
---------------------------------------------------------

*Seen:* a d_cosim deck with a ``.tran`` card and ``run`` in its control
block ran the transient twice; in the second, the register's outputs
stayed at their first values and d_cosim only warned ("can not be
reused", "mismatched XSPICE/co-simulator input counts").

*Cause:* the Icarus process behind d_cosim runs once and is spent after
the first analysis.

*Fix:* the decks give the stop time with ``.csparam`` and run one ``tran``
from the control block, and the logic and regmacro benches fail on either
warning in the log.

30 A collapse after the latch had set stayed at zero
-----------------------------------------------------

*Seen:* a short of VREF to ground through 10 Ohm for 10 us left VREF at
0.6 to 2.2 mV 170 us later at all five corners tried (design review D3),
while a 5 us dip of VDD to 0.7 V recovered.

*Cause:* once Y has set, X's only pull-up is the 1:600 copy of I_Z, which
is zero in the zero state, and Y is pulled down only by MYN, whose gate
is X. Nothing of the start-up moves when VREF falls.

*Fix:* CVY (cap_cmim, about 0.7 pF) from VREF to Y couples a fast fall of
VREF into Y, which drops below the threshold of MWO, so X rises on the
chain, MYN resets Y and the start repeats. The dip bench's rows (dips of
VDD to 0, 0.7 and 1.5 V for 5 us, a 10 us short of VREF) are met at the
three corners (``runs/record/dip-*.txt``). A fall of VREF slower than
MYP can recharge Y (about 30 mV/us with CVY and CY) is not caught, and
is left to the brown-out path (design review S1, S3).

*Not fixed:* three trials of a start-up that starts the loop through the
core, with no clamp and no latch (``runs/attempts/peak_fast_ramp-8.txt``
to ``-10.txt``), peaked at 1.6 to 3.2 V. An injection into node A that
starts the core fast enough leaves the amplifier a large error at the
handover, and it slews the pull-up gate past its operating point. The
peak rows stay in signoff/pending.

31 Supply rejection lost to the drawn trim tree
-----------------------------------------------

*Seen:* with the drawn fennel_trim extracted in the macro, psrr_100k at
typ fell from 43.2 dB (tree as schematic) to 32.9 dB, and psrr_1k from
79.1 to 72.1 dB.

*Cause:* the switch-gate lines G0_b and G1_b sit at VDD when high and
carry its ripple. G0_0 and G1_0 crossed all 32 tap stubs, and N1 ran
beside the gate tracks below it, so each gate net coupled 7 to 16 fF
into the taps and tree nodes (from the extracted netlist). A run with
every capacitance of a G net taken out gave 44.0 dB.

*Fix:* the track plan of layout/fennel_trim.tcl was redrawn. The
level-1 gate lines run on Metal2 under the level-1 switches, between VSS
guards and under a Metal3 VSS strip, the node tracks sit together away
from the gate group with a VSS shield between, and no gate track crosses
a tap or node wire. Each gate net now couples 0.03 to 0.63 fF into them,
and the psrr bench gives 79.8/44.8 dB at typ, 79.6/42.5 dB at slow and
61.4/50.4 dB at fast (1 kHz/100 kHz). The block's area and pins are
unchanged.

32 A code written into a stopped transient stopped the resumed run
-------------------------------------------------------------------

*Seen:* the trim bench stopped its transient at 100 us, wrote the chosen
code into the code sources with ``alter @VCODEb[pwl]`` and resumed. With
a PWL that still had points to come, 19 of 40 samples at typ stopped
with "timestep too small" near 100.9 us (at an HBT of the core). With a
PWL that ended before the stop, so the source jumped at the resume, the
nominal sample stopped at exactly 100 us.

*Cause:* an altered source sets no breakpoint, so the resumed run strode
into the edge with the 200 ns step of the settled part and could not cut
the step far enough.

*Fix:* 10 pF at each code pin turns the jump into a 100 ns edge through
the 10 kOhm of the input, and the resumed run cuts its step on its own.
One start then serves both readings. The nominal sample at typ took 41 s
of CPU instead of 64 s, and mismatch sample 1 took 48 s with Sparse and
32 s with ngspice's KLU solver beside other runs, with the same readings
to 1 uV, so the trim bench now uses KLU (design review D9).

33 AC operating point of the whole circuit at the slow corner, 125 C
--------------------------------------------------------------------

*Seen:* with the whole circuit in the AC decks (design review D4), the
loop bench at the slow corner, 125 C found VREF 0.90 V at gmin 1e-12 S
against the settled 1.1236 V at code 0, and the op at 1e-10 S stopped.
At code 16 every gmin failed, and the cells without the start-up fell to
the zero state. At ff devices with wcs passives, 3.6 V, 125 C, no op of
any cells was the settled state.

*Cause:* Newton's first solve from the seeds failed, and gmin stepping,
which starts far from the seeds, ended in the state where the start-up
holds the loop (0.90 V) or in the zero state. At the transient's own gmin
of 1e-15 S the seeds converged to the settled state at code 0, and at
code 16 only with tighter pivoting (pivtol 1e-15, pivrel 1e-5).

*Fix:* bench::seeded_run tries gmin 1e-15 S, then 1e-15 S with the
tighter pivots, then 1e-12 S and 1e-10 S on the whole circuit, and takes
the first op within 5 mV of the settled VREF. The 100 MOhm keeper of
section 27 is gone. Where every op fails, the psrr bench reads the
rejection from a transient with 10 mV tones at 1 kHz and 100 kHz on VDD
and says so in its output, which is the case at ff with wcs passives
(``runs/crossings/psrr-ff_wcs.txt``).

34 Start at 2.5 V settled past 50 us
------------------------------------

*Seen:* make corners at 2.5 V settled in up to 51.3 us at tt (-10 C),
55.7 us at ss (125 C) and 54.5 us at ff (85 C), against the 50 us met at
every point at 3.6 V (``runs/corners/*-ext.txt``).

*Cause:* at the release, MGR (gated by X) takes RG's 0.8 uA out of the
clamp's diode within tens of ns while MGS holds G on that diode for the
few us that XB takes to rise, so the pull-up drops from about 11 uA to
under 1 uA. At tt and ff the loop then loses the start and the start-up
runs again. At ss, 125 C, node A never pulls Z down, so the steal of
Q3's current also ends at the release, and VREF dips from 1.03 to 0.69 V.
The release itself waits for D, which the replica's 1.7 nA charges into
the 150 fF gate of MS2 in about 25 us.

*Not fixed:* three attempts (``runs/attempts/startup_2v5-*.txt``) put MGR
on XB, cut MS2 to a third and widened the steal's sense MZN. The third
met every point at 2.5 V (at most 47.8 us) and lowered the peak at typ
and fast, but the earlier release met the amplifier at -40 C with a large
error and raised the peak at slow from 1.385 to 1.659 V. It was not
adopted, and the row startup_2v5 is in signoff/pending.

35 A planted fault in the level shifter went uncaught
-----------------------------------------------------

*Seen:* the clean-clone CI run of c8c5890 failed its faults check:
fault_circuit, which swaps W and L of the level shifter's latch pull-ups
in sch/fennel_ls.sp, no longer failed trim_range_high.

*Cause:* since fennel_ls is drawn, every macro bench simulates the
shifter extracted from its layout, so a change to its schematic no
longer reaches the macro.

*Fix:* the shifter's case moved to its own configuration
(signoff/fennel_ls.toml, fault_ls_sizes), where LVS catches it.
fault_circuit is now a slip in the top level, the trim string's ends
swapped where the trim segment joins the core, which fails
trim_range_high at all three corners (-5.6, -4.3 and -7.5 % against at
least +3 %).

36 Start above 2.5 V settled past 50 us with slow devices at 125 C
------------------------------------------------------------------

*Seen:* with the slow corner's devices and passives at 125 C, the start
from a 10 us ramp settled in 52.3 us at 3.0 V and 50.7 us at 3.3 V,
and only at 3.45 V within 50 us (49.97 us, ``runs/review/startup-vdd-ss125.txt``). The startup
row runs the slow process only at 2.5 V and -40 C, and startup_2v5 only
at 2.5 V, so no row covered it. The new project row startup_3v3 (3.3 V,
125 C, each corner's process and passives) failed at slow with 50.674 us.

*Cause:* at the release X falls in tens of ns, and MGR, gated by X, takes
RG's current out of the clamp's diode MGD at once. MGS, gated by XB,
holds G on that unfed diode until XB has risen, which took about 4.5 us
through MXP into 0.6 pF. The pull-up was nearly off for that time, while
the end of the steal stepped Q3's copy into the core, so VREF fell from
1.0 to 0.57 V, came back to 1.241 V and settled near 50 us.

*Fix:* XCXB is now 0.3 pF (w = l = 14 um), so XB rises in about 2.5 us
and VREF dips only to 0.74 V. The start at ss, 125 C settles in 49.1 us
at 3.0 V, 47.5 us at 3.3 V and 46.1 us at 3.6 V, and still in 52.6 us
at 2.5 V (was 55.7 us). startup_3v3 is met at every corner. The peak
rows keep their figures, but a restart at typ now peaks higher in the
collapse bench, which has no row: 1.82 V after a 2 us dip of VDD (was
1.73 V) and 2.09 V after a fall of VREF in 1 or 4 us (was 1.54 V)
(``runs/record/collapse-typ.txt``). On scratch
copies at ss, 3.3 V, 125 C, these variants were run and not adopted:
the steal's sense MZN widened to 20 um (VREF cycled between 0.45 and
0.76 V through repeated releases) or 6 um (50.9 us), the steal held by Z
alone (47.9 us, but a peak of 1.65 V), MS2 at a quarter of its gate
area and XCXB doubled (neither started, 0.83 and 0.65 V), and XCXB at
0.22 and 0.15 pF (faster, but the peak at the slow corner rose from
1.385 to 1.402 and 1.456 V).

37 AC operating point at the slow corner, 125 C, lost with the faster XB
-------------------------------------------------------------------------

*Seen:* after the change of section 36, the loop bench at the slow
corner, 125 C found no operating point at code 0 or code 16. Every try
(gmin 1e-15 S, the same with tighter pivots, 1e-12 S and 1e-10 S) failed
gmin and source stepping, and the transient op either stopped for a too
small time step or ended in the start-up's clamp state near 0.90 V, so
phase_margin gave no value there.

*Cause:* XCXB has no part in the operating point, and the seeds differed
from those of the previous start-up by at most 1 mV (node gd) and a few
microvolts elsewhere. Newton from the seeds stops on a NaN in the HBTs'
temperature limiting (the log names an npn13G2 of Q2), seen only with
the slow corner's wcs HBTs, and whether one of the stepping methods then
recovers changes with such small differences in the seeds. Seeds equal to
a converged solution failed as well. With the HBTs' self-heating off,
Newton converged at once at code 16, but not at code 0, where the trouble
moved to a gate line of the trim tree (cb4).

*Fix:* bench::seeded_run has two more tries, the whole circuit with the
HBTs' self-heating off (selft=0, a few mK at the core's currents) at
1e-15 S right after the first try, and 1e-13 S, which converged at code 0
through source stepping. Every try is still held to the settled VREF
within 5 mV. At slow, 125 C the loop bench uses 1e-13 S at code 0 and
the try without self-heating at codes 16 and 31, and gives the margins
of the earlier design to 0.01 degree (77.43, 76.21 and 75.00 degrees).
The noise bench's line deck at slow (-40 C) now fails the first try after
7 minutes and takes the one without self-heating (15.45 uV/V, as
before), so the loop and noise benches at slow take about 15 and 8 min
where they took 12 and 1 min (``runs/cpu-times.txt``).

38 Phase margin stated for 10 pF while the load follows the capacitor corner
----------------------------------------------------------------------------

*Seen:* section 4 of the datasheet gave the phase margin at the three
corners, at least 70.1 degrees, under the table's condition of 10 pF on
VREF, and the README's binding rows gave 70.1 to 78.3 degrees at fast.
The loop bench loads VREF with the MIM capacitor of benches/macro.sp
(w = l = 81.6 um), which is 10 pF at typ and follows the capacitor
corner: the kit's cornerCAP.lib scales its area capacitance by 0.9 at
bcs (fast) and 1.1 at wcs (slow). The figure at fast is for about 9 pF.

*Cause:* the table's general condition names the typical load, and the
phase-margin row, whose figure depends on the load, did not say
otherwise.

*Fix:* the phase-margin rows of the datasheet and of the README state
their load: the 10 pF MIM capacitor, which follows the capacitor corner,
and the 0.2 pF gate. The figures are those of ``runs/record/loop-*.txt``
with that load. No loop run with a fixed 10 pF at fast was made here.

39 A code-step dip at 2 ns skew kept from the tree before c8c5890
-----------------------------------------------------------------

*Seen:* section 5 of the datasheet said that with the code bits 2 ns
apart (8 ns from the first to the last) a step from 15 to 16 passes
through codes 31 and 0 long enough to pull VREF down by 36 mV, and
design review D5 gave 7.5 steps, both from the record
``runs/review/codestep-skew.txt`` committed in c8c5890. On the present
design at typ (core, trim tree and level shifters extracted) the
codestep deck with the bits 2 ns apart leaves the band between the two
codes by 0.059 of a step (0.284 mV), and with 0.5 ns by 0.052.

*Cause:* the 2 ns line of that record was run on the tree before
c8c5890 and was not run again after that commit redrew the trim tree's
track plan (section 31). c8c5890 itself gives 0.059 of a step at 2 ns.
Its parent gives the record's 36.488 mV (7.52 steps) to the last digit,
and so does c8c5890 with only its fennel_trim GDS taken from the parent,
where the gate lines crossed the tap stubs.

*Fix:* the record was run again on the present design at 0.5 and 2 ns,
with the three runs on c8c5890, its parent and the exchanged GDS beside
them, and the datasheet's clause on the 36 mV dip is withdrawn. The 2 ns
limit on the code lines stays, the longest skew that was run.
