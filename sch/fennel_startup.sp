* ----------------------------------------------------------------------------
* fennel_startup.sp  Start-up for the core and the I_Z loop
* ----------------------------------------------------------------------------
* While X is high, MKL kicks the V-to-I through GF, the pull-up gate G
* is held on a bounded diode so VREF rises at a limited current, and MQS
* sinks Q3's copy of I_Z. Q3's current would otherwise run up the string while Q1 and Q2 are
* still off, lift the tap above node A and make the amplifier pull VREF down.
*
* X falls once node A sits at a conducting VBE (MS1), VREF is past the
* detector MSP (MS3) and a replica of the amplifier's tail and input device
* carries current (MS2), so VDD has the headroom that the input stage needs. The strong pull-up MW1-MW4 is then cut
* by the latch node Y, which a weak copy of I_Z lifts some 55 us later, so a
* collapse in that time restarts. Then only MWC (1:600 of
* I_Z) and the replica stay on. CY holds Y low while VDD rises from zero or
* after a brown-out.

.subckt fennel_startup VDD VSS VA VREF PB NB G IQ3 GF

* ----------------------------------------------------------------------------
* Pull-up of X
* ----------------------------------------------------------------------------
XMW1   xw_1  VSS   VDD   VDD  sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; long chain, about 0.1 uA
XMW2   xw_2  VSS   xw_1  VDD  sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMW3   xw_3  VSS   xw_2  VDD  sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMW4   xw_4  VSS   xw_3  VDD  sg13_hv_pmos w=0.3u l=50u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMWO   X     Y     xw_4  VDD  sg13_hv_pmos w=1u   l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; enable, off once Y is high

* 1:600 copy of the I_Z unit (w=8u l=4u): three l=30u in series at w=0.3u
XMWC1  xc_1  PB    VDD   VDD  sg13_hv_pmos w=0.3u l=30u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; a few nA after start
XMWC2  xc_2  PB    xc_1  VDD  sg13_hv_pmos w=0.3u l=30u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMWC3  X     PB    xc_2  VDD  sg13_hv_pmos w=0.3u l=30u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u

* X moves in tens of ns, not single ns, so the release is no step for the loop
XCX    X     VSS   cap_cmim w=6u l=6u                                                              ; about 55 fF

* ----------------------------------------------------------------------------
* Enable latch Y
* ----------------------------------------------------------------------------
XMYP   Y     PB    VDD   VDD  sg13_hv_pmos w=0.3u l=4u  ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; 1:27 of I_Z, about 37 nA, lifts Y slowly
XMYN   Y     X     VSS   VSS  sg13_hv_nmos w=4u   l=1u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; beats MYP while X is high
XCY    Y     VSS   cap_cmim w=20u l=15u                                                            ; about 0.45 pF, Y low at power-up; with CVY, Y sets some 55 us after the release

* A collapse of VREF after Y has set would leave X's only pull-up, MWC, at
* zero with I_Z. CVY couples the fall of VREF into Y (0.6 of it), so Y drops
* below MWO's threshold, the chain lifts X and MYN resets the latch.
XCVY   Y     VREF  cap_cmim w=22u l=22u                                                            ; about 0.7 pF

* ----------------------------------------------------------------------------
* Sense, core conducting and input stage headroom
* ----------------------------------------------------------------------------
* MRP has the input pair's current density and its gate at node A, fed by a
* 1:600 copy of the tail unit. D rises only once VDD clears VA plus the
* pair's VSG, and MS2 mirrors the replica current 1000 times into the
* pull-down of X.
XMRT1  rt_1  PB    VDD   VDD  sg13_hv_pmos w=0.3u l=30u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; 1:600 of a tail unit
XMRT2  rt_2  PB    rt_1  VDD  sg13_hv_pmos w=0.3u l=30u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMRT3  rt_3  PB    rt_2  VDD  sg13_hv_pmos w=0.3u l=30u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMRP   D     VA    rt_3  rt_3 sg13_hv_pmos w=0.5u l=6u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; pair density at 1.7 nA
XMDN   D     D     VSS   VSS  sg13_hv_nmos w=0.3u l=10u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMS2   xs_1  D     VSS   VSS  sg13_hv_nmos w=30u  l=1u  ng=3 as=6.8p  ad=6.8p  ps=42u   pd=42u    ; 1000 times MDN, beats the chain at ff, 3.6 V
XMS1   xs_2  VA    xs_1  VSS  sg13_hv_nmos w=20u  l=1u  ng=1 as=6.8p  ad=6.8p  ps=40.7u pd=40.7u  ; on once Q1 conducts, VA 0.45 V at 125 C

