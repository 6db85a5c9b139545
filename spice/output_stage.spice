* ==============================================================================
* output_stage.spice: class-AB output stage with feedback bias control
* ==============================================================================
* ibo sources 2.5 uA from the bias and iset 0.8 uA from the trim reference.
* xp and xn are the summing circuit's output branch, ap and an its mirror
* branch.

.subckt output_stage vdda vssa xp xn ap an out ibo iset lp

* mode inverter
xmib  lpb   lp    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static pin, minimum size
xmip  lpb   lp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Output devices and sense copies
* ------------------------------------------------------------------------------
xmpo  out   xp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=140.8 l=0.8 ad=40.83 as=40.83 pd=282.18 ps=282.18  $ 1 mA within 0.25 V of VDDA at sf_hot, L = 0.8 for the gain at ff_hot
xmno  out   xn    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=56.32 l=0.8 ad=16.33 as=16.33 pd=113.22 ps=113.22  $ 1 mA within 0.25 V of VSSA at fs_hot
xmps  isp   xp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=7.04 l=0.8 ad=2.042 as=2.042 pd=15.06  ps=15.06   $ 1/20
xmns  vn    xn    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2.816 l=0.8 ad=0.817 as=0.817 pd=6.21  ps=6.21    $ 1/20

* ------------------------------------------------------------------------------
* Sense currents and set point as VDDA-referred gate voltages
* ------------------------------------------------------------------------------
xmdn  vn    vn    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ about 2 uA at 0.5 uA/um, moderate inversion like the selector gates
xmdm  isp   isp   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58    $ same density as the ibo units
xmmm  vp    isp   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 1:1 copy of the PMOS sense current
xmdp  vp    vp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ as xmdn, so both sense gates match
xmdr  vr    vr    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ as xmdn, the set point sits at the quiescent sense current

* The set point is 1.1 uA from the temperature-flat trim reference and
* 0.73 uA from the bias. A flat set point alone left gm2 behind the input gm
* at ff_hot and cost the phase margin there, and the bias alone gave 1.9 times
* the tt quiescent current. In low-power mode each share is halved, the
* trim-reference share by a second diode and the bias share by doubling its
* copy of a quarter of ibo.
xmsd  iset  iset  vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ one trim-reference unit, 0.8 uA
xmsd2 iset  iset  sd2   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=2   ad=0.29  as=0.29  pd=2.58   ps=2.58    $ second diode in low-power mode, which halves the trim-reference share
xmsl2 sd2   lp    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58   ps=4.58    $ open in normal mode, so the set point is as without it
xmsr1 vr    iset  vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1.4  l=2   ad=0.406 as=0.406 pd=3.38   ps=3.38
xmsr2 vr    ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=2   ad=0.168 as=0.168 pd=1.74   ps=1.74
xmsr4 vr    ibo   sr4   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=0.58 l=2   ad=0.168 as=0.168 pd=1.74   ps=1.74    $ on in low-power mode, where ibo is a quarter
xmsl4 sr4   lp    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5 ad=0.58  as=0.58  pd=4.58   ps=4.58

* ------------------------------------------------------------------------------
* Minimum selector and control amplifier
* ------------------------------------------------------------------------------
* The smaller sense current gives the higher gate, which takes the selector
* half of the tail, so the loop holds the smaller of push and pull. The
* reference half is two units against the two selector gates, which puts the
* quiescent current at about 20 times the set point. While one device drives,
* the other stays near 0.85 of its quiescent current.
xmsp  o     vp    tl    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ one unit per selector gate, L = 2 for a low offset of the set point
xmsn  o     vn    tl    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xmra  r     vr    tl    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ two units against the two selector gates
xmrb  r     vr    tl    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xmla  r     r     vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ mirror load at 1.25 uA
xmlb  o     r     vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58
xmt   tl    ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 2.5 uA
xcco  o     vdda  sky130_fd_pr__cap_mim_m3_1 w=32 l=32                                                 $ 2 pF, monotone recovery after a set-point step (0.5 pF rang by 27 %)

