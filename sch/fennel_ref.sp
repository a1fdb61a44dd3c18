* ----------------------------------------------------------------------------
* fennel_ref.sp  Bandgap reference macro, top level
* ----------------------------------------------------------------------------
* The leaf cells come from their own files: fennel_core, fennel_trim,
* fennel_ls, fennel_ea and fennel_startup.

.subckt fennel_ref VDD VSS VDDD VREF CODE0 CODE1 CODE2 CODE3 CODE4

* ----------------------------------------------------------------------------
* Code level shifters
* ----------------------------------------------------------------------------
* Each shifter rests at Q low with VDDD absent. Bits 0 to 3 pass only Q
* to the trim, which makes both gate lines of a bit from it. Bit 4 takes
* its inputs and outputs swapped, so the resting code is 16 (10000).
XLS0   CODE0  an0  CODE0  an0    c0   cb0  VDDD VDD VSS  fennel_ls
XLS1   CODE1  an1  CODE1  an1    c1   cb1  VDDD VDD VSS  fennel_ls
XLS2   CODE2  an2  CODE2  an2    c2   cb2  VDDD VDD VSS  fennel_ls
XLS3   CODE3  an3  CODE3  an3    c3   cb3  VDDD VDD VSS  fennel_ls
XLS4   CODE4  an4  an4    CODE4  cb4  c4   VDDD VDD VSS  fennel_ls

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------
XTRIM  STOP SBOT VTAP c0 c1 c2 c3 c4 cb4 VDD VSS                  fennel_trim
XCORE  VREF VA STOP SBOT IQ3 VSS                                  fennel_core
XEA    VDD VSS VA VTAP VREF IQ3 PB NB G GF                        fennel_ea
XSU    VDD VSS VA VREF PB NB G IQ3 GF                             fennel_startup

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
* tap and node A run from the resistor array to the amplifier pair
CW_VTAP  VTAP  VSS  25f
CW_VA    VA    VSS  25f
CW_C0    c0    VSS  10f
CW_C1    c1    VSS  10f
CW_C2    c2    VSS  10f
CW_C3    c3    VSS  10f
CW_C4    c4    VSS  10f
CW_CB4   cb4   VSS  10f

.ends fennel_ref
