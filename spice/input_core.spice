* ==============================================================================
* input_core.spice: constant-gm input pairs and summing circuit
* ==============================================================================
* ibn sources 10 uA into the NMOS reference, ibp sinks 10 uA from the PMOS
* reference. The NMOS pair and its switch sit in one isolated p-well (deep
* n-well) with the body at their common source. sna, snb, spa and spb are the
* degenerated pair sources, where the trim DACs inject.
*
* With lp high the pairs run at a quarter of their current in moderate
* inversion, where the pair alone at its end needs less than 4.5 times its
* tail. The PMOS mirror then drops a whole copy (1:2.33) and the NMOS mirror
* half of one (1:2.92), the ratios that put each end plateau nearest the
* mid-supply gm over the corners.

.subckt input_core vdda vssa inp inn xp xn ap an ibn ibp refn refp vcn vcp dn3 dp3
+ sna snb spa spb lp

* ------------------------------------------------------------------------------
* Local references
* ------------------------------------------------------------------------------
xmnr  ibn   ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 1.25 uA/um, Vdsat ~ 0.15 V for every NMOS source
xmpr  ibp   ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6  as=11.6  pd=80.58  ps=80.58   $ 0.25 uA/um at L = 2, Vdsat ~ 0.15 V for every PMOS source

* mode inverter
xmib  lpb   lp    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static pin, minimum size
xmip  lpb   lp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* NMOS pair, switch and tail (isolated p-well at sn)
* ------------------------------------------------------------------------------
xmn1  fpb   inp   sna   sn    sky130_fd_pr__nfet_g5v0d10v5 w=13.6 l=8.2 ad=3.944 as=3.944 pd=27.78 ps=27.78  $ pair, gm/ID 7.4 at I_T/2 and 27 C, under 10 at -40 C, 112 um2 for 1.1 mV sigma
xmn2  fpa   inn   snb   sn    sky130_fd_pr__nfet_g5v0d10v5 w=13.6 l=8.2 ad=3.944 as=3.944 pd=27.78 ps=27.78
xmsn  dp3   refn  sn    sn    sky130_fd_pr__nfet_g5v0d10v5 w=56  l=2 ad=16.24 as=16.24 pd=112.58 ps=112.58  $ switch, at the density of its reference
xmtn  sn    ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.32  as=2.32  pd=16.58  ps=16.58   $ tail I_T = 10 uA
xmdn  dn3   dn3   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=2 ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 1:3 mirror, unit at I_T
xmn3a sn    dn3   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=9.33 l=2 ad=2.706 as=2.706 pd=19.24  ps=19.24  $ 1.17 units each, 3.5 I_T in all, for the end gm at -40 C
xmn3b sn    dn3   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=9.33 l=2 ad=2.706 as=2.706 pd=19.24  ps=19.24
xmn3c sn    dn3   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4.665 l=2 ad=1.353 as=1.353 pd=9.91 ps=9.91
xmn3d sn    dn3   n3s   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4.665 l=2 ad=1.353 as=1.353 pd=9.91 ps=9.91  $ half a copy, off in low-power mode
xmln  n3s   lpb   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=10  l=0.5 ad=2.9  as=2.9  pd=20.58  ps=20.58   $ under 0.2 % of the ratio when on

* pair degeneration
* Each side is two parallel cells in series with two more, about 0.6 kOhm.
* The cells are placed in one row as A1 B1 B2 A2 A3 B3 B4 A4 (common
* centroid). With the pairs in strong inversion, more degeneration only
* lowers the end plateaus, so it is kept light, and it carries the trim.
xrna1 sna   sna2  vssa  sky130_fd_pr__res_high_po_5p73 l=9  $ trim injection point, n gm R ~ 0.03, four wide cells a side for a small resistor offset
xrnb1 snb   snb2  vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrnb2 snb   snb2  vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrna2 sna   sna2  vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrna3 sna2  sn    vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrnb3 snb2  sn    vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrnb4 snb2  sn    vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrna4 sna2  sn    vssa  sky130_fd_pr__res_high_po_5p73 l=9

