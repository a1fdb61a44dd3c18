Design review
=============

The architecture was reviewed twice before and during the first circuit,
the first cut once more (section 5), the changed plan once (section 6),
the start-up's latch change (section 7), the closed specification
(section 8) and the re-arm of the latch (section 9).
The findings of the first review ("fennel-ref design review of the
architecture", sections 1 to 3) carry its IDs (O ordinary operation, L
limits and mode changes, B budgets). The four cases of the second review
are R1 to R4. Each is given with its severity, the fix and the bench or
run that covers it. Figures in sections 1 to 4 are from the first cut's
schematic at the typical corner unless the line says otherwise, and each
names its file under ``runs/schematic/``, the first cut's records; the
first cut's circuit is no longer the design. Sections 5 and 6 name their
own runs. Rows that gate CI are rows of ``signoff/fennel_ref.toml``.

A finding of high severity can leave a part dead or outside a binding
limit. One of medium severity can cost a limit at a corner, and one of low
severity costs margin or test time.

1 Ordinary operation
--------------------

The findings on normal operation are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - ID
     - Severity
     - Fix
     - Test or run, and what it showed
   * - O1
     - medium
     - Code table from simulation, never from a formula
       (``scripts/target.tcl`` writes ``scripts/trim_table.tcl``).
     - Codes deck (``benches/codes.sp``), ``codes-typ.txt``: monotonic,
       steps 0.307 to 0.341 % of VREF, code 0 at -5.00 %, code 31 at
       +4.96 %.
   * - O2
     - medium
     - One flat current I_Z = VREF/R_Z from the V-to-I in fennel_ea; its
       copies bias the pull-up, the tail and Q3.
     - tc bench prints I_Z at -40 and 125 C and its change, held by the
       project row ``iz_flat`` (within 5 %) at every corner;
       ``tc-typ.txt`` (-2.97 %). The V-to-I's loop is in the loop bench
       (``vi_peak_db``: below 0 dB at every frequency, so no crossover).
   * - O3
     - high
     - The tap's share of the feedback exceeds node A's at every code.
     - Loop bench at codes 0, 16 and 31 at -40 and 125 C, printing the
       sign of the DC loop gain (the bench fails on a wrong sign) and the
       margin; ``loop-typ.txt``.
   * - O4
     - high
     - Offset below 0.1 mV systematic and 0.2 mV random (input pair area).
     - Offset bench over 40 samples at typ (``runs/mc/offset-typ-40.txt``,
       extracted): random offset 0.229 mV one sigma, -0.46 to +0.61 mV.
       The model bench's amplifier run gives the systematic offset: 53,
       47 and 71 uV at 25 C (typ, slow, fast) and up to 104 and 141 uV at
       125 C at typ and fast, so the systematic part exceeds 0.1 mV at the
       hot end by up to 41 uV; no row holds it. The trim takes out the
       25 C part, and its rise with temperature is inside the box TC
       figures of make mc (at most 14.96 ppm/C).
   * - O5
     - medium
     - PTAT gain for zero slope at VREF; trim target referred to VREF.
     - tc bench prints the slope at 25 C after trim; ``tc-typ.txt``.

2 Limits, errors and mode changes
---------------------------------

The findings on limits and mode changes are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - ID
     - Severity
     - Fix
     - Test or run, and what it showed
   * - L1
     - high
     - Every bench starts from a supply ramp from zero; AC benches seed
       their operating point from the settled end of a ramp and check it.
     - lowvdd (40 samples at the slow corner in CI), startup at every
       corner; ``lowvdd-slow.txt``, ``startup-*.txt``.
   * - L2
     - medium
     - The start-up draws and injects at most 10 nA once started: its
       strong pull-up is cut by a latch, leaving a 1:300 copy of I_Z.
     - startup bench prints ``su_inject_na`` and ``su_draw_na``, held by
       the project rows ``startup_inject`` and ``startup_draw`` at every
       corner; ``startup-fast.txt`` is the fast corner at 125 C. Drawn
       after the start: 6.3, 5.6 and 7.1 nA (typ, slow, fast); injected
       below 0.1 nA at each.
   * - L3
     - high
     - Each shifter rests at Q low with VDDD absent; bit 4's inputs and
       outputs are swapped, so the resting code is 16.
     - ``benches/vddd.sp``: VDDD held at 0 V, and VDDD rising 20 us after
       VDD, each against the code-16 VREF; project rows ``vddd_absent``
       and ``vddd_late``; ``vddd-typ.txt``.
   * - L4
     - medium
     - Last level into VTAP break-before-make, held on the amplifier's
       gate; the inner levels switch each bit's two lines together so
       their channel charge cancels (changed from the plan, see
       doc/failures.rst).
     - ``benches/codestep.sp``, code 15 to 16 while running, glitch in
       trim steps; project row ``code_step``; ``codestep-typ.txt``.
   * - L5
     - high
     - make trim refuses a reading outside the range or garbled.
     - make trim (``scripts/trim.tcl``) refuses a reading outside the
       trim range and garbled readings (empty, a unit suffix, two
       numbers, NaN, a comma decimal) with a message, a non-zero exit and
       no output file; tests in ``tests/test_trim.tcl`` with cases from
       ``tests/cases/``.

