* swing: output swing into the rated load
* ==============================================================================
* swing.sp: open-loop output levels, 100 mV overdrive
* ==============================================================================
.include spice/opamp_rrio.spice

vdd   vdda  0     {vdd}
vmid  mid   0     {vdd/2}
vp    sp    0     {vdd/2+0.1}
vn    sn    0     {vdd/2}
rsp   sp    inp   1k
rsn   sn    inn   1k
xdut  vdda  0 inp inn out vdda 0 0 0 0 vdda 0 0 0 0 opamp_rrio
rl    out   mid   50k
cl    out   0     10p

.control
set num_threads=1
let vsup = @vdd[dc]
let vlow = vsup/2 - 0.1
op
let voh_drop = 1000*(vsup - v(out))
echo "voh_drop_mv = $&voh_drop"
alter vp dc = $&vlow
op
let vol = 1000*v(out)
echo "vol_mv = $&vol"
.endc
.end
