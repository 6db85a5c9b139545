* ==============================================================================
* input_bias.spice: switch references, supply guard and cascode bias
* ==============================================================================
* ibn sources 5 uA into the local NMOS diode, ibp sinks 5 uA from the local
* PMOS diode. refn, refp, vcn and vcp are the input core's gate voltages, and
* dn3 and dp3 are read from its 1:3 mirrors.

.subckt input_bias vdda vssa ibn ibp refn refp vcn vcp dn3 dp3 lp

* ------------------------------------------------------------------------------
* Local references
* ------------------------------------------------------------------------------
xmnr  ibn   ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 5 uA at the input core's density
xmpr  ibp   ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=20  l=2 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 5 uA at the input core's density

* mode inverter
xmib  lpb   lp    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static pin, minimum size
xmip  lpb   lp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Switch references
* ------------------------------------------------------------------------------
xmrn1 refn  ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=2 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 2.5 uA
xmrn2 refn  refn  rns   rns   sky130_fd_pr__nfet_g5v0d10v5 w=14  l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  $ switch replica at I_T density
xrrn  rns   vssa  vssa  sky130_fd_pr__res_high_po w=0.35 l=50    $ sets the tail headroom, tracks Vdsat, short so the handovers stay clear of mid-supply at 3.0 V
xmrp1 refp  ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 2.5 uA
xmrp2 refp  refp  rps   rps   sky130_fd_pr__pfet_g5v0d10v5 w=25  l=2 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ switch replica at I_T density
xrrp  rps   vdda  vssa  sky130_fd_pr__res_high_po w=0.35 l=32   $ sets the tail headroom, tracks Vdsat, shorter than refn's so the PMOS handover clears mid-supply at ss_cold

* ------------------------------------------------------------------------------
* Supply guard
* ------------------------------------------------------------------------------
* Below the trip point the PMOS-pair switch gate is pulled to vdda, so the
* two 1:3 mirrors never form a loop during a supply ramp. The string runs at
* about 3 uA, a quarter of its first value, with its replicas, copy and
* threshold scaled alike, so that its trip holds. In low-power mode the
* threshold follows the bias to a quarter, and so does the string, through
* four times its resistor.
xmg1  g1    g1    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=6.25 l=2 ad=1.81 as=1.81 pd=13.08 ps=13.08 $ |Vgs| replica
xmg2  g1    g1    g2    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=3.5 l=2  ad=1.02 as=1.02 pd=7.58  ps=7.58   $ Vgs replica
xrg   g2    g3    vssa  sky130_fd_pr__res_high_po w=0.35 l=420 $ trip margin above Vgs,n + |Vgs,p|
xrgl1 g3    g4    vssa  sky130_fd_pr__res_high_po w=0.35 l=420 $ three more in low-power mode, so the string follows the quarter threshold
xrgl2 g4    g5    vssa  sky130_fd_pr__res_high_po w=0.35 l=420
xrgl3 g5    vssa  vssa  sky130_fd_pr__res_high_po w=0.35 l=420
xmgl  g3    lpb   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 2 kOhm on, 0.1 % of the string
xmg3  gd    g1    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=6.25 l=2 ad=1.81 as=1.81 pd=13.08 ps=13.08 $ copies the string current
xmg4  gd    ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2  ad=0.145 as=0.145 pd=1.58 ps=1.58  $ 0.63 uA threshold
xmg5  refp  gd    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ overrides the 2.5 uA reference sink

* cross inhibit
* A copy of the NMOS-switch current lifts refp as well, so the PMOS switch
* stays off whenever the NMOS switch conducts. This breaks the loop through
* the two 1:3 mirrors at any supply, because a latched state can otherwise
* outlive the guard once the folds saturate.
xmi   refp  dp3   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=40  l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58  $ 1:1 of the switch current, four times the refp sink

* ------------------------------------------------------------------------------
* Cascode bias
* ------------------------------------------------------------------------------
* Each stack repeats the drop of a fold degeneration in a resistor of the same
* kind, then holds the fold source and the top mirror just clear of triode,
* because the output-branch cascodes must fit under the class-AB gates, which
* sit near one threshold from their rails at ff_hot. In low-power mode each
* resistor is four times longer, as the core's degeneration that it repeats.
xmvn1 vcn   ibp   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=10  l=2 ad=2.9   as=2.9   pd=20.58 ps=20.58  $ 2.5 uA
xmvn2 vcn   vcn   nvb   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=9   l=1 ad=2.61  as=2.61  pd=18.58 ps=18.58  $ cascode replica at 20 uA density, mid of its 10 to 30 uA
xmvn3 nvb   vcn   nvr   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=2 ad=0.653 as=0.653 pd=5.08 ps=5.08  $ triode, fold source Vds V_Dsat + 0.1 V at ff_hot
xrvn  nvr   nvl   vssa  sky130_fd_pr__res_high_po_0p69 l=75.4                                         $ 36 kOhm, twelve times the fold degeneration at 1/12 of its current
xrvnl nvl   vssa  vssa  sky130_fd_pr__res_high_po_0p69 l=226.2                                        $ three times more in low-power mode, so the drop holds at a quarter of the current
xmvnl nvl   lpb   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ about 1 kOhm on, 3 % of xrvn
xmvp1 vcp   ibn   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=2 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ 2.5 uA
xmvp2 vcp   vcp   pvb   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=1 ad=6.525 as=6.525 pd=45.58 ps=45.58 $ cascode replica at 20 uA density, mid of its 10 to 30 uA
xmvp3 pvb   vcp   pvr   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4.75 l=2 ad=1.378 as=1.378 pd=10.08 ps=10.08 $ triode, top mirror Vds just above V_Dsat at VDDA, ff_hot
xrvp  pvr   pvl   vssa  sky130_fd_pr__res_high_po_0p69 l=131.6                                        $ 64 kOhm, twenty times the mirror degeneration at 1/20 of its 50 uA
xrvpl pvl   vdda  vssa  sky130_fd_pr__res_high_po_0p69 l=394.8                                        $ as on the NMOS side
xmvpl pvl   lp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 1 kOhm on, 2 % of xrvp

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cw11  refn  vssa  5f
cw12  refp  vssa  5f
cw13  gd    vssa  3f
cw14  vcn   vssa  5f
cw15  vcp   vssa  5f
cw21  nvb   vssa  2f
cw22  pvb   vssa  2f
cw23  ibn   vssa  5f
cw24  ibp   vssa  5f
cw25  lpb   vssa  5f

* well junction, as capacitance
cj3   rns   vdda  20f
.ends input_bias