3 Budgets
---------

The findings on budgets are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - ID
     - Severity
     - Fix
     - Test or run, and what it showed
   * - B1
     - high
     - Untrimmed value within 4 % of the target at every corner and sample.
     - make mc at tt, ss and ff at 3.3 V and ss at 2.5 V, 40 samples each
       (``runs/mc/``, extracted): every sample within -1.05 to +2.05 % of
       the target at code 16 (sigma 5.43 to 5.44 mV), none outside the
       trim range. The first cut had 25 of 120 trim samples outside,
       spread mostly by Q1's area mismatch (doc/failures.rst, 14), fixed
       by the unit-instance core (C1).
   * - B2
     - medium
     - Current budget of 18 uA.
     - iq bench from a transient; ``iq-typ.txt``.
   * - B3
     - medium
     - Loop gain for 55 dB of PSRR at 1 kHz.
     - psrr bench, VDD through 10 Ohm; ``psrr-typ.txt``. The amplifier's
       DC loop gain is 45 to 53 dB (``loop-typ.txt``), below the plan's
       60 dB, yet the 1 kHz row is met at typ and fast; 100 kHz (a stretch
       row) is not. At the slow corner the row is missed (42.67 dB) for a
       headroom fault of the V-to-I (doc/failures.rst, 15); it is in
       signoff/pending.
   * - B4
     - high
     - Pull-down of at least 5 uA; margin at both temperature ends.
     - Loop bench at -40 and 125 C at every corner in CI;
       ``loop-typ.txt``.
   * - B5
     - low
     - One ngspice run for each sample's trim search; CI prints its time.
     - ``.ci/run`` prints its wall time on every run.

4 Second review
---------------

The cases of the second review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - ID
     - Severity
     - Fix
     - Test or run, and what it showed
   * - R1
     - high
     - lowvdd and startup fail a run whose settled VREF lies outside 1.14
       to 1.26 V before any supply step; lowvdd reports the absolute
       difference. Already so in the first benches.
     - ``benches/lowvdd.sp`` prints no figure (so its row fails) for a
       dead reference; ``scripts/startup_post.tcl`` exits non-zero.
   * - R2
     - high
     - The start-up releases only when the amplifier mirror NM carries a
       copy of I_Z and VREF has passed a PMOS detector.
     - ``benches/slowramp.sp``: 1 ms ramp from zero with every copy of I_Z
       off; project row ``slowramp_start`` at every corner;
       ``slowramp-*.txt``.
   * - R3
     - high
     - While the start-up is active it holds the pull-down off (MH) and
       sinks Q3's copy of I_Z (MQS), so the tap sits below node A and the
       amplifier itself asks for more VREF. The case held: a scratch DC
       sweep of the core with VREF forced (not kept) showed the tap above
       node A over a band of low VREF, widest at -40 C.
     - ``benches/slowramp.sp`` slow ramp and a brown-out (VDD to 1 V for
       100 us); project rows ``slowramp_start`` and ``brownout_restart``
       at every corner; ``slowramp-*.txt``. At the slow corner (-40 C,
       2.5 V) the start releases on the ramp at VDD 1.56 V, where the
       input pair has no headroom yet; VREF then falls to 0.04 V in the
       state of this case with the latch set, and the brown-out path (D
       low, X lifted by MWC, Y cleared) starts it again at VDD about
       2.0 V, below the 2.5 V minimum. This comes from a run of the
       bench's deck with every node saved, which is not kept.
   * - R4
     - high
     - Differential shifter inputs with a default of Q low; bit 4 takes
       inputs and outputs swapped. Already so in the first cut.
     - ``benches/vddd.sp`` with VDDD at 0 V requires the code-16 VREF;
       project row ``vddd_absent``; ``vddd-typ.txt``.

