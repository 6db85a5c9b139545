* ==============================================================================
* trim_reference.spice: temperature-flat unit current for the trim DACs
* ==============================================================================
* The core is a current-mode bandgap whose two branches are held at equal
* voltages by a matched NMOS pair at equal currents, so branch b carries
* V_BE/R1 + V_T ln(8)/R2 = V0/R1 with V0 near 1.31 V. R1 is 11 segments and
* R2 one segment of the same res_high_po, so the DAC unit follows V0/R like
* the pair degeneration it drives. segment_length is the one value that sets
* the trim step, which goes as R_deg / segment_length.
*
* Branch a has three more segments than branch b. With equal resistors the
* core has a second state at about 0.2 V, where both PNPs are off and the
* loop gain is exactly one, and mismatch samples settled there once the
* start-up let go. One extra segment left a supply ramp waiting there for up
* to 0.1 ms after its end at ss_cold, and three start every corner before the
* ramp ends.

.subckt trim_reference vdda vssa outn outp outo
.param segment_length = 466

* ------------------------------------------------------------------------------
* Bandgap core
* ------------------------------------------------------------------------------
* Each PMOS is two devices in series, an L of 40 um that the kit's models
* cannot take in one device, so the branch ratio matches to about 0.3 %.
xmp1a g     pg    p1    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=20 ad=1.16 as=1.16 pd=8.58  ps=8.58   $ Vov ~ 0.7 V at 0.6 uA
xmp1b p1    pg    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=20 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp2a pg    pg    p2    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=20 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmp2b p2    pg    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=20 ad=1.16 as=1.16 pd=8.58  ps=8.58
xmn1  g     g     a     vssa  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58  $ 1600 um2, offset ~ 0.5 % of V_T ln(8)
xmn2  pg    g     b     vssa  sky130_fd_pr__nfet_g5v0d10v5 w=80 l=20 ad=23.2 as=23.2 pd=160.58 ps=160.58

* branch a, one emitter, R1 and three segments
xq1   vssa  vssa  a     sky130_fd_pr__pnp_05v5_W3p40L3p40  $ larger emitter of the kit, less spread of V_BE
xr1a1  a    r1a1  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}  $ w = 1 like the bias resistor, about 190 kOhm a segment
xr1a2  r1a1 r1a2  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a3  r1a2 r1a3  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a4  r1a3 r1a4  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a5  r1a4 r1a5  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a6  r1a5 r1a6  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a7  r1a6 r1a7  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a8  r1a7 r1a8  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a9  r1a8 r1a9  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a10 r1a9 r1a10 vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a11 r1a10 r1a11 vssa sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a12 r1a11 r1a12 vssa sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a13 r1a12 r1a13 vssa sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1a14 r1a13 vssa vssa sky130_fd_pr__res_high_po w=1 l={segment_length}

* branch b, eight emitters behind R2
xq2a  vssa  vssa  e2    sky130_fd_pr__pnp_05v5_W3p40L3p40  $ 1:8, a 3 x 3 array around xq1
xq2b  vssa  vssa  e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c  vssa  vssa  e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d  vssa  vssa  e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e  vssa  vssa  e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f  vssa  vssa  e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g  vssa  vssa  e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h  vssa  vssa  e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xr2    b    e2    vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}  $ R1/R2 = 11 cancels the V_BE slope
xr1b1  b    r1b1  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}  $ R1 of branch b, 11 segments
xr1b2  r1b1 r1b2  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1b3  r1b2 r1b3  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1b4  r1b3 r1b4  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1b5  r1b4 r1b5  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1b6  r1b5 r1b6  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1b7  r1b6 r1b7  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1b8  r1b7 r1b8  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1b9  r1b8 r1b9  vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1b10 r1b9 r1b10 vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}
xr1b11 r1b10 vssa vssa  sky130_fd_pr__res_high_po w=1 l={segment_length}

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* The pull-up is four long devices in series, because the kit's models stop
* at L = 20 um and one device would draw more than the core.
xms1a u1    vssa  vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ weak pull-up, ~0.4 uA
xms1b u2    vssa  u1    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xms1c u3    vssa  u2    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xms1d su    vssa  u3    vdda  sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmp3  d     pg    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ copy of the core current, start-up sense only
xmd   d     d     vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ sense diode, same size as the copy
xms2  su    d     vssa  vssa  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2 x the copy, releases above ~0.35 of the core current
xms3  pg    su    g     vssa  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1  ad=0.29 as=0.29 pd=2.58 ps=2.58  $ start-up device, off in operation

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
* Each output is one stack like the core PMOS into the sink diode of its
* DAC, where it sets a cell current of about 0.2 uA.
xmona  outn pg    on1   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1, NMOS-pair DAC
xmonb  on1  pg    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmopa  outp pg    op1   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4.16 l=20 ad=1.21 as=1.21 pd=8.9  ps=8.9   $ 1.04:1, since the PMOS pair has the lower n
xmopb  op1  pg    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4.16 l=20 ad=1.21 as=1.21 pd=8.9  ps=8.9
xmooa  outo pg    oo1   vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 1:1, set point of the output stage
xmoob  oo1  pg    vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5 w=4    l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ------------------------------------------------------------------------------
* Wire estimates
* ------------------------------------------------------------------------------
cw1   g     vssa  5f
cw2   pg    vssa  5f
cw3   a     vssa  10f
cw4   b     vssa  10f
cw5   d     vssa  5f
cw6   su    vssa  2f
.ends trim_reference
