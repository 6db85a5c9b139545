* no_latch: input-stage tail currents after a supply ramp
* ==============================================================================
* no_latch.sp: tail and switch currents after a ramp, inputs at VDDA/2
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
+ @m.xdut.xcore.xmtn.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xmn3a.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xmn3b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xmn3c.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xmtp.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcore.xmp3a.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcore.xmp3b.msky130_fd_pr__pfet_g5v0d10v5[id]
+ @m.xdut.xcore.xmp3c.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 1u 1.2m 0 2u uic

* A tail may legitimately carry 4 I_T, when the opposite pair is switched
* off. The switch currents show the latch directly, because the design never
* lets both switches conduct at once.
let base_n = @m.xdut.xcore.xmtn.msky130_fd_pr__nfet_g5v0d10v5[id]
let base_p = abs(@m.xdut.xcore.xmtp.msky130_fd_pr__pfet_g5v0d10v5[id])
let boost_n = @m.xdut.xcore.xmn3a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xmn3b.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xmn3c.msky130_fd_pr__nfet_g5v0d10v5[id]
let boost_p = abs(@m.xdut.xcore.xmp3a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.xmp3b.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.xmp3c.msky130_fd_pr__pfet_g5v0d10v5[id])
let ratio_n = (base_n + boost_n)/(4*base_n + 1e-12)
let ratio_p = (base_p + boost_p)/(4*base_p + 1e-12)
let overlap_n = boost_n/(3*base_n + 1e-12)
let overlap_p = boost_p/(3*base_p + 1e-12)
meas tran end_n find ratio_n at=1.2m
meas tran end_p find ratio_p at=1.2m
meas tran swp find overlap_n at=1.2m
meas tran swn find overlap_p at=1.2m
meas tran base_end find base_n at=1.2m
let worst = end_n
if end_p > end_n
  let worst = end_p
end
let both = swp
if swn < swp
  let both = swn
end
let base_ua = 1e6*base_end
echo "tail_base_ua = $&base_ua"
if base_end > 1e-6
  echo "tail_ratio = $&worst"
  echo "switch_overlap = $&both"
else
  echo "ERROR: the NMOS tail carries no current after the ramp"
end
.endc
.end