* VREF detector: the core also balances with VA = VTAP near VREF 0.6 V at
* a tenth of its current, where VA alone cannot tell. MSP conducts once
* VREF passes its threshold (near 0.77 V at -40 C, 0.61 V at 125 C) and
* beats MCL, about 3 nA from NB, so V rises and MS3 closes.
XMSP   V     VSS   VREF  VREF sg13_hv_pmos w=0.3u l=20u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; long, trips a little above |Vtp|
XMCL1  V     NB    xl_1  VSS  sg13_hv_nmos w=0.3u l=90u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; about 3 nA, eight in series
XMCL2  xl_1  NB    xl_2  VSS  sg13_hv_nmos w=0.3u l=90u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCL3  xl_2  NB    xl_3  VSS  sg13_hv_nmos w=0.3u l=90u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCL4  xl_3  NB    xl_4  VSS  sg13_hv_nmos w=0.3u l=90u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCL5  xl_4  NB    xl_5  VSS  sg13_hv_nmos w=0.3u l=90u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCL6  xl_5  NB    xl_6  VSS  sg13_hv_nmos w=0.3u l=90u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCL7  xl_6  NB    xl_7  VSS  sg13_hv_nmos w=0.3u l=90u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCL8  xl_7  NB    VSS   VSS  sg13_hv_nmos w=0.3u l=90u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMS3   X     V     xs_2  VSS  sg13_hv_nmos w=4u   l=1u  ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; on once V is up

* ----------------------------------------------------------------------------
* Kick, bounded pull-up and steal, while X is high
* ----------------------------------------------------------------------------
* XB rises over about 2.5 us after the release, so the clamp hands G to the
* amplifier gradually; a sharp release let the amplifier slew G on a
* large error and VREF ring down into the zero state at -40 C, code 0.
* The rise must not be slower, because MGR takes RG's current out of MGD
* as soon as X falls, and while MGS still holds G on that unfed diode the
* pull-up is nearly off (slow devices at 125 C then settle past 50 us).
* A faster rise raises the peak at -40 C.
* G is held on the diode MGD, so the pull-up MPU mirrors MGD's current (8:1)
* instead of running open while the amplifier has no bias. RG sets that
* current from VDD, 7 to 12 uA of pull-up from 2.5 to 3.6 V, about what
* the core alone takes near 1.2 V, so VREF cannot run far past its value.
* The kick feeds the V-to-I's replica node GF, not PB: MF then carries
* about as much as MD, so I_Z starts near VREF/R_Z plus the kick, and the
* bias lines cannot run to several times their share as a pull on PB made
* them do.
XMKS   gk_1  XB    VDD   VDD  sg13_hv_pmos w=1u   l=1u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; on while X is high
XMKL   GF    VSS   gk_1  VDD  sg13_hv_pmos w=0.3u l=100u ng=1 as=0.1p  ad=0.1p  ps=1.28u pd=1.28u ; kick, about 0.5 uA
XMXN   XB    X     VSS   VSS  sg13_hv_nmos w=1u   l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; X inverted
XMXP   XB    X     VDD   VDD  sg13_hv_pmos w=0.3u l=40u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u  ; slow rise, see XCXB
XCXB   XB    VSS   cap_cmim w=14u l=14u                                                            ; about 0.3 pF
XMGS   G     XB    gd    VDD  sg13_hv_pmos w=2u   l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; clamp switch
XMGD   gd    gd    VDD   VDD  sg13_hv_pmos w=10u  l=4u  ng=1 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u  ; 1:8 of MPU
XMGR   gd    X     gr_1  VSS  sg13_hv_nmos w=1u   l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; enable
XRG_1  gr_1  gr_2  VSS   rppd w=0.5u l=580u                                                      ; 1.8 MOhm
XRG_2  gr_2  gr_3  VSS   rppd w=0.5u l=580u
XRG_3  gr_3  gr_4  VSS   rppd w=0.5u l=580u
XRG_4  gr_4  gr_5  VSS   rppd w=0.5u l=580u
XRG_5  gr_5  gr_6  VSS   rppd w=0.5u l=580u
XRG_6  gr_6  VSS   VSS   rppd w=0.5u l=580u

* The steal ends once Q1 conducts (Z falls), before the release, so R_nl
* stops pulling the string down while G is still held.
XMZP1  z_1   XB    VDD   VDD  sg13_hv_pmos w=0.3u l=1u  ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; on while X is high
XMZP2  Z     VSS   z_1   VDD  sg13_hv_pmos w=0.3u l=40u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u   ; about 0.1 uA
XMZN   Z     VA    VSS   VSS  sg13_hv_nmos w=2u   l=1u  ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; low once Q1 conducts
XMQS   IQ3   X     qs_1  VSS  sg13_hv_nmos w=1u   l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; Q3's current to ground
XMQS2  qs_1  Z     VSS   VSS  sg13_hv_nmos w=1u   l=1u  ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends fennel_startup
