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

Every analog block is transistors from the kit. The core (fennel_core),
the trim tree (fennel_trim) and the level shifter (fennel_ls) are drawn,
each by its own Magic script, and every bench of the macro simulates the
three extracted. The trim register fennel_trimreg (`rtl/`) runs in the 1.2 V
logic domain and goes through the kit's stock OpenROAD flow (`flow/`). A
Verilog-A model (`model/fennel_ref.va`) takes its parameters from block
runs at each corner. The datasheet is `doc/datasheet.rst`.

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

An integrator places the macro from its xschem symbol
`sch/fennel_ref.sym`, whose pins follow this table, beside the SPICE top
`sch/fennel_ref.sp`.

With VDDD absent at power-up, every level shifter rests so that the code
is 16. When VDDD is lost after the code was loaded, each shifter holds its
last state, so the trimmed code is kept until VDD itself goes.

The leaf cells are listed in the following table. Each is a SPICE
subcircuit under `sch/`. fennel_core and fennel_trim are regular arrays
typed out by `scripts/gen/gen_core.tcl` and `scripts/gen/gen_trim.py`; the
others are hand-written.

| Cell | Contents |
|---|---|
| fennel_core | Q1, Q2 and Q3 units, R_A, the fixed string, R_nl, R1 and R2, all of one rppd unit; drawn in `layout/fennel_core.tcl` (23529 µm²) |
| fennel_trim | 31-segment rppd tap string and five-level tree of sg13_hv switches with their gate line drivers; drawn in `layout/fennel_trim.tcl` (3896.7 µm²) |
| fennel_ls | VDDD-to-VDD level shifter with differential inputs, resting at Q low when VDDD is absent; drawn in `layout/fennel_ls.tcl` (184.65 µm²) |
| fennel_ea | PMOS pair into a folded cascode, PMOS pull-up and cascoded NMOS sink, the V-to-I for I_Z and its copies |
| fennel_startup | bounded pull-up, kick and steal until Q1 conducts, VREF is up and VDD has the amplifier's headroom, then a few nA; re-armed when VREF falls fast (CVY into the latch) |

The trim register fennel_trimreg (`rtl/fennel_trimreg.sv`) holds CODE in
the VDDD domain. RST_N low sets it asynchronously to 16, and TRIM is
loaded at a rising edge of CLK while LD is high. The tester clock is
10 MHz; its 100 ns period is stated once, in `flow/fennel_trimreg.sdc`,
with a 5 % derate for the flow's slow and fast corners.

The drawn core is shown below (`doc/layout.png`, from `layout/plot_core.py`).

![fennel_core layout](doc/layout.png)

## 2 Results

The figures below come from the recorded runs under `runs/` and from one
clean-clone `.ci/run` of commit 2bff433 (2368 s of wall time and 17,421 CPU-s on 8 cores, above the 30-minute and 9,000 CPU-s budgets),
whose output is `runs/signoff/ci-local.txt` and whose table is
`runs/signoff/fennel_ref-table.md`. Every macro bench simulates
fennel_core, fennel_trim and fennel_ls extracted and the amplifier and
the start-up as schematics, at the three sign-off
corners (typ: tt, 3.3 V, 27 °C; slow: ss, 2.5 V, -40 °C, wcs passives;
fast: ff, 3.6 V, 125 °C, bcs passives). Rows with samples ran fixed-seed
mismatch. `runs/record/` holds one run of each bench at each corner
(`make runs`), `runs/mc/` the mismatch sets (`make mc-record`),
`runs/crossings/` the corners between the sign-off corners (`make
crossings`), `runs/curves/` the datasheet's curves (`make curves`) and
`runs/model/` the model's records. Rows still open are in
`signoff/pending`, which CI prints.

The binding rows and their figures are given in the following table.

