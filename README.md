# fennel-ref

fennel-ref is a curvature-corrected bandgap reference of about 1.2 V for
IHP SG13G2. It is a hard macro with a 5-bit production trim, placed beside
the LDO and ADC of an automotive power-management chip, and runs from
2.5 to 3.6 V over -40 to 125 °C. The core is a Kuijk loop of
diode-connected npn13G2 units at an emitter ratio of 1 to 12 (8 units of
Q1 against 96 of Q2, branch A at eight times branch B's current). A third
diode, Q3 (8 units), carries a flat current I_Z = VREF/R_Z, and R_nl
between Q3 and the PTAT string adds the T·lnT term that cancels the
curvature of VBE. A trim tap moves the PTAT gain over about ±5 % in 32
steps, so a one-point trim at 25 °C also restores the slope.

Every analog block is transistors from the kit. The core (fennel_core) is
drawn by a Magic script and every bench of the macro simulates it
extracted. The trim register, the behavioural model and the datasheet are
not built yet and are listed in `signoff/pending`.

## 1 Block diagram

The macro is built from five leaf cells and the top, as shown below.

```
             VDDD domain    |                   VDD domain
                            |  +------------+ C, CB  +----------------+ VTAP
 CODE[4:0] -----------------+->| fennel_ls  |------->| fennel_trim    |------+
                            |  |    (x5)    |        | 32-tap string  |      |
                            |  +------------+        | 5-level tree   |      v
                            |                        +----------------+  +-----------+
                            |  +----------------+  VA                    | fennel_ea |--+--> VREF
                            |  | fennel_core    |----------------------->| folded    |  |
                            |  | Q1 (x8), Q2    |<-----------------------| cascode,  |  |
                            |  | (x96), Q3 (x8),|   I_Z copy into Q3     | PMOS pull-|  |
                            |  | R_A, R_nl,     |<-----------------------| up, V-to-I|  |
                            |  | string, R1, R2 |              ^         +-----------+  |
                            |  +----------------+              | PB, NB, G, GF          |
                            |                         fennel_startup <------------------+
```

The ports of the top subcircuit fennel_ref are given in the following table.

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 2.5 to 3.6 V | analog supply |
| VSS | ground | 0 V | analog and substrate ground |
| VDDD | supply | 1.08 to 1.32 V | level of the code inputs |
| VREF | output | about 1.2 V | reference, for 10 pF and a 0.2 pF gate |
| CODE0 to CODE4 | input | VDDD levels | trim code |

With VDDD absent at power-up, every level shifter rests so that the code
is 16. When VDDD is lost after the code was loaded, each shifter holds its
last state, so the trimmed code is kept until VDD itself goes.

The leaf cells are listed in the following table. Each is a SPICE
subcircuit under `sch/`. fennel_core and fennel_trim are regular arrays
typed out by `scripts/gen/gen_core.tcl` and `scripts/gen/gen_trim.py`; the
others are hand-written.

| Cell | Contents |
|---|---|
| fennel_core | Q1, Q2 and Q3 units, R_A, the fixed string, R_nl, R1 and R2, all of one rppd unit; drawn in `layout/fennel_core.tcl` |
| fennel_trim | 31-segment rppd tap string and five-level tree of sg13_hv switches with their gate line drivers |
| fennel_ls | VDDD-to-VDD level shifter with differential inputs, resting at Q low when VDDD is absent |
| fennel_ea | PMOS pair into a folded cascode, PMOS pull-up and cascoded NMOS sink, the V-to-I for I_Z and its copies |
| fennel_startup | bounded pull-up, kick and steal until Q1 conducts, VREF is up and VDD has the amplifier's headroom, then a few nA |

The drawn core is shown below (`doc/layout.png`, from `layout/plot_core.py`).

![fennel_core layout](doc/layout.png)

## 2 Results

The figures below come from one `signoff run signoff/fennel_ref.toml` on
a clean clone of this tree (`.ci/run`), with fennel_core extracted and the
other blocks as schematics, over the three corners (typ: tt, 3.3 V, 27 C;
slow: ss, 2.5 V, -40 C, wcs passives; fast: ff, 3.6 V, 125 C, bcs
passives). Rows with samples ran fixed-seed mismatch. The make mc figures
are from `runs/mc/`. signoff's own table of the run is
`runs/signoff/fennel_ref-table.md` and its output `runs/signoff/ci-local.txt`
(3471 s of wall time on 8 cores, shared part of the time with make mc);
rows still open are in `signoff/pending`.

The binding rows and their figures are given in the following table.

| Row | Limit | Figure over corners and samples | Status |
|---|---|---|---|
| vref_typical, vref_corners | 1.17 to 1.23 V typ, 1.14 to 1.26 V | 1.2097 typ, 1.2136 slow, 1.2060 fast | met |
| tc_box, 3.3 V, after trim | at most 30 ppm/°C | 5.19 typ, 4.54 slow, 3.28 fast | met |
| trim_accuracy, 40 samples a corner, 25 °C | within ±0.3 % | 119 of 120 from -0.209 to +0.200 %; one fast sample did not start | missed, pending |
| lowvdd_start, 40 samples, slow | at most 2 mV | at most 0.022 mV | met (the run asked for as_printed, since added) |
| psrr_1k | at least 55 dB | 79.1 typ, 78.9 slow, 61.4 fast | met |
| phase_margin, -40 and 125 °C, codes 0, 16, 31 | at least 50° | 68.9 to 78.7° (slow at 125 °C: 74.4°, from a later run of the bench alone) | met |
| startup, 10 µs ramp | at most 50 µs | 32.5 typ, 36.1 slow, 39.5 fast | met |
| supply_current, typ | at most 33 µA | 27.5 µA | met |
| psrr_100k (stretch) | at least 40 dB | 43.2 typ, 41.2 slow, 47.6 fast | met |
| tc_typical (stretch) | at most 15 ppm/°C | 5.19 | met |

The project's own rows are given in the following table.

| Row | Limit | Figure | Status |
|---|---|---|---|
| peak_fast_ramp, 1 µs and 10 µs ramps | at most 1.26 V | 1.377 typ, 2.008 slow, 1.406 fast | missed, pending |
| peak_slow_ramp, 1 ms ramp | at most 1.26 V | 1.386 typ, 1.667 slow, 1.234 fast | missed, pending |
| slowramp_start, brownout_restart | 1.14 to 1.26 V | 1.2060 to 1.2136 V | met |
| slowramp_mc, 8 samples, slow | 1.14 to 1.26 V | 1.2107 to 1.2141 V | met |
| startup_inject, startup_draw | at most 10 nA | at most 0.072 and 8.82 nA | met |
| trim_range_low, trim_range_high | at most -3 %, at least +3 % | -4.63 to -7.99 %, +5.03 to +8.73 % | met |
| vddd_absent, vddd_rest, vddd_lost_hold | at most 1 mV | at most 0.010 mV | met |
| vddd_late, code_step | at most one step | at most 0.86 and 0.074 steps | met |
| iz_flat | within ±5 % | -2.87 to -2.95 % | met |
| rnl_current | at most 10 % of I_Z | at most 7.78 % | met |

make mc at 25 °C, extracted core, seeds 101 to 140, is summarised in the
following table.

| Corner | Sigma at code 16 | Error after trim | Worst box TC after trim | Not started |
|---|---|---|---|---|
| tt, 3.3 V | 5.43 mV | -0.204 to +0.197 % | 14.96 ppm/°C | 0 |
| ss, 3.3 V | 5.44 mV | -0.165 to +0.191 % | 12.06 ppm/°C | 0 |
| ff, 3.3 V | 5.50 mV (35 started) | -0.182 to +0.203 % | 12.66 ppm/°C | 5 |
| ss, 2.5 V | 5.44 mV | -0.164 to +0.192 % | 12.05 ppm/°C | 0 |

## 3 Commands

The user's commands are make targets over Tcl scripts in `scripts/`.

    make corners CORNER=ss VDD=2.5 VIEW=ext   temperature sweep, -40 to 125 C, VREF, box TC and IDD
    make mc CORNER=ss VDD=2.5 SEED=7          40 mismatch samples, trimmed; spread before and after, box TC
    make trim VREF25=1.2134                   trim code and expected VREF from one reading at 25 C
    make layout                               core GDS into build/, with the project's own rule check
    make test                                 Tcl tests, the layout, then signoff run on both configurations
    make trim-fit                             code table, target and step fit into scripts/lib/trim_table.tcl
    make runs | crossings | mc-record         the recorded runs under runs/
    make curves WORKERS=8                     curve tables of the datasheet into runs/curves/, extracted core
    make datasheet                            datasheet PNGs in doc/ from runs/curves/, runs/mc/ and the core GDS

make trim refuses a reading outside the trim range, or one that is not a
plain number in volts, with a message and a non-zero exit, and writes no
file. make model-check is not built yet and says so.

The project needs ngspice, Tcl 8.6 with tcllib, Magic, KLayout with its
Python module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command. make datasheet also needs
gnuplot with the pngcairo terminal (Debian package gnuplot-nox). Only a
run whose last line is SIGNOFF PASS is signed off. `.ci/run` installs the
Debian packages that it uses and calls `make test`.

## 4 Documents

- `doc/architecture.rst` holds the design as built and each change from
  the first plan.
- `doc/design_review.rst` holds the review findings and the bench or run
  that covers each.
- `doc/failures.rst` holds each design failure met, with its cause and fix.