* ------------------------------------------------------------------------------
* PMOS pair, switch and tail (n-well at sp)
* ------------------------------------------------------------------------------
xmp1  fnb   inp   spa   sp    sky130_fd_pr__pfet_g5v0d10v5 w=33   l=7 ad=9.57 as=9.57  pd=66.58 ps=66.58  $ pair, gm/ID 8 at 27 C and I_T/2, 231 um2 for the offset budget
xmp2  fna   inn   spb   sp    sky130_fd_pr__pfet_g5v0d10v5 w=33   l=7 ad=9.57 as=9.57  pd=66.58 ps=66.58
xmsp  dn3   refp  sp    sp    sky130_fd_pr__pfet_g5v0d10v5 w=100 l=2 ad=29    as=29    pd=200.58 ps=200.58  $ switch, at the density of its reference
xmtp  sp    ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6  as=11.6  pd=80.58  ps=80.58   $ tail I_T = 10 uA
xmdp  dp3   dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6  as=11.6  pd=80.58  ps=80.58   $ 1:3 mirror, unit at I_T
xmp3a sp    dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=46.66 l=2 ad=13.53 as=13.53 pd=93.9   ps=93.9    $ 1.17 units each, as on the NMOS side
xmp3b sp    dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=46.66 l=2 ad=13.53 as=13.53 pd=93.9   ps=93.9 
xmp3c sp    dp3   p3s   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=46.66 l=2 ad=13.53 as=13.53 pd=93.9   ps=93.9
xmlp  p3s   lp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=0.5 ad=11.6 as=11.6 pd=80.58  ps=80.58   $ opens the third copy in low-power mode, under 0.3 % of the ratio when on

* pair degeneration, arranged as on the NMOS side
xrpa1 spa   spa2  vssa  sky130_fd_pr__res_high_po_5p73 l=9  $ equal to the NMOS side
xrpb1 spb   spb2  vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrpb2 spb   spb2  vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrpa2 spa   spa2  vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrpa3 spa2  sp    vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrpb3 spb2  sp    vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrpb4 spb2  sp    vssa  sky130_fd_pr__res_high_po_5p73 l=9
xrpa4 spa2  sp    vssa  sky130_fd_pr__res_high_po_5p73 l=9

* ------------------------------------------------------------------------------
* Bottom fold sources
* ------------------------------------------------------------------------------
xmfa  fna   gf    sfa   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=216 l=2 ad=62.64 as=62.64 pd=432.58 ps=432.58  $ 30 uA = 2 I_T + 10 uA, 432 um2 so that 3 kOhm holds the offset share, Vdsat 0.12 V at ff_hot
xmfb  fnb   gf    sfb   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=216 l=2 ad=62.64 as=62.64 pd=432.58 ps=432.58

* fold degeneration, 3.0 kOhm a side as two parallel pairs of cells in series,
* placed A1 B1 B2 A2 A3 B3 B4 A4
* In low-power mode every summing-circuit degeneration is four times longer,
* so that its drop holds at a quarter of the current and the mirrors' current
* errors, referred through a pair gm that halves, do not double the offset.
xrfa1 sfa   sfa2  vssa  sky130_fd_pr__res_high_po_5p73 l=52  $ 0.09 V at tt, four cells of l = 52 a side, because the resistor mismatch term grows by 60 % from 27 C to 125 C
xrfb1 sfb   sfb2  vssa  sky130_fd_pr__res_high_po_5p73 l=52
xrfb2 sfb2  nfb   vssa  sky130_fd_pr__res_high_po_5p73 l=52
xrfa2 sfa2  nfa   vssa  sky130_fd_pr__res_high_po_5p73 l=52
xrfa5 sfa   sfa2  vssa  sky130_fd_pr__res_high_po_5p73 l=52
xrfb5 sfb   sfb2  vssa  sky130_fd_pr__res_high_po_5p73 l=52
xrfb6 sfb2  nfb   vssa  sky130_fd_pr__res_high_po_5p73 l=52
xrfa6 sfa2  nfa   vssa  sky130_fd_pr__res_high_po_5p73 l=52
xrfa3 nfa   nfa3  vssa  sky130_fd_pr__res_high_po_5p73 l=78  $ 9 kOhm more a side in low-power mode, four times the degeneration at a quarter of the current
xrfa4 nfa3  vssa  vssa  sky130_fd_pr__res_high_po_5p73 l=78
xrfb3 nfb   nfb3  vssa  sky130_fd_pr__res_high_po_5p73 l=78
xrfb4 nfb3  vssa  vssa  sky130_fd_pr__res_high_po_5p73 l=78
xmfla nfa   lpb   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58   $ shorts them in normal mode, under 2 % of the fold degeneration
xmflb nfb   lpb   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58

