===========================================
fennel-ref 1.2 V trimmed bandgap reference
===========================================

1 Description
=============

fennel-ref is a curvature-corrected bandgap reference for IHP SG13G2. It
gives about 1.2 V from a 2.5 to 3.6 V supply over -40 to 125 °C, drives
10 pF, and is trimmed once at 25 °C through a 5-bit code from the 1.2 V
logic domain. The core is a Kuijk loop of diode-connected npn13G2 units
(8 units of Q1 against 96 of Q2, branch A at eight times branch B's
current). A third diode, Q3, carries a flat current I_Z = VREF/R_Z, and
the resistor R_nl between Q3 and the PTAT string adds the T·ln T term that
cancels the curvature of VBE. The trim tap moves the PTAT gain, so the
one reading at 25 °C sets both the voltage and the slope.

The macro is a hard block. Its core, trim tree and level shifters are
drawn (section 8) and signed off extracted. The trim register fennel_trimreg is delivered as synthesisable
RTL for the chip's logic domain. A Verilog-A model (`model/fennel_ref.va`)
serves system simulation.

Every figure in this datasheet names the run that made it and its view:
*extracted* means the three drawn cells (core, trim tree and level
shifters) extracted with the amplifier and the start-up as schematics,
*core extracted* means a record made before the trim tree and the level
shifters were drawn, with only the core extracted, and *model* means the
Verilog-A model. The sign-off corners are
typ (tt, 3.3 V, 27 °C), slow (ss, 2.5 V, -40 °C, wcs passives) and fast
(ff, 3.6 V, 125 °C, bcs passives).

2 Block diagram
===============

The macro contains five leaf cells, as shown below. The trim register
sits outside the macro in the VDDD domain.

::

              VDDD domain   |                  VDD domain
  +---------------+         |  +------------+        +----------------+ VTAP
  | fennel_trimreg| CODE    |  | fennel_ls  | C, CB  | fennel_trim    |-----+
  | 5-bit, reset  |---------+->|   (x5)     |------->| 32-tap string  |     |
  | to code 16    |         |  +------------+        +----------------+     v
  +---------------+         |  +----------------+  VA               +-----------+
                            |  | fennel_core    |------------------>| fennel_ea |--+--> VREF
                            |  | Q1 x8, Q2 x96, |<------------------| amplifier,|  |
                            |  | Q3 x8, R_nl,   |   I_Z into Q3     | pull-up,  |  |
                            |  | string, R1, R2 |                   | V-to-I    |  |
                            |  +----------------+                   +-----------+  |
                            |                     fennel_startup <-----------------+

3 Pins
======

The pins of the macro are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Type
     - Range
     - Function
   * - VDD
     - supply
     - 2.5 to 3.6 V
     - analog supply
   * - VSS
     - ground
     - 0 V
     - analog ground and substrate
   * - VDDD
     - supply
     - 1.08 to 1.32 V
     - level of the code inputs
   * - VREF
     - output
     - about 1.2 V
     - reference output, for 10 pF plus a gate load
   * - CODE0 to CODE4
     - input
     - 0 or VDDD
     - trim code, CODE4 the most significant bit

The pins of the trim register are given in the following table. It runs
from VDDD with the kit's standard cells.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - CLK
     - input
     - tester clock, 10 MHz (100 ns period)
   * - RST_N
     - input
     - asynchronous reset, active low, sets CODE to 16
   * - LD
     - input
     - load enable, TRIM is taken at the rising edge of CLK while LD is high
   * - TRIM[4:0]
     - input
     - code to load
   * - CODE[4:0]
     - output
     - to CODE4 to CODE0 of the macro

4 Electrical characteristics
============================