5 Review of the first cut
-------------------------

The first cut was reviewed from its netlists, runs and waveforms. Each
finding is listed in the following table with its severity, the fix and
the run that covers it. Runs named ``runs/record/`` come from ``make runs``
(``scripts/record_runs.sh``), nominal sample, with the core extracted; runs
under ``runs/mc/`` come from ``make mc``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - ID
     - Severity
     - Fix
     - Test or run, and what it showed
   * - C1
     - high
     - Q1, Q2 and Q3 as 8, 96 and 8 unit instances; branch A at eight
       times branch B's current (dVBE about 122 mV, gain from dVBE to VREF
       about 7.6); a first stage sized for 0.25 mV of offset
       (doc/architecture.rst, sections 1 and 2).
     - ``make mc`` at tt, 3.3 V, extracted core, 40 samples
       (``runs/mc/mc-tt-3.3.txt``): sigma of VREF at code 16 5.43 mV
       (0.45 %), every sample from -0.73 to +1.53 % of the target, none
       outside the trim range. The other corners are in ``runs/mc/``. The
       first cut's sigma was 50 mV.
   * - C2
     - high
     - The amplifier drives a PMOS pull-up; the sink at VREF is a
       cascoded NMOS copy of I_Z, which rises with VREF and steadies the
       node (doc/architecture.rst, section 2).
     - Project rows ``peak_fast_ramp`` (1 us and 10 us ramps,
       ``benches/peak.sp``) and ``peak_slow_ramp`` (1 ms ramp,
       ``benches/slowramp.sp``), at most 1.26 V at every corner. The
       runaway is gone: the start-up now holds the pull-up gate on a
       bounded diode. The 1 us and 10 us peak is still 1.389 V at typ after
       five recorded attempts (``runs/attempts/peak_fast_ramp-*.txt``); the
       row is in signoff/pending.
   * - C3
     - high
     - The start-up releases only when the core carries current and VDD
       has the amplifier's headroom (doc/architecture.rst, section 3).
     - ``benches/slowramp.sp`` (1 ms ramp, then a brown-out to 1.0 V):
       rows ``slowramp_start`` and ``brownout_restart`` at every corner, and
       ``slowramp_mc`` over 8 mismatch samples at the slow corner in CI.
       All 40 samples at the slow corner (``make mc-record``,
       ``runs/mc/slowramp-slow-40.txt``, extracted) started from the 1 ms
       ramp and restarted after the brown-out, at 1.2057 to 1.2257 V; their
       peak during the ramp was 1.649 to 1.677 V (row peak_slow_ramp,
       pending). A start at code 0 from the ramp fell to the zero state
       once (doc/failures.rst, section 25); the slow latch of section 7
       restarts a collapse within about 30 us of the release.
   * - C4
     - medium
     - Folded-cascode first stage with a 1800 um2 pair and degenerated,
       long mirrors, for under 0.25 mV of input offset (one sigma).
     - ``benches/offset.sp`` prints VTAP - VA of the running loop, the
       amplifier's input offset, at every corner in CI (nominal sample); over
       40 samples at typ (``runs/mc/offset-typ-40.txt``) it is 0.229 mV one
       sigma, -0.46 to +0.61 mV. ``make
       mc`` prints each sample's box
       TC after trim: at tt, 3.3 V, mean 6.71 ppm/C and worst 14.96 ppm/C
       (``runs/mc/mc-tt-3.3.txt``).
   * - C5
     - medium
     - The trim predicts each code from the reading with a step scale
       fitted to mismatch runs at the three corners, at seeds 1001 to 1016
       that the sign-off never uses (``make trim-fit``,
       ``scripts/fit_trim.tcl``). make trim, make mc and the trim and tc
       benches run the same ``trim::search_lines``.
     - The fit's worst prediction error at codes 0 and 31 is 0.090 %
       over its 48 samples (``scripts/lib/trim_table.tcl``). ``make mc`` at
       tt, 3.3 V: error after trim -0.204 to +0.197 % (sigma 0.123 %). The
       trim bench holds ``trim_accuracy`` over 40 samples at each corner in
       CI. make trim's tests feed readings of known code at both ends, just
       beyond them, and garbled ones from ``tests/cases/``.
   * - C6
     - medium
     - V-to-I kept in saturation at 2.5 V and -40 C; Q3's copy and the
       output sink cascoded.
     - psrr bench (VDD through 10 Ohm, extracted core): 79.2, 78.9 and
       61.4 dB at 1 kHz at typ, slow and fast, against 42.7 dB at the slow
       corner in the first cut; ``lowvdd_start`` over 40 samples at the slow
       corner in CI.
   * - C7
     - low
     - Trim range held by project rows ``trim_range_low`` (code 0 at
       least 3 % below code 16) and ``trim_range_high`` (code 31 at least
       3 % above) at every corner, from ``benches/range.sp``, which flips
       every shifter once.
     - ``benches/range.sp`` at the slow corner: code 0 at -4.63 % and
       code 31 at +5.03 % of code 16. The crossing runs (ss at 3.6 V and
       -40 C, sf at 3.6 V and -40 C with VDDD 1.08 V, ff at 2.5 V and 125 C,
       ss with bcs and ff with wcs passives) are in ``runs/crossings/``
       (``make crossings``): vref, range, startup and psrr pass at four of
       them (range -4.6 to -8.0 % and +5.0 to +8.7 %, psrr_1k 68.2 to
       81.2 dB). With ff devices and wcs passives (3.6 V, 125 C) the
       start-up first never released (VREF 0.947 V); since MS2 mirrors
       the replica 1000 times it starts there in 45.4 us
       (doc/failures.rst, 26), but the psrr bench finds no operating point
       in the settled state there. With ss devices and bcs passives the
       start-up draws 10.10 nA. Both are listed in signoff/pending.
   * - C8
     - low
     - The README and the datasheet state that each shifter holds its last
       code when VDDD is lost. ``benches/vddd.sp`` loads code 5 while VDDD
       rises 40 us late and then drops VDDD.
     - Project rows ``vddd_rest`` (VREF before VDDD arrives, from the
       code-16 value), ``vddd_late`` (excursion outside the band from code
       16 to code 5, in steps) and ``vddd_lost_hold`` (VREF after VDDD is
       lost, from the code-5 value), every corner. At typ: 0, 0.002 and 0 mV, and 0.36 steps.
   * - C9
     - low
     - The README's results table gives each figure over corners and
       samples, with met or missed, its run and its view.
     - README section 2.
   * - C10
     - low
     - make corners runs its twelve points in parallel, one folder and one
       process a point, with a line as each ends, and 200 us transients at
       200 ns steps.
     - ``make corners`` at tt, 3.3 V, extracted core:
       ``runs/corners/tt-3.3-ext.txt`` records its wall time.
   * - C11
     - low
     - The tc bench copies the voltage across R_nl onto a chain of its
       units and prints R_nl's current over I_Z at -40 and 125 C.
     - Project row ``rnl_current`` (at most 10 %) at every corner. tc bench at typ: -2.73 % at -40 C and -7.61 % at 125 C (the
       current runs from the string into Q3).
   * - C12
     - low
     - Benches (decks and Tcl command benches) in ``benches/``, the user's
       commands in ``scripts/``, shared procedures in ``scripts/lib/`` and
       generators in ``scripts/gen/``. The trim generator stays in Python.
     - Tree as committed.

