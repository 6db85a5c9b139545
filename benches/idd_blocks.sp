* idd_blocks: supply current of each block
* ==============================================================================
* idd_blocks.sp: supply current block by block, common mode at VDDA
* ==============================================================================
.include spice/bias.spice
.include spice/input_bias.spice
.include spice/trim_reference.spice
.include spice/trim_dac_n.spice
.include spice/trim_dac_p.spice
.include spice/output_stage.spice

* ------------------------------------------------------------------------------
* Blocks wired as in opamp_rrio, each from its own supply source
* ------------------------------------------------------------------------------
* The common mode sits at VDDA, where the macro draws most, and both codes
* at 10000 as in idd.sp.
.param lp = 0
vdd    vdda  0     {vdd}
vlp    lp    0     {lp*vdd}
vbias  sbias 0     {vdd}
vcore  score 0     {vdd}
vibias sibias 0    {vdd}
vtref  stref 0     {vdd}
vdacn  sdacn 0     {vdd}
vdacp  sdacp 0     {vdd}
vout   sout  0     {vdd}

xbias  sbias  0 ibn ibp ibo ibnb ibpb lp bias
xcore  score  0 inp inn xp xn ap an ibn ibp refn refp vcn vcp dn3 dp3 sna snb spa spb
+ lp input_core
xibias sibias 0 ibnb ibpb refn refp vcn vcp dn3 dp3 lp input_bias
xtref  stref  0 itrimn itrimp iset trim_reference
xdacn  sdacn  0 itrimn snb sna vdda 0 0 0 0 trim_dac_n
xdacp  sdacp  0 itrimp spb spa vdda 0 0 0 0 trim_dac_p
xout   sout   0 xp xn ap an out ibo iset lp output_stage

* ------------------------------------------------------------------------------
* Follower fixture of idd.sp
* ------------------------------------------------------------------------------
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd}
rsp   cm    inp   1k
rl    out   mid   50k
cl    out   0     10p
vsh   fb    out   {vdd/2}
rsn   fb    inn   1k

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
tran 50n 20u

* A failed measure keeps the value set here, which no result can take.
let lost = 0
let total = 0
foreach block bias core ibias tref dacn dacp out
  let current = -1e3
  meas tran current avg i(v$block) from=15u to=20u
  if current < -1
    let lost = lost + 1
  end
  let ua = -1e6*current
  let total = total + ua
  echo "idd_{$block}_ua = $&ua"
end
let out_at = -1e3
meas tran out_at avg v(out) from=15u to=20u
let dv = 1000*abs(out_at - vsup/2)
echo "out_dev_mv = $&dv"
if lost > 0
  echo "ERROR: a measure found no value in its window, no figures"
else
  if dv > 50
    echo "ERROR: output left VDDA/2 by more than 50 mV, no figure"
  else
    echo "idd_total_ua = $&total"
  end
end
.endc
.end
