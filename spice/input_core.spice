* ==============================================================================
* input_core.spice: constant-gm input pairs and summing circuit
* ==============================================================================
* ibn sources 10 uA into the NMOS reference, ibp sinks 10 uA from the PMOS
* reference. The NMOS pair and its switch sit in one isolated p-well (deep
* n-well) with the body at their common source. sna, snb, spa and spb are the
* degenerated pair sources, where the trim DACs inject.

.subckt input_core vdda vssa inp inn x ibn ibp refn refp vcn vcp dn3 dp3
+ sna snb spa spb fpa fpb fna fnb

* ------------------------------------------------------------------------------
* Local references
* ------------------------------------------------------------------------------
xmnr  ibn   ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1.25 uA/um, Vdsat ~ 0.15 V for every NMOS source
xmpr  ibp   ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 0.25 uA/um at L = 2, Vdsat ~ 0.15 V for every PMOS source

* ------------------------------------------------------------------------------
* NMOS pair, switch and tail (isolated p-well at sn)
* ------------------------------------------------------------------------------
xmn1  fpb   inp   sna   sn    sky130_fd_pr__nfet_g5v0d10v5 w=28  l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58  $ pair, gm/ID ~ 10 at I_T/2, L = 2 for matching
xmn2  fpa   inn   snb   sn    sky130_fd_pr__nfet_g5v0d10v5 w=28  l=2 ad=8.12 as=8.12 pd=56.58 ps=56.58
xrna  sna   sn    vssa  sky130_fd_pr__res_high_po w=1 l=8   $ degeneration, flattens the handover peak
xrnb  snb   sn    vssa  sky130_fd_pr__res_high_po w=1 l=8
xmsn  dp3   refn  sn    sn    sky130_fd_pr__nfet_g5v0d10v5 w=56  l=2 ad=16.24 as=16.24 pd=112.58 ps=112.58  $ switch, twice a pair device
xmtn  sn    ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ tail I_T = 10 uA
xmdn  dn3   dn3   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1:3 mirror, unit at I_T
xmn3a sn    dn3   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn3b sn    dn3   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn3c sn    dn3   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ------------------------------------------------------------------------------
* PMOS pair, switch and tail (n-well at sp)
* ------------------------------------------------------------------------------
xmp1  fnb   inp   spa   sp    sky130_fd_pr__pfet_g5v0d10v5 w=50  l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58  $ pair, gm matched to the NMOS pair
xmp2  fna   inn   spb   sp    sky130_fd_pr__pfet_g5v0d10v5 w=50  l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xrpa  spa   sp    vssa  sky130_fd_pr__res_high_po w=1 l=8  $ degeneration, equal to the NMOS side
xrpb  spb   sp    vssa  sky130_fd_pr__res_high_po w=1 l=8
xmsp  dn3   refp  sp    sp    sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29   as=29   pd=200.58 ps=200.58  $ switch, twice a pair device
xmtp  sp    ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ tail I_T = 10 uA
xmdp  dp3   dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 1:3 mirror, unit at I_T
xmp3a sp    dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp3b sp    dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmp3c sp    dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* ------------------------------------------------------------------------------
* Summing circuit
* ------------------------------------------------------------------------------
xmfa  fna   gf    sfa   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=24  l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58  $ 30 uA = 2 I_T + 10 uA
xmfb  fnb   gf    sfb   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=24  l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58
xrfa  sfa   vssa  vssa  sky130_fd_pr__res_high_po w=1 l=9    $ 0.12 V of degeneration, halves the fold mismatch
xrfb  sfb   vssa  vssa  sky130_fd_pr__res_high_po w=1 l=9
xmpf  gf    ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 10 uA fold reference
xmnf  gf    gf    sgf   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1/3 of a fold source
xrnf  sgf   vssa  vssa  sky130_fd_pr__res_high_po w=1 l=27   $ 3 times the fold degeneration
xmca  a     vcn   fna   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ cascode, 0.2 V Vdsat at 30 uA
xmcb  x     vcn   fnb   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmta  fpa   a     vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ 10 to 50 uA over the common mode at tt, 0.2 V Vdsat
xmtb  fpb   a     vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
xmtca a     vcp   fpa   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=30  l=1 ad=8.7  as=8.7  pd=60.58 ps=60.58  $ cascode, keeps x and a apart from the fold nodes
xmtcb x     vcp   fpb   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=30  l=1 ad=8.7  as=8.7  pd=60.58 ps=60.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cw1   sn    vssa  20f
cw2   sp    vssa  20f
cw3   fpa   vssa  15f
cw4   fpb   vssa  15f
cw5   fna   vssa  15f
cw6   fnb   vssa  15f
cw7   a     vssa  10f
cw8   x     vssa  15f
cw9   dn3   vssa  10f
cw10  dp3   vssa  10f
cw18  inp   vssa  10f
cw19  inn   vssa  10f
cw20  gf    vssa  10f

* well junctions, as capacitance
cj1   sn    vdda  250f
cj2   sp    vssa  200f
.ends input_core