6 Review of the changed plan
----------------------------

The changes of doc/architecture.rst were read against the specification
by a reviewer who had only those two documents, with numbers worked from
the plan's own equations and no simulation. Each finding is listed in the
following table with what the runs showed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - ID
     - Severity
     - Finding and fix
     - Test or run, and what it showed
   * - A1
     - high
     - A VBE gain of 1 + R1/R2 = 1.19 would put the zero-slope point near
       1.35 V, outside the trim range. Fix proposed: drop R2. Not made,
       because the kit's HBT model does not follow the textbook VBE(T)
       that the estimate assumed.
     - Refuted by simulation. The typical sweeps of the fit give zero
       slope at code 15.11, where VREF is 1.2054 V at 25 C
       (``scripts/lib/trim_table.tcl``), and the tc bench at typ gives a box
       TC of 5.19 ppm/C after trim.
   * - A2
     - high
     - The pair's gate capacitance at the tap (about 3 pF through
       130 kOhm of string) makes the tap's share of VREF fall with
       frequency, so the feedback changes sign near 1 MHz. Fix: CFF from
       VREF to the tap (cap_cmim 18 x 18 um) keeps the divider flat.
     - Loop bench: 70 to 84 degrees at typ, slow and fast, -40 and
       125 C, codes 0, 16 and 31, with CFF at about 0.25 pF (0.5 pF cost
       about 10 degrees).
   * - A3
     - medium
     - A large Miller capacitor holds the pull-up's gate to VREF during a
       fast ramp, so VREF follows VDD up. Fix: the start-up holds the
       pull-up gate at VDD until release.
     - Peak deck at typ: 3.06 V before the clamp, 1.389 V with it; the
       row stays pending (C2).
   * - A4
     - medium
     - 10 nA injected at the top of the string moves VREF by 8.7 mV at
       125 C; the limit must name the node. Fix: the start-up injects
       into the bias and gate lines only, and its current after release
       is held by ``startup_inject`` (at most 10 nA).
     - startup bench: at most 0.07 nA injected after settling at every
       corner.
   * - A5
     - low
     - Code 0 at +5.3 % and code 31 at -4.5 % of code 16, from the
       plan's step sizes.
     - With the first segment (rppd 2/6.2 um) the range bench read
       -3.73 and +3.94 % at the slow corner; with 2/8 um, -4.63 and
       +5.03 %.
   * - A6
     - low
     - An NMOS follower in the V-to-I has about 0.2 V left at 2.5 V, ss,
       -40 C. Fix: follower and master sized for weak inversion, and the
       copies cascoded.
     - psrr bench at the slow corner, 2.5 V, -40 C: 78.9 dB at 1 kHz;
       a scratch transient of the previous helper found every MOS of the
       V-to-I saturated there (MF with 0.36 V of VDS against 0.10 V
       needed).

