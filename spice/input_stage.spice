* ==============================================================================
* input_stage.spice: constant-gm rail-to-rail input and summing stage
* ==============================================================================
* ibn sources 10 uA into the NMOS reference, ibp sinks 10 uA from the PMOS
* reference. The NMOS pair and its switch sit in one isolated p-well (deep
* n-well) with the body at their common source.

.subckt input_stage vdda vssa inp inn x fpa fpb fna fnb ibn ibp itrimn itrimp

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
* Switch references
* ------------------------------------------------------------------------------
xmrn1 refn  ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=2 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 2.5 uA
xmrn2 refn  refn  rns   rns   sky130_fd_pr__nfet_g5v0d10v5 w=14  l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ switch replica at I_T density
xrrn  rns   vssa  vssa  sky130_fd_pr__res_high_po w=0.35 l=100   $ sets the tail headroom, tracks Vdsat
xmrp1 refp  ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2.5 uA
xmrp2 refp  refp  rps   rps   sky130_fd_pr__pfet_g5v0d10v5 w=25  l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ switch replica at I_T density
xrrp  rps   vdda  vssa  sky130_fd_pr__res_high_po w=0.35 l=100  $ sets the tail headroom, tracks Vdsat

* ------------------------------------------------------------------------------
* Supply guard
* ------------------------------------------------------------------------------
* Below the trip point the PMOS-pair switch gate is pulled to vdda, so the
* two 1:3 mirrors never form a loop during a supply ramp.
xmg1  g1    g1    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=25  l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ |Vgs| replica
xmg2  g1    g1    g2    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=14  l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ Vgs replica
xrg   g2    vssa  vssa  sky130_fd_pr__res_high_po w=1 l=300   $ trip margin above Vgs,n + |Vgs,p|
xmg3  gd    g1    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=25  l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ copies the string current
xmg4  gd    ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2.5 uA threshold
xmg5  refp  gd    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ overrides the 2.5 uA reference sink

* cross inhibit
* A copy of the NMOS-switch current lifts refp as well, so the PMOS switch
* stays off whenever the NMOS switch conducts. This breaks the loop through
* the two 1:3 mirrors at any supply, because a latched state can otherwise
* outlive the guard once the folds saturate.
xmi   refp  dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 1:1 of the switch current, four times the refp sink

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

* cascode bias
* Each stack holds the fold node about 1.2 (top) and 1.8 (bottom) overdrives
* from its rail, so the margins follow the overdrive over temperature.
xmvn1 vcn   ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 5 uA
xmvn2 vcn   vcn   nvb   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1.7 l=1 ad=0.49 as=0.49 pd=3.98 ps=3.98  $ cascode replica at 30 uA density
xmvn3 nvb   vcn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4 ad=0.35 as=0.35 pd=2.98 ps=2.98  $ 1/7 of a fold source density, triode
xmvp1 vcp   ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 5 uA
xmvp2 vcp   vcp   pvb   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=3   l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ cascode replica at 50 uA density
xmvp3 pvb   vcp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ 1/8 of the top density, triode

* ------------------------------------------------------------------------------
* Trim references, 1/8 replicas of each pair's current
* ------------------------------------------------------------------------------
xmqn1 rn    ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=8 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ I_T / 8, L = 8 so the DAC gain matches to ~2 %
xmqn2 rn    dn3   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=12  l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 3/8 of the NMOS 1:3 input
xmqn3 rn    dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=26  l=8 ad=7.54 as=7.54 pd=52.58 ps=52.58  $ less 1.3/8 of the NMOS switch current, so the replica clamps at zero
xmqn4 rn    rn    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=4 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ replica sum, clamps at zero
xmqn5 itrimn rn   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=4 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ scales the step to 0.65 mV
xmqp1 rp    ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=8 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ I_T / 8
xmqp2 rp    dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=60  l=8 ad=17.4 as=17.4 pd=120.58 ps=120.58  $ 3/8 of the PMOS 1:3 input
xmqp3 rp    dn3   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=8 ad=1.508 as=1.508 pd=10.98 ps=10.98  $ less 1.3/8 of the PMOS switch current
xmqp4 rp    rp    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ replica sum, clamps at zero
xmqp5 itrimp rp   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2.28 l=8 ad=0.66 as=0.66 pd=5.14  ps=5.14   $ scales the step to 0.65 mV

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
cw11  refn  vssa  5f
cw12  refp  vssa  5f
cw13  gd    vssa  3f
cw14  vcn   vssa  5f
cw15  vcp   vssa  5f
cw21  nvb   vssa  2f
cw22  pvb   vssa  2f
cw16  rn    vssa  3f
cw17  rp    vssa  3f
cw18  inp   vssa  10f
cw19  inn   vssa  10f
cw20  gf    vssa  10f

* well junctions, as capacitance
cj1   sn    vdda  250f
cj2   sp    vssa  200f
cj3   rns   vdda  20f
.ends input_stage
