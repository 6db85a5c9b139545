* ==============================================================================
* tail_replicas.inc: replicas of the input-stage tails and mirror copies
* ==============================================================================
* Device names change in an extracted core, so its currents are read from
* bench-side replicas. Every replica terminal follows a named core net through
* a unity VCVS, which leaves the core unloaded. The three copies of each 1:3
* mirror share all four nets, so one replica stands for each group. A replica
* draws its own mismatch, so under samples it no longer copies its device.

* core nets
ecdd  cvdda 0     vdda          0     1
ecbn  cibn  0     xdut.ibn      0     1
ecbp  cibp  0     xdut.ibp      0     1
ecdn  cdn3  0     xdut.dn3      0     1
ecdp  cdp3  0     xdut.dp3      0     1
ecsn  csn   0     xdut.xcore.sn 0     1
ecsp  csp   0     xdut.xcore.sp 0     1

* NMOS tail and one mirror copy
vtn   csn   dtn   0
vmn   csn   dmn   0
xrtn  dtn   cibn  0     0     sky130_fd_pr__nfet_g5v0d10v5 w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrmn  dmn   cdn3  0     0     sky130_fd_pr__nfet_g5v0d10v5 w=8  l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PMOS tail and one mirror copy
vtp   csp   dtp   0
vmp   csp   dmp   0
xrtp  dtp   cibp  cvdda cvdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xrmp  dmp   cdp3  cvdda cvdda sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