* Both gate stacks carry the control current, so the loop moves both
* floating gates. With the PMOS gate fixed, a branch current above the
* floating PMOS share held xp down and the PMOS output at 150 uA.
xmc   vgn   o     vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=2   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 1.4 to 4 uA of control current over the corners
xmanr vgn   vgn   gs    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1.2  l=1   ad=0.348 as=0.348 pd=2.98   ps=2.98    $ floating NMOS at 1/8
xmnr  gs    gs    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2.816 l=0.8 ad=0.817 as=0.817 pd=6.21  ps=6.21    $ output NMOS at 1/20
xmcs  vgp   gs    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2.816 l=0.8 ad=0.817 as=0.817 pd=6.21  ps=6.21    $ 1:1 of the NMOS stack foot into the PMOS stack
xmpr  gsp   gsp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=7.04 l=0.8 ad=2.042 as=2.042 pd=15.06  ps=15.06   $ output PMOS at 1/20
xmapr vgp   vgp   gsp   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=15   l=1   ad=4.35  as=4.35  pd=30.58  ps=30.58   $ floating PMOS at 1/2, a small share of the smallest branch current

* stage reference
xmnd  ibo   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 2.5 uA, the density of every ibo copy

* ------------------------------------------------------------------------------
* Floating class-AB control, output branch and mirror branch
* ------------------------------------------------------------------------------
* The mirror branch carries the same floating pair, so both bottom cascodes
* and both top cascodes see alike drain voltages.
xmap  xn    vgp   xp    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=30   l=1   ad=8.7   as=8.7   pd=60.58  ps=60.58    $ floating PMOS, W/L 30 carries its share of 10 to 65 uA within 1.5 V of gate
xman  xp    vgn   xn    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58    $ floating NMOS, W/L 10 with body effect at the same currents
xmap2 an    vgp   ap    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=30   l=1   ad=8.7   as=8.7   pd=60.58  ps=60.58    $ as the output branch, so both branches see alike drains
xman2 ap    vgn   an    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58

* ------------------------------------------------------------------------------
* Miller compensation from both gates
* ------------------------------------------------------------------------------
* The two branches act as one of 2.5 pF with Rz/2 while xp and xn move
* together. In low-power mode 15 % of each capacitor is taken off and Rz
* triples, which keeps the UGF above 1.5 MHz with the input gm at about
* 0.4 of its normal value and the phase margin above 55 deg at ff_hot.
xrzp  xp    zp1   vssa  sky130_fd_pr__res_high_po w=1 l=44.3                                         $ 15 kOhm with its switch, left-half-plane zero near 1.5 times the UGF at ff_hot
xrzpl zp1   zp    vssa  sky130_fd_pr__res_high_po w=1 l=90                                           $ added in low-power mode, where gm2 is about half, three times Rz for the phase margin with the smaller Cc
xmzp  zp1   lp    zp    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ PMOS, since xp sits near 1.85 V at ss_cold and 3.0 V, 0.24 kOhm at tt
xccp  zp    out   sky130_fd_pr__cap_mim_m3_1 w=22.96 l=22.96                                          $ 1.06 pF in both modes
xccpl cp    out   sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65                                            $ 0.19 pF more in normal mode, 1.25 pF for a UGF of 5 MHz at tt
xmcp  cp    lp    zp    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ its zero with 0.19 pF lies above 1 GHz
xmgp  cp    lp    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58   $ holds the idle plate, so the output cannot pump it past a rail
xrzn  xn    zn1   vssa  sky130_fd_pr__res_high_po w=1 l=44.3
xrznl zn1   zn    vssa  sky130_fd_pr__res_high_po w=1 l=90
xmzn  zn1   lpb   zn    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ xn idles about 0.7 V above VSSA
xccn  zn    out   sky130_fd_pr__cap_mim_m3_1 w=22.96 l=22.96
xccnl cn    out   sky130_fd_pr__cap_mim_m3_1 w=9.65 l=9.65
xmcn  cn    lpb   zn    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=5  l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmgn  cn    lp    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 ad=0.29 as=0.29 pd=2.58  ps=2.58

* wire estimates
cw1   xp    vssa  20f
cw2   xn    vssa  20f
cw3   out   vssa  40f
cw4   o     vssa  5f
cw5   vgn   vssa  5f
cw6   vgp   vssa  5f
.ends output_stage