| Row | Limit | Figure over corners and samples | Run | Status |
|---|---|---|---|---|
| vref_typical, vref_corners | 1.17 to 1.23 V typ, 1.14 to 1.26 V | 1.2097 typ, 1.2136 slow, 1.2060 fast | record, CI | met |
| tc_box, 3.3 V, after trim | at most 30 ppm/°C | 5.19 typ, 4.54 slow, 3.28 fast | record | met |
| trim_accuracy, 40 samples a corner, 25 °C | within ±0.3 % | 120 of 120 from -0.203 to +0.203 % | runs/review/trim-40.txt, CI | met |
| lowvdd_start, 40 samples, slow | at most 2 mV | at most 0.023 mV | CI | met |
| psrr_1k, whole circuit | at least 55 dB | 79.8 typ, 79.6 slow, 61.4 fast | record | met |
| phase_margin, -40 and 125 °C, codes 0, 16, 31, whole circuit; load: the 10 pF MIM capacitor, which follows the capacitor corner (0.9 times at fast, 1.1 times at slow), and the 0.2 pF gate | at least 50° | 73.2 to 79.6 typ, 70.1 to 75.0 slow, 70.1 to 78.3 fast | record | met |
| startup, 10 µs ramp | at most 50 µs | 32.0 typ, 40.7 slow, 36.7 fast | record | met |
| supply_current, typ | at most 33 µA | 27.5 µA | record | met |
| model_match | at most 1 mV | 0.16 to 0.22 mV over the three corners | CI | met |
| logic_bench, logic_reset | 0 failures, 0 unknowns | 0 of 35 checks failed, 0 unknowns | CI | met |
| flow_routing, flow_setup, flow_hold | 0, at least 0 ns | 0 violations; worst slack 59.5 ns setup and 0.187 ns hold over the slow and fast corners | CI | met |
| psrr_100k (stretch) | at least 40 dB | 44.8 typ, 42.5 slow, 50.5 fast | record | met |
| tc_typical (stretch) | at most 15 ppm/°C | 5.19 | record | met |

The project's own rows are given in the following table.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| register_macro: register in Icarus driving the transistor macro | at most 0.5 step | 0 steps at typ, slow and fast | CI | met |
| q3_supply: Q3's current per volt of VDD | within ±4545 ppm/V | 903 to 937 ppm/V | CI | met |
| peak_fast_ramp, 1 µs and 10 µs ramps | at most 1.26 V | 1.482 typ, 1.385 slow, 1.500 fast | record | missed, pending |
| peak_slow_ramp, 1 ms ramp | at most 1.26 V | 1.386 typ, 1.666 slow, 1.235 fast | record | missed, pending |
| startup_2v5, 10 µs ramp to 2.5 V, 125 °C | at most 50 µs | 47.6 typ, 52.6 slow, 44.2 fast | record | missed at slow, pending |
| startup_3v3, 10 µs ramp to 3.3 V, 125 °C | at most 50 µs | 42.3 typ, 47.5 slow, 38.3 fast | record | met |
| dip_vdd0, dip_vdd07, dip_vdd15: VDD to 0, 0.7, 1.5 V for 5 µs | at most 100 µs to 0.1 % | 8.5 to 21.8 µs | record | met |
| short_vref: VREF shorted through 10 Ω for 10 µs | at most 100 µs to 0.1 % | 15.5 typ, 28.5 slow, 17.8 fast | record | met |
| slowramp_start, brownout_restart | 1.14 to 1.26 V | 1.2060 to 1.2136 V | record | met |
| slowramp_mc, 8 samples, slow | 1.14 to 1.26 V | 1.2047 to 1.2224 V; all 40 in runs/mc: 1.2044 to 1.2267 V | CI, record | met |
| startup_inject, startup_draw | at most 10 nA | at most 0.072 and 8.82 nA | record | met |
| trim_range_low, trim_range_high | at most -3 %, at least +3 % | -4.63 to -7.99 %, +5.03 to +8.73 % | record | met |
| vddd_absent, vddd_rest, vddd_lost_hold | at most 1 mV | at most 0.009 mV | CI | met |
| vddd_late, code_step (bits 0.16 ns apart, both orders) | at most one step | at most 0.80 and 0.052 steps | record, CI | met |
| iz_flat | within ±5 % | -2.87 to -2.95 % | record | met |
| rnl_current | at most 10 % of I_Z | at most 7.78 % | record | met |

make mc at 25 °C, extracted core, seeds 101 to 140, is summarised in the
following table (`runs/mc/`).

