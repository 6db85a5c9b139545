* short: output current into a short at each rail
* ==============================================================================
* short.sp: source current into 0 V and sink current from VDDA
* ==============================================================================
.include spice/opamp_rrio.spice

* The follower input sits 0.5 V inside the rail opposite the short. The
* output current is read in vsense, between the pin and the short, so that
* the load current is left out.
.param lp = 0
vdd    vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid   mid   0     {vdd/2}
vp     sp    0     {vdd-0.5}
rsp    sp    inp   1k
xdut   vdda  0 inp out pin vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
vsense pin   out   0
rl     out   mid   50k
cl     out   0     10p
vshort out   0     0

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let vlow = 0.5

* output driven high into 0 V
op
if length(op1.i(vsense)) > 0
  let source_ma = 1000*op1.i(vsense)
  echo "source_ma = $&source_ma"
else
  echo "ERROR: the operating point with the output high did not solve, no source_ma"
end
destroy all

* output driven low into VDDA
alter vp dc = $&vlow
alter vshort dc = $&vsup
op
if length(op1.i(vsense)) > 0
  let sink_ma = -1000*op1.i(vsense)
  echo "sink_ma = $&sink_ma"
else
  echo "ERROR: the operating point with the output low did not solve, no sink_ma"
end
destroy all
.endc
.end