The characteristics over the three sign-off corners and, where stated,
over 40 fixed-seed mismatch samples a corner are given in the following
table. Conditions are 10 pF on VREF and the code after trim unless the
table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 24 22 9 9 9 9 18

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run, view
   * - VREF at code 16, untrimmed
     - 25 °C, 40 samples at each of tt 3.3 V, ss 3.3 V, ss 2.5 V, ff 3.3 V
     - 1.1928
     - 1.2097
     - 1.2301
     - V
     - runs/mc/, core extracted
   * - Spread of VREF at code 16
     - one sigma, each of those sets
     - 5.43
     -
     - 5.44
     - mV
     - runs/mc/, core extracted
   * - VREF after trim
     - 25 °C, the same 160 samples
     - 1.2029
     - 1.2054
     - 1.2078
     - V
     - runs/mc/, core extracted
   * - Error after trim
     - from the 1.205390 V target, the same samples
     - -0.204
     -
     - +0.203
     - %
     - runs/mc/, core extracted
   * - Error after trim
     - 10000 parts a corner (tt 3.3 V, ss 2.5 V, ff 3.6 V)
     - -0.218
     -
     - +0.207
     - %
     - runs/model/, model
   * - Box TC after trim
     - -40 to 125 °C, 3.3 V, nominal part at each corner
     - 3.28
     - 5.19
     - 5.19
     - ppm/°C
     - ``runs/record/tc-*.txt``, extracted
   * - Box TC after trim
     - -40 to 125 °C, 3.3 V, 160 samples
     - 3.18
     - 6.2
     - 14.96
     - ppm/°C
     - runs/mc/, core extracted
   * - Trim step
     - code 15 to 16, typ
     -
     - 4.85
     -
     - mV
     - runs/record/codestep-typ.txt, extracted
   * - Trim range, code 0
     - from code 16, three corners
     - -7.99
     - -5.99
     - -4.63
     - %
     - ``runs/record/range-*.txt``, extracted
   * - Trim range, code 31
     - from code 16, three corners
     - +5.03
     - +6.53
     - +8.73
     - %
     - ``runs/record/range-*.txt``, extracted
   * - Line regulation
     - 2.5 to 3.6 V, 25 °C, tt / ss / ff devices
     - 15.5
     - 47.3
     - 118.2
     - µV/V
     - ``runs/record/noise-*.txt``, extracted
   * - PSRR at 1 kHz
     - VDD through 10 Ω, three corners
     - 61.4
     - 79.8
     -
     - dB
     - ``runs/record/psrr-*.txt``, extracted
   * - PSRR at 100 kHz
     - the same
     - 42.5
     - 44.8
     -
     - dB
     - ``runs/record/psrr-*.txt``, extracted
   * - Supply current
     - typ, 3.3 V, 27 °C
     -
     - 27.5
     - 33 (limit)
     - µA
     - runs/record/iq-typ.txt, extracted
   * - Phase margin
     - -40 and 125 °C, codes 0, 16, 31, three corners; load: the 10 pF
       MIM capacitor, which follows the capacitor corner (0.9 times at
       fast, 1.1 times at slow), and the 0.2 pF gate
     - 70.1
     - 73.2
     -
     - °
     - ``runs/record/loop-*.txt``, extracted
   * - Start-up time
     - 10 µs ramp, to 0.1 %, three corners
     -
     - 32.0
     - 40.7
     - µs
     - ``runs/record/startup-*.txt``, extracted
   * - Start-up time at 2.5 V
     - 10 µs ramp, to 0.1 %, 125 °C, tt, ss and ff
     -
     - 47.6
     - 52.6
     - µs
     - ``runs/record/startup-*.txt``, extracted
   * - Start-up time at 3.3 V
     - 10 µs ramp, to 0.1 %, 125 °C, tt, ss and ff
     -
     - 42.3
     - 47.5
     - µs
     - ``runs/record/startup-*.txt``, extracted
   * - Start-up current after settling
     - three corners
     -
     - 8.6
     - 8.8
     - nA
     - ``runs/record/startup-*.txt``, extracted
   * - Peak VREF during the start
     - 1 µs and 10 µs ramps, three corners
     - 1.385
     - 1.482
     - 1.500
     - V
     - ``runs/record/peak-*.txt``, extracted
   * - Peak VREF during the start
     - 1 ms ramp, three corners
     - 1.235
     - 1.386
     - 1.666
     - V
     - ``runs/record/slowramp-*.txt``, extracted
   * - Amplifier input offset
     - one sigma, 40 samples, typ
     -
     - 0.229
     -
     - mV
     - runs/mc/offset-typ-40.txt, core extracted
   * - Load
     - on VREF
     -
     - 10
     -
     - pF
     -

5 Trim
======