| Corner | Sigma at code 16 | Error after trim | Worst box TC after trim | Not started |
|---|---|---|---|---|
| tt, 3.3 V | 5.43 mV | -0.204 to +0.197 % | 14.96 ppm/°C | 0 |
| ss, 3.3 V | 5.44 mV | -0.165 to +0.191 % | 12.06 ppm/°C | 0 |
| ff, 3.3 V | 5.43 mV | -0.182 to +0.203 % | 12.66 ppm/°C | 0 |
| ss, 2.5 V | 5.44 mV | -0.164 to +0.192 % | 12.05 ppm/°C | 0 |

make model-trim trims 10000 parts a corner on the model, each part drawn
from block runs with mismatch (`runs/model/`). Every part trims within
-0.218 to +0.207 % (tt 3.3 V, ss 2.5 V, ff 3.6 V), and the worst box TC
after trim is 22.5 ppm/°C; these figures come from the model, which has
no start-up.

The mismatch records in `runs/mc/` were made before the start-up's
XB capacitor was cut to 0.3 pF (`doc/failures.rst`, section 36) and were
not rerun. The capacitor does not enter the settled state, and CI runs
the trim, low-supply and slow-ramp sample rows on the present design.

The user's make targets took from 11 s (make layout) and 104 to 134 s
(make corners with the drawn blocks extracted) to 1197 s (make runs) and
3128 s (make mc-record, six sets, recorded with the core alone extracted)
on 8 cores; each target's wall time is in `runs/make-times.txt`, and the
CPU time of each recorded bench run in `runs/cpu-times.txt`
(`scripts/cpu_times.sh`).

## 3 Commands

The user's commands are make targets over Tcl scripts in `scripts/`.

    make corners CORNER=ss VDD=2.5 VIEW=ext   temperature sweep, -40 to 125 C, VREF, box TC and IDD
    make mc CORNER=ss VDD=2.5 SEED=7          40 mismatch samples, trimmed; spread before and after, box TC
    make trim VREF25=1.2134                   trim code and expected VREF from one reading at 25 C
    make layout                               core GDS into build/, with the project's own rule check
    make extract                              extracted netlists of the drawn blocks into build/extracted/
    make test                                 Tcl tests, the layout, then signoff run on both configurations
    make trim-fit                             code table, target and step fit into scripts/lib/trim_table.tcl
    make runs | crossings | mc-record         the recorded runs under runs/
    make curves WORKERS=8                     curve tables of the datasheet into runs/curves/, drawn blocks extracted
    make datasheet                            datasheet PNGs in doc/ from runs/curves/, runs/mc/ and the core GDS
    make model-check CORNER=tt                model parameters from block runs, model and transistors side by side
    make model-trim CORNER=tt VDD=3.3         trim of 10000 parts drawn from block mismatch runs, on the model
    make flow                                 trim register through the stock OpenROAD flow, slack and violations

make trim refuses a reading outside the trim range, or one that is not a
plain number in volts, with a message and a non-zero exit, and writes no
file. make corners, make mc, make model-check, make model-trim and make
curves refuse an unknown corner or a garbled argument the same way, and
change nothing. With VIEW=ext, and always for make curves, the accepted
arguments are followed by a fresh drawing and extraction of every drawn
block (make extract), and the simulations take those netlists in place of
the blocks' schematics.

The project needs ngspice (with d_cosim), Tcl 8.6 with tcllib, Magic,
KLayout with its Python module (`$PYTHON_EXE`), Icarus Verilog, OpenVAF,
Yosys and OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, the IHP
SG13G2 PDK under `PDK_ROOT`, and `signoff`, the project's sign-off
command. make datasheet also needs
gnuplot with the pngcairo terminal (Debian package gnuplot-nox). Only a
run whose last line is SIGNOFF PASS is signed off. `.ci/run` installs the
Debian packages that it uses and calls `make test`.

## 4 Documents

- `doc/datasheet.rst` is the datasheet, with its plots in `doc/`.
- `doc/architecture.rst` holds the design as built and each change from
  the first plan.
- `doc/design_review.rst` holds the review findings and the bench or run
  that covers each.
- `doc/failures.rst` holds each design failure met, with its cause and fix.
