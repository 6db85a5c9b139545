* ==============================================================================
* output_stage.spice: class-A output stage with RC Miller compensation
* ==============================================================================
* ibo sources 10 uA into the sink reference.

.subckt output_stage vdda vssa x out ibo

* driver
xmo   out   x     vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58  $ gm2 ~ 1.2 mS at 110 uA, L = 1 for gain

* sink, 11 units of 10 uA
xmnd  ibo   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 2.5 uA/um, Vdsat ~ 0.2 V
xms1  out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58     $ 110 uA, three times the load current at a rail
xms2  out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3  out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4  out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms5  out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms6  out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms7  out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms8  out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms9  out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms10 out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms11 out   ibo   vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* compensation
xrz   x     z     vssa  sky130_fd_pr__res_high_po w=1 l=15                               $ Rz ~ (1 + CL/Cc)/gm2, left-half-plane zero
xcc   z     out   sky130_fd_pr__cap_mim_m3_1 w=33.5 l=33.5                         $ Cc ~ 2.2 pF, UGF ~ 5 MHz at tt with the strong-inversion pair gm, 3 MHz at the cold res-high crossing

* wire estimates
cw1   x     vssa  20f
cw2   z     vssa  10f
cw3   out   vssa  40f
cw4   ibo   vssa  5f
.ends output_stage