The trim target is **1.205390 V** at 25 °C. It is the voltage at which the
typical core's slope over -40 to 125 °C is zero, taken from the typical
sweeps of the fit (`scripts/lib/trim_table.tcl`, written by
`make trim-fit`).

A tester trims each part with one reading:

1. Power the part at 3.3 V and 25 °C. With RST_N low the register holds
   code 16, which is also the code of the level shifters while VDDD is
   absent.
2. Read VREF after at least 200 µs.
3. Give the reading to the trim procedure (`make trim VREF25=1.2134`).
   It prints the code and the expected trimmed VREF. It predicts the
   part's VREF at each code from the one reading, with steps scaled by
   the part's own PTAT share, fitted from mismatch runs at all three
   corners (worst prediction error 0.090 %). A reading outside the trim
   range, or one that is not a plain number in volts, is refused.
4. Load the code: TRIM set, LD high for one rising edge of CLK.

The five code lines must reach the macro within 2 ns of each other. A
step of the code from 15 to 16 with the bits 0.16 or 0.5 ns apart moves
VREF by 0.052 of a step outside the band between the two codes at typ
(``runs/record/codestep-typ.txt`` and ``runs/review/codestep-skew.txt``,
extracted). The register's own outputs leave within 0.16 ns of each
other at its slow corner (``runs/review/register-skew.txt``).

A code step is about 4.85 mV (0.40 %) at the middle of the range. The range
is -5.95 % to +6.48 % of the code-16 value at typ (`runs/curves/vref_code-typ.txt`,
extracted), and at least -4.6 % and +5.0 % at every corner and crossing.

The spread before and after trim from `make mc` is shown below
(`doc/mc_spread.png`, extracted).

.. image:: mc_spread.png

VREF against code at typ is shown below (`doc/vref_code.png`, extracted).

.. image:: vref_code.png

VREF against temperature after trim at the three corners is shown below
(`doc/vref_temp.png`, extracted).

.. image:: vref_temp.png

6 Start-up, supplies and load
=============================

The start-up needs no enable. It releases once node A of the core
conducts, VREF has passed a detector and the supply has the amplifier's
headroom, and then draws less than 10 nA. If the loop falls back to zero
before the start-up's latch has set (about 55 µs after the release), the
start-up runs again. After that, a fast fall of VREF re-arms it through
CVY: a short of VREF, a fall of 1.2 V within 4 µs at typ (1 µs at slow)
and a dip of VDD to 0 V of 100 ns or more restart the part. A slower
collapse with the latch set stays at zero until VDD falls far enough to
reset the latch (a dip to 1 V for 100 µs does). At 3.3 and 3.6 V the
start settles within 50 µs at every temperature from -40 to 125 °C with
tt, ss and ff devices (``runs/corners/``, extracted). Slow devices at
125 °C are the slowest case. They settle in 49.1 µs at 3.0 V and 47.5 µs
at 3.3 V, but in 52.6 µs at 2.5 V, and at 2.5 V they exceed 50 µs from
about 115 °C (``runs/review/startup-vdd-ss125.txt``, extracted). The
peak VREF during the start and on a restart exceeds 1.26 V, so the next
stage must tolerate VREF up to VDD for a few microseconds after power-up
or a restart.

The recovery after supply dips and shorts of VREF is given in the
following table, as the time for VREF to come back within 0.1 % of its
settled value after the end of the event.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 8 16

   * - Event
     - typ
     - slow
     - fast
     - Unit
     - Run, view
   * - VDD to 0 V for 5 µs, 1 µs edges
     - 20.2
     - 21.8
     - 20.4
     - µs
     - ``runs/record/dip-*.txt``, extracted
   * - VDD to 0.7 V for 5 µs
     - 14.9
     - 15.2
     - 12.6
     - µs
     - ``runs/record/dip-*.txt``, extracted
   * - VDD to 1.5 V for 5 µs
     - 8.5
     - 9.5
     - 9.2
     - µs
     - ``runs/record/dip-*.txt``, extracted
   * - VREF shorted through 10 Ω for 10 µs
     - 15.5
     - 28.5
     - 17.8
     - µs
     - ``runs/record/dip-*.txt``, extracted

