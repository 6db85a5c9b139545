* ==============================================================================
* bias.spice: beta-multiplier bias with start-up
* ==============================================================================
* Output currents are 10 uA each at tt, 5 uA for the input bias and 2.5 uA
* for the output stage, and a quarter of each with lp high. ibn_in,
* ibnb_in and ibo_out source current into a diode of the block they feed,
* ibp_in and ibpb_in sink current from one.

.subckt bias vdda vssa ibn_in ibp_in ibo_out ibnb_in ibpb_in lp

* beta multiplier, K = 4
xm1   nb    nb    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ gm/ID ~ 10 at 10 uA, sets gm = 1/Rb
xm2a  pb2   nb    ns    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ K = 4 as repeated instances
xm2b  pb2   nb    ns    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xm2c  pb2   nb    ns    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xm2d  pb2   nb    ns    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58
xrb   ns    nr    vssa  sky130_fd_pr__res_high_po w=1 l=39.9                                          $ Rb, sets every current and gm in the macro, shortened by the switch's 0.3 % of Rb
xrbl  nr    vssa  vssa  sky130_fd_pr__res_high_po w=1 l=60                                            $ 1.5 Rb more in low-power mode, a quarter of the current at tt from the gm/ID of m1 and m2
xmlp  nr    lpb   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ shorts the low-power segment, about 60 Ohm on
xm3   nb    pb2   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ |Vdsat| ~ 0.15 V at 10 uA
xm4   pb2   pb2   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58

* mode inverter
xmib  lpb   lp    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ static pin, minimum size
xmip  lpb   lp    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 ad=0.29  as=0.29  pd=2.58 ps=2.58

* start-up
xms1  su    vssa  vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58   $ weak pull-up, well under 1 uA
xms2  su    nb    vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=1 ad=0.58 as=0.58 pd=4.58  ps=4.58    $ pulls su low once nb is up
xms3  pb2   su    nb    vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=1 ad=0.29 as=0.29 pd=2.58  ps=2.58    $ start-up device, off in operation

* outputs
xmo1  ibn_in  pb2 vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8  as=5.8  pd=40.58 ps=40.58  $ 1:1 of m4, input-core NMOS reference
xmo2  ibo_out pb2 vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=5  l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 1:4 of m4, output-stage reference
xmo3  ibp_in  nb  vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ 1:1 of m1, input-core PMOS reference
xmo4  ibnb_in pb2 vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9  as=2.9  pd=20.58 ps=20.58  $ 1:2 of m4, input-bias NMOS reference
xmo5  ibpb_in nb  vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2  l=2 ad=0.58 as=0.58 pd=4.58  ps=4.58   $ 1:2 of m1, input-bias PMOS reference

* wire estimates
cw1   nb    vssa  10f
cw2   pb2   vssa  15f
cw3   su    vssa  3f
cw4   ns    vssa  5f
cw5   lpb   vssa  5f
.ends bias