7 Review of the start-up's latch change
---------------------------------------

The slow latch of doc/failures.rst, section 25, was read once by a
reviewer who had only the specification and the change (the start-up's
netlist diff and the paragraph of doc/architecture.rst, section 3). It
was a reading review with hand estimates and no simulation. The runs
named in the table were made afterwards on the schematic blocks with the
extracted core, at the nominal sample unless a mismatch set is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - ID
     - Severity
     - Finding and fix
     - Test or run, and what it showed
   * - R1
     - high
     - A collapse after Y is set is still permanent: a supply dip of
       about 0.5 V for a few us at 2.5 V, a fast step to 3.6 V, or a
       load step could take the loop to zero with Y set. No fix yet.
     - Not run: no dip bench exists. Kept in signoff/pending
       (design:restart_from_zero). The brown-out row (1 V for 100 us) is met at
       the three corners (slowramp bench).
   * - R2
     - high
     - The start-up can now re-arm itself while any sensor chatters in
       the window, and each kick can push VREF up again.
     - startup bench at typ, slow and fast: settled by 32.5, 35.9 and
       39.9 us with 8.6, 8.8 and 8.2 nA drawn at 180 to 200 us, as before
       the change. ff, 3.3 V, seed 106 re-armed once and settled at
       1.209 V by 40 us. make mc at ff, 3.3 V: 40 of 40 samples started
       (runs/mc/mc-ff-3.3.txt). The number of X's rising edges is not
       counted by any bench.
   * - R3
     - medium
     - X must now stay low against the chain's 0.1 uA for tens of us, or
       Y never sets and the chain keeps drawing.
     - The draw of 8.8 nA at slow (ss, 2.5 V, -40 C) and 8.2 nA at fast
       (ff, 3.6 V, 125 C) shows Y set and the chain off at both. ss at
       125 C was not run.
   * - R4
     - medium
     - The start-up draw and time rows are at risk if Y's copy is low by
       mismatch (minimum-width device).
     - Both rows are measured at 180 to 200 us, well after Y sets, and
       are met at the three corners. Y's set time over mismatch was not
       measured; the trim bench at fast (40 samples, each started from a
       ramp) is the mismatch run of the start.
   * - R5
     - low
     - In the zero state, MYN's leakage at 125 C may pull Y down over
       milliseconds and restart the part, a corner-dependent recovery
       that must not be relied on.
     - Not run. The datasheet states no such recovery.
   * - R6
     - medium
     - The brown-out escape is not described and the smaller MYP drain
       may weaken it.
     - brownout_restart met at typ, slow and fast after the change
       (1.2097, 1.2136 and 1.2060 V). The paragraph now states the
       escape.
   * - R7
     - low
     - The paragraph gave the wrong reason why X stays low after a
       collapse, and left out the re-arm by any sensor, the chain's draw
       in the window and the state after a late collapse.
     - Paragraph and netlist comments rewritten (doc/architecture.rst,
       section 3).