With VDDD absent at power-up, every level shifter rests so that the code
is 16. When VDDD is lost after a code was loaded, each shifter holds its
last state, so the trimmed code is kept until VDD itself goes. When VDDD
then returns, the register must be reset and loaded again, because its
state is lost with VDDD.

VREF on 1 µs, 10 µs and 1 ms supply ramps at typ is shown below
(`doc/startup.png`, extracted). The same three starts at slow and fast
are tabulated in ``runs/curves/startup-slow-*.txt`` and
``runs/curves/startup-fast-*.txt`` (extracted). On the 10 µs ramp the
part settles in 32.0, 40.7 and 36.7 µs (``runs/record/startup-*.txt``)
and peaks at 1.482, 1.384 and 1.499 V (``runs/record/peak-*.txt``) at
typ, slow and fast.

.. image:: startup.png

The supply rejection at the three corners is shown below
(`doc/psrr.png`, extracted), and the loop gain and phase at -40 and
125 °C below it (`doc/loop.png`, extracted).

.. image:: psrr.png

.. image:: loop.png

7 Noise
=======

The output noise comes from ngspice's .noise analysis of the running
state at typ, code 16, with the poly resistors checked to make their
thermal noise (`benches/noise_bench.tcl`, the rppd ratio to 4kTR is
printed as rppd_noise_ratio). It is an estimate: the kit's flicker noise
parameters set the 0.1 to 10 Hz figure.

The noise figures are given in the following table, at code 16 with
10 pF on VREF.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 12 18

   * - Parameter
     - typ
     - slow
     - fast
     - Unit
     - Run, view
   * - Output noise density at 1 kHz
     - 536
     - 475
     - 649
     - nV/√Hz
     - ``runs/record/noise-*.txt``, extracted
   * - Output noise, 0.1 to 10 Hz
     - 20.4
     - 16.9
     - 25.9
     - µV rms
     - ``runs/record/noise-*.txt``, extracted

The noise is high for a reference of this voltage because the core runs
at a few microamperes with megaohm resistors, and the PTAT gain of about
7.6 multiplies the noise of the ΔVBE pair and of the amplifier's input.
An ADC that needs less should filter VREF.

8 Layout
========

Three of the five leaf cells are drawn, each by its own Magic script under
``layout/`` and each DRC- and LVS-clean in its own sign-off configuration.
Every macro bench simulates the three extracted. The drawn cells are given
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 46

   * - Cell
     - Script
     - Area
     - Layout
   * - fennel_core
     - ``layout/fennel_core.tcl``
     - 23529 µm² (174.9 × 134.53 µm)
     - npn array in common centroid inside a ring of dummies, every ratio
       resistor an interleaved rppd unit
   * - fennel_trim
     - ``layout/fennel_trim.tcl``
     - 3896.7 µm² (84.4 × 46.17 µm)
     - 33 rppd units of one size in one row with dummy ends, the switch
       tree in a regular array on the same pitch, gate lines kept off the
       tap and node wires behind VSS shields
   * - fennel_ls
     - ``layout/fennel_ls.tcl``
     - 184.65 µm² (18.3 × 10.09 µm)
     - one level shifter, placed five times by the macro

The amplifier and the start-up are schematics with estimated wire loads.
The drawn core is shown below (``doc/layout.png``).

.. image:: layout.png

9 Behavioural model
===================

model/fennel_ref.va gives VREF from the core's own equations: a VBE law
of the unit npn13G2 with its slope and curvature, the ΔVBE of the 8 and
96 unit arrays scaled by the tap's gain at the applied code, the R_nl
term of Q3, the amplifier's offset, and the supply's effect through the
offset and Q3's current. Each code bit is decoded from its voltage with a
smooth step, and VREF settles into its load through the output
resistance. The parameters come from block runs at the corner (the unit
npn, the arrays, the resistors, the trim segment and the amplifier), never
from a run of the whole macro and never from committed numbers.

The model against the transistors over -40 to 125 °C at codes 0, 16 and
31 (none used by the fit) is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure
     - typ
     - slow
     - fast
     - Run
   * - Largest difference in VREF
     - 0.19
     - 0.22
     - 0.16
     - model bench (signoff), mV

The model does not model the start-up, the level shifters' rest and hold
without VDDD, or the headroom at low VDD.
