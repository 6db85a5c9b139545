* drive: output levels with 1 mA sourced and sunk
* ==============================================================================
* drive.sp: open-loop output levels at 1 mA, 100 mV overdrive
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vp    sp    0     {vdd/2+0.1}
vn    sn    0     {vdd/2}
rsp   sp    inp   1k
rsn   sn    inn   1k
xdut  vdda  0 inp inn out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
cl    out   0     10p

* 1 mA drawn from the output, or pushed into it
iload out   0     dc 1m

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let vlow = vsup/2 - 0.1

* each level is read from its own plot op1, so a failed one reads nothing
op
if length(op1.v(out)) > 0
  let source_drop = 1000*(vsup - op1.v(out))
  echo "source_drop_mv = $&source_drop"
else
  echo "ERROR: the operating point sourcing 1 mA did not solve, no source_drop_mv"
end
destroy all

alter vp dc = $&vlow
alter iload dc = -1m
op
if length(op1.v(out)) > 0
  let sink_level = 1000*op1.v(out)
  echo "sink_level_mv = $&sink_level"
else
  echo "ERROR: the operating point sinking 1 mA did not solve, no sink_level_mv"
end
destroy all
.endc
.end