8 Review of the closed specification
------------------------------------

The findings D1 to D9 came from a reading of the netlists and reruns of
the recorded peaks, with the core extracted. The runs named in the table
were made afterwards with fennel_core, fennel_trim and fennel_ls
extracted and the amplifier and the start-up as schematics, at the
nominal sample unless a mismatch set is named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - ID
     - Severity
     - Finding and fix
     - Test or run, and what it showed
   * - D1
     - high
     - Peak of VREF on 1 us and 10 us ramps (1.48 V at typ): the
       amplifier pulls on the clamp's diode while the pull-up gate is
       held, and VREF climbs before the tap crosses node A. Three trials
       of a start-up that starts the loop through the core, with no clamp
       and no latch, were made.
     - The trials peaked at 1.65 to 3.23 V (``runs/attempts/
       peak_fast_ramp-8.txt`` to ``-10.txt``) and were not adopted.
       peak_fast_ramp stays unmet after ten attempts at 1.482 V typ, 1.385 V slow and 1.500 V fast
       (``runs/record/peak-*.txt``) and is listed in signoff/pending.
   * - D2
     - high
     - Peak on the 1 ms ramp at the slow corner (1.67 V): below about
       1.7 V of VDD the clamp of G does not hold. No new fix.
     - peak_slow_ramp stays unmet at 1.386 V typ, 1.666 V slow and 1.235 V fast
       (``runs/record/slowramp-*.txt``; 40 samples at slow in
       ``runs/mc/slowramp-slow-40.txt``), listed in signoff/pending.
   * - D3
     - high
     - A collapse after the latch Y has set was permanent. CVY (0.7 pF
       from VREF to Y) now couples a fall of VREF into Y and re-arms the
       start-up (doc/architecture.rst, section 3; doc/failures.rst,
       section 30).
     - Dip bench, project rows dip_vdd0, dip_vdd07, dip_vdd15 and
       short_vref, met at the three corners: VDD dips to 0, 0.7 and 1.5 V recover in 20.9, 14.8 and 8.5 us at typ, 23.1, 15.6 and 9.5 us at slow and 21.6, 13.0 and 9.9 us at fast, and the short of VREF in 14.4, 29.2 and 20.2 us
       (``runs/record/dip-*.txt``). A slow collapse is still not caught
       (S1 below) and stays in signoff/pending
       (design:restart_from_zero).
   * - D4
     - medium
     - The AC benches deleted the start-up's instances or added a
       keeper at VREF. They now take the whole circuit, and the seeded
       op is tried at gmin 1e-15 S with two pivot settings, then 1e-12
       and 1e-10 S (doc/failures.rst, section 33).
     - psrr bench, whole circuit: 1 kHz/100 kHz 79.8/44.8 dB at typ, 79.6/42.5 dB at slow and 61.4/50.4 dB at fast. Loop bench,
       whole circuit: phase margin 73.2 to 79.6 degrees at typ, 70.1 to 75.0 at slow and 70.1 to 78.3 at fast (``runs/record/psrr-*.txt``,
       ``loop-*.txt``); each bench's output names the op's options.
       At ff devices with wcs passives no op is the settled state; the
       psrr bench reads the rejection from a transient there
       (``runs/crossings/psrr-ff_wcs.txt``).
   * - D5
     - medium
     - The code-step bench moved all bits at one instant. The bits now
       step 0.16 ns apart, in both orders, four times the 0.158 ns from
       the earliest to the latest CODE output of the routed register at
       its slow corner (``flow/output_skew.tcl``,
       ``runs/review/register-skew.txt``).
     - code_step met at typ: 0.052 steps. At 0.5 ns a bit also 0.052
       steps and at 2 ns a bit 0.059 steps
       (``runs/review/codestep-skew.txt``); the datasheet asks that the
       code lines reach the macro within 2 ns of each other, the longest
       skew run.
   * - D6
     - low
     - The start-up drew 10.10 nA at the ss/bcs crossing.
     - Crossings rerun: the ss/bcs draw is unchanged at 10.10 nA (listed); ff devices with wcs
       passives now have a PSRR figure, 60.2/48.0 dB from the transient
       reading; sf and fs devices at 2.5 V settle in 38.9 and 37.8 us at
       -40 C and 48.2 and 48.6 us at 125 C, and ff and sf devices with wcs
       passives at 2.5 V, 125 C in 51.1 us (listed with D7) (``runs/crossings/``).
   * - D7
     - high
     - The start-up missed 50 us at 2.5 V. Project row startup_2v5 at
       2.5 V and 125 C at each corner's process.
     - make corners VIEW=ext at 2.5, 3.3 and 3.6 V for tt, ss and ff
       (``runs/corners/*-ext.txt``), with the change of D10: every point
       at 3.3 and 3.6 V meets 50 us, and at 2.5 V two of 36 points miss,
       51.5 and 52.6 us (ss, 115 and 125 C). The row startup_2v5 gives
       47.6 us at typ's process, 52.6 us at slow's and 44.2 us at fast's
       (``runs/record/startup-*.txt``). Three attempts
       (``runs/attempts/startup_2v5-*.txt``) brought every point under
       50 us (attempt 3: at most 47.8 us) but raised the peak at slow from
       1.385 to 1.659 V on fast ramps and from 1.666 to 1.772 V on the
       1 ms ramp, so none was adopted and the row is in signoff/pending.
   * - D8
     - low
     - make corners VIEW=ext stopped in a fresh clone for want of the
       extracted netlist.
     - make corners, mc, curves and model-check check their arguments,
       then draw and extract every drawn block as make prerequisites and
       simulate the three drawn cells extracted. From nothing built,
       make corners CORNER=tt VDD=2.5 VIEW=ext drew, extracted and ran in
       159 s; CORNER=nokit and VIEW=bad gave their errors with nothing
       built (tests/test_corners.tcl, tests/test_mc.tcl).
   * - D9
     - low
     - CI took 1776 to 1953 s and about 13,000 CPU-s, 56 % of it in the
       trim bench, which started each sample twice.
     - The trim bench starts once and writes the chosen code into the
       running part (doc/failures.rst, section 32), with KLU: 120 of 120
       samples within -0.203 to +0.203 %, in 2080 CPU-s at typ (before KLU
       was set) and 1461 and 1327 CPU-s at slow and fast, against about
       7300 CPU-s for the three before. Records in ``runs/review/trim-40.txt``. CPU of each bench in ``runs/cpu-times.txt``;
       On a clean clone of 2bff433, CI took 2368 s of wall time and 17,421 CPU-s (``runs/signoff/ci-local.txt``). Runs on the same design took 2397 s and 17,789 CPU-s (fe8c908), 2542 s and 18,703 CPU-s (833aa26) and 3353 s and 24,945 CPU-s (295d1ed, with only documents changed), so the machine's speed alone moves CI by a third. All are above both budgets, so this finding stays open. The longest job is the loop bench at slow, 125 C (about 13.4 min under CI's load in the run of 2bff433 and 22 min in that of 295d1ed, from their run folders' file times, against 9.5 min under make runs' load before), whose op at code 0 now needs three tries (doc/failures.rst, section 37). The three startup_3v3 runs add about 300 CPU-s. Benches that did not change took 20 to 90 % more CPU time in this session's make runs, which ran beside the design runs, than in the earlier records (``runs/cpu-times.txt``), so part of the rise is the machine's load.
   * - D10
     - medium
     - Slow devices at 125 C settled past 50 us up to about 3.4 V (50.7 us at
       3.3 V): the clamp's diode lost RG's current while XB rose. XCXB
       cut from 0.6 to 0.3 pF. Row startup_3v3.
     - startup_3v3 met, 42.3/47.5/38.3 us (``runs/record/startup-*.txt``,
       ``runs/review/startup-vdd-ss125.txt``).
   * - D11
     - low
     - Phase margin stated for 10 pF; the bench's MIM load follows the
       capacitor corner. The 2 ns code-step dip came from the earlier trim
       tree. Load stated, dip withdrawn.
     - 2 ns skew: 0.059 steps (``runs/review/codestep-skew.txt``;
       doc/failures.rst, 38, 39).

9 Review of the re-arm change
-----------------------------

The paragraph on CVY in doc/architecture.rst, section 3, was read once by
a reviewer who had only the specification and that paragraph, with hand
estimates and no simulation. The collapse bench (``benches/collapse.sp``,
no row) was written for the findings. It pulls VREF to 0 V through
10 Ohm at falls of 1.2 V in 1, 4, 12, 60 and 600 us, shorts VREF for
50 ns to 3 us and takes VDD to 0 V for 100 ns to 2 us with 100 ns edges,
and reads the recovery to 0.1 % within 95 us and the peak of each event
(``runs/record/collapse-*.txt``).

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - ID
     - Severity
     - Finding and fix
     - Test or run, and what it showed
   * - S1
     - high
     - The catch depends on Y's net drop against MWO's threshold, so a
       collapse of some tens to hundreds of mV/us may not be caught.
     - Caught at typ for falls in 1 and 4 us, not in 12 and 60 us; at
       slow only in 1 us; at fast at every rate tried (the restart after
       the 60 us fall peaked at 3.44 V). A collapse slower
       than 1.2 V in 4 us at typ, or in 1 us at slow, stays at zero
       until a brown-out resets Y. Listed in signoff/pending
       (design:restart_from_zero).
   * - S2
     - high
     - Margin of the coupled step against the PMOS threshold at ss,
       -40 C, and partial collapses.
     - At slow the 4 us fall is not caught, which is the margin the
       finding named. Partial collapses and mismatch were not run.
   * - S3
     - high
     - A slow collapse, or a brown-out of a given depth, edge and hold,
       is not covered as a matrix.
     - The dip rows cover 0, 0.7 and 1.5 V for 5 us with 1 us edges, the
       collapse bench the rates above. The matrix was not run.
   * - S4
     - high
     - 1 ms and 10 ms ramps at ss, -40 C over mismatch, an early release
       and a collapse after Y sets.
     - slowramp_mc (8 samples in CI) and 40 samples at slow
       (``runs/mc/slowramp-slow-40.txt``) start on the 1 ms ramp. The
       10 ms ramp was not run.
   * - S5
     - medium
     - With CVY, Y's delay grows (37 nA into about 1.15 pF) and CVY
       carries about 22 nA into VREF while Y rises.
     - Y sets 85 us after the start of the ramp at typ, 71 us at slow and
       85 us at fast, 56 us after the release at typ (collapse bench).
       The startup rows are judged after that.
   * - S6
     - medium
     - A short pull of VREF can re-arm the start-up, and the peak on the
       restart is not bounded.
     - Shorts of 50 ns to 3 us restart the part in 11 to 45 us at the
       three corners, with peaks up to 2.19 V at typ and 2.41 V at slow
       after a 50 ns short, the same fault as the peak rows (D1).
   * - S7
     - medium
     - A positive excursion of VREF (ESD) couples through CVY into Y,
       which MYP and the clamp of Y's well absorb.
     - Not run.
   * - S8
     - low
     - Leakage at 125 C on Y and X.
     - startup_draw met at fast (125 C) and at ss, 2.5 V, 125 C
       (7.0 nA); Y stays set (collapse bench at fast). No leakage sweep.
   * - S9
     - medium
     - Sense margin of the node-A NMOS over temperature.
     - Not run apart from the startup and dip rows at -40 and 125 C.
   * - S10
     - low
     - VDD ripple reaches VREF through CVY via Y.
     - The whole-circuit psrr bench includes it (D4).
   * - S11
     - low
     - Code steps couple into Y through VREF.
     - code_step met with skewed bits (D5).
   * - S12
     - medium
     - Very short VDD dips of 2 us and less can kick a running VREF.
     - Dips to 0 V of 100 ns to 2 us restart the part in 11 to 25 us at
       the three corners, with peaks up to 1.82 V (typ, 2 us dip).

10 Not checked yet
------------------

The following points are open.

* A collapse of VREF slower than 1.2 V in 4 us at typ (1 us at slow)
  after the start-up's latch has set is left only through the brown-out
  path (S1); it is listed in signoff/pending.
* The peak VREF during the start is 1.39 to 1.50 V on 1 us and 10 us
  ramps and up to 1.67 V on a 1 ms ramp at the slow corner, and up to
  2.4 V on a restart after a short of VREF, above the project's 1.26 V
  (C2, D1, S6); both peak rows are in signoff/pending.
* The start at 2.5 V settles in up to 52.6 us, with slow devices at
  125 C (D7, startup_2v5 in signoff/pending).
* A 10 ms ramp, a brown-out matrix and the start-up's nodes over
  mismatch (S2 to S4) were not run.
* The model does not cover the start-up, the level shifters without
  VDDD or the headroom at low VDD; its output resistance is set from the
  loop's crossover, not identified by the bench.
* The forced-VREF sweep of R3 and the core study of doc/failures.rst,
  section 16, were scratch runs with ideal elements; they are not kept,
  and no figure of a row comes from them.
