* no_latch: input-stage tail currents after a supply ramp
* ==============================================================================
* no_latch.sp: tail currents against their design value, inputs at VDDA/2
* ==============================================================================
.include spice/opamp_rrio.spice

vdd   vdda  0     pwl(0 0 1m {vdd})
vmid  mid   0     pwl(0 0 1m {vdd/2})
rsp   mid   inp   1k
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 opamp_rrio
rl    out   mid   50k
cl    out   0     10p

.control
set num_threads=1
save out
+ @m.xdut.xin.xmtn.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xin.xmn3a.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xin.xmn3b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xin.xmn3c.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xin.xmtp.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xin.xmp3a.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xin.xmp3b.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xin.xmp3c.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 1u 1.2m 0 2u uic

* the design value with the inputs at VDDA/2 is one I_T in each tail
let base_n = @m.xdut.xin.xmtn.msky130_fd_pr__nfet_g5v0d10v5[id]
let base_p = abs(@m.xdut.xin.xmtp.msky130_fd_pr__pfet_g5v0d10v5[id])
let tail_n = base_n + @m.xdut.xin.xmn3a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xin.xmn3b.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xin.xmn3c.msky130_fd_pr__nfet_g5v0d10v5[id]
let tail_p = base_p + abs(@m.xdut.xin.xmp3a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xin.xmp3b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xin.xmp3c.msky130_fd_pr__pfet_g5v0d10v5[id])
let ratio_n = tail_n/(base_n + 1e-12)
let ratio_p = tail_p/(base_p + 1e-12)
meas tran end_n find ratio_n at=1.2m
meas tran end_p find ratio_p at=1.2m
meas tran base_end find base_n at=1.2m
let worst = end_n
if end_p > end_n
  let worst = end_p
end
let base_ua = 1e6*base_end
echo "tail_base_ua = $&base_ua"
if base_end > 1e-6
  echo "tail_ratio = $&worst"
else
  echo "ERROR: the NMOS tail carries no current after the ramp"
end
.endc
.end