* fold reference
xmpf  gf    ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6  as=11.6  pd=80.58  ps=80.58   $ 10 uA fold reference
xmnf  gf    gf    sgf1  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=72  l=2 ad=20.88 as=20.88 pd=144.58 ps=144.58   $ 1/3 of a fold source
xrnf1 sgf1  sgf2  vssa  sky130_fd_pr__res_high_po_5p73 l=26  $ six fold cells, three times the fold degeneration
xrnf2 sgf2  sgf3  vssa  sky130_fd_pr__res_high_po_5p73 l=26
xrnf3 sgf3  sgf4  vssa  sky130_fd_pr__res_high_po_5p73 l=26
xrnf4 sgf4  sgf5  vssa  sky130_fd_pr__res_high_po_5p73 l=26
xrnf5 sgf5  sgf6  vssa  sky130_fd_pr__res_high_po_5p73 l=26
xrnf6 sgf6  ngf   vssa  sky130_fd_pr__res_high_po_5p73 l=26
xrnf7 ngf   ngf2  vssa  sky130_fd_pr__res_high_po_5p73 l=78  $ 27 kOhm more in low-power mode, three times the fold extension
xrnf8 ngf2  ngf3  vssa  sky130_fd_pr__res_high_po_5p73 l=78
xrnf9 ngf3  ngf4  vssa  sky130_fd_pr__res_high_po_5p73 l=78
xrnf10 ngf4 ngf5  vssa  sky130_fd_pr__res_high_po_5p73 l=78
xrnf11 ngf5 ngf6  vssa  sky130_fd_pr__res_high_po_5p73 l=78
xrnf12 ngf6 vssa  vssa  sky130_fd_pr__res_high_po_5p73 l=78
xmflr ngf   lpb   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=13.3 l=0.5 ad=3.857 as=3.857 pd=27.18 ps=27.18   $ a third of the fold switch, so that the 1:3 ratio holds with the switches on

* ------------------------------------------------------------------------------
* Cascodes and top mirror
* ------------------------------------------------------------------------------
xmca  an    vcn   fna   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=72  l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58   $ cascode, Vdsat 0.14 V at 65 uA, ff_hot
xmcb  xn    vcn   fnb   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=72  l=1 ad=20.88 as=20.88 pd=144.58 ps=144.58
xmtca ap    vcp   fpa   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=180 l=1 ad=52.2  as=52.2  pd=360.58 ps=360.58  $ cascode, Vdsat 0.18 V at 65 uA, ff_hot
xmtcb xp    vcp   fpb   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=180 l=1 ad=52.2  as=52.2  pd=360.58 ps=360.58

* The top mirror keeps the W/L of 200/1.5 at 2.25 times the area, because its
* offset share doubled with the strong-inversion pairs. Its pole at 10 uA then
* sits nearer the UGF, which the phase margin carries.
xmta  fpa   ap    ta    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=300 l=2.25 ad=87  as=87    pd=600.58 ps=600.58  $ 10 to 50 uA over the common mode at tt, Vdsat 0.24 V at ff_hot
xmtb  fpb   ap    tb    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=300 l=2.25 ad=87  as=87    pd=600.58 ps=600.58

* mirror degeneration, 3.2 kOhm a side as two series groups of four parallel
* cells, placed A B B A four times
xrta1 ta    tam   vssa  sky130_fd_pr__res_high_po_5p73 l=106  $ eight cells a side against the drift of the resistor mismatch term, 0.32 V at 113 uA, ff_hot
xrtb1 tb    tbm   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrtb2 tb    tbm   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrta2 ta    tam   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrta6 ta    tam   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrtb6 tb    tbm   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrtb7 tb    tbm   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrta7 ta    tam   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrta8 tam   tva   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrtb8 tbm   tvb   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrtb9 tbm   tvb   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrta9 tam   tva   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrta10 tam  tva   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrtb10 tbm  tvb   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrtb11 tbm  tvb   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrta11 tam  tva   vssa  sky130_fd_pr__res_high_po_5p73 l=106
xrta3 tva   tva2  vssa  sky130_fd_pr__res_high_po_5p73 l=55  $ 9.6 kOhm more a side in low-power mode, as the fold
xrta4 tva2  tva3  vssa  sky130_fd_pr__res_high_po_5p73 l=55
xrta5 tva3  vdda  vssa  sky130_fd_pr__res_high_po_5p73 l=55
xrtb3 tvb   tvb2  vssa  sky130_fd_pr__res_high_po_5p73 l=55
xrtb4 tvb2  tvb3  vssa  sky130_fd_pr__res_high_po_5p73 l=55
xrtb5 tvb3  vdda  vssa  sky130_fd_pr__res_high_po_5p73 l=55
xmtla tva   lp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58   $ shorts them in normal mode, about 70 Ohm, which the l = 106 cells give back
xmtlb tvb   lp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=120 l=0.5 ad=34.8 as=34.8 pd=240.58 ps=240.58

.ends input_core
