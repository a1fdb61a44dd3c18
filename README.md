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

The rows of the specification and the project's own are held by
`signoff run signoff/fennel_ref.toml` at the typical, slow and fast
corners, with the core extracted and the other blocks as schematics; what
is still open is in `signoff/pending`. The mismatch records of make mc
are under `runs/mc/`, and each design review finding names its run in
`doc/design_review.rst`.

## 3 Commands

The user's commands are make targets over Tcl scripts in `scripts/`.

    make corners CORNER=ss VDD=2.5 VIEW=ext   temperature sweep, -40 to 125 C, VREF, box TC and IDD
    make mc CORNER=ss VDD=2.5 SEED=7          40 mismatch samples, trimmed; spread before and after, box TC
    make trim VREF25=1.2134                   trim code and expected VREF from one reading at 25 C
    make layout                               core GDS into build/, with the project's own rule check
    make test                                 Tcl tests, the layout, then signoff run on both configurations
    make trim-fit                             code table, target and step fit into scripts/lib/trim_table.tcl
    make runs | crossings | mc-record         the recorded runs under runs/

make trim refuses a reading outside the trim range, or one that is not a
plain number in volts, with a message and a non-zero exit, and writes no
file. make model-check is not built yet and says so.

The project needs ngspice, Tcl 8.6 with tcllib, Magic, KLayout with its
Python module (`$PYTHON_EXE`), the IHP SG13G2 PDK under `PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a run whose last line is
SIGNOFF PASS is signed off. `.ci/run` installs the Debian packages that it
uses and calls `make test`.

## 4 Documents

- `doc/architecture.rst` holds the design as built and each change from
  the first plan.
- `doc/design_review.rst` holds the review findings and the bench or run
  that covers each.
- `doc/failures.rst` holds each design failure met, with its cause and fix.
