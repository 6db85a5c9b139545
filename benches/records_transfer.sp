* records_transfer: follower error and open-loop transfer of the model
* ==============================================================================
* records_transfer.sp: DC transfer over the input and output range
* ==============================================================================
* records/transfer.py includes a corner's parameter file and
* benches/model_dut.sp ahead of this deck. The follower and the open-loop
* amplifier are two copies of the model in one circuit, each with the
* fixture load.

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}

* ------------------------------------------------------------------------------
* Unity-gain follower
* ------------------------------------------------------------------------------
vsrc  src   0     0
rsf   src   inf   1k
xfol  vdda  0 inf outf outf vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rlf   outf  mid   50k
clf   outf  0     10p

* ------------------------------------------------------------------------------
* Open loop, differential input about a common mode
* ------------------------------------------------------------------------------
vcm   cm    0     0
vvid  vid   0     0
einp  drvp  cm    vid   0     0.5
einn  drvn  cm    vid   0     -0.5
rsp   drvp  inp   1k
rsn   drvn  inn   1k
xol   vdda  0 inp inn out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

.control
set num_threads=1
set numdgt=10

* A failed operating point must not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]

* ------------------------------------------------------------------------------
* Follower, op points from 0 V to VDDA in 1 mV steps
* ------------------------------------------------------------------------------
* The error is printed in mV, so that it keeps its digits near VDDA.
* Operating points rather than a ramp, because a rising ramp leaves the
* output lagging by several mV after it leaves the lower clamp.
let fol_step = 1e-3
let fol_points = floor(vsup/fol_step + 0.5) + 1
let fol_error = vector(1)
let fol_solved = vector(1)
let k = 0
while k < fol_points
  let vin = k*fol_step
  alter vsrc dc = $&vin
  let fol_solved[0] = 0
  let fol_error[0] = 1e6
  op
  if length(op1.v(outf)) > 0
    let fol_solved[0] = 1
  end
  let fol_error[0] = 1000*(op1.v(outf) - vin)
  echo "follower $&k $&vin $&fol_error $&fol_solved"
  destroy all
  let k = k + 1
end
echo "follower_points = $&fol_points"

* ------------------------------------------------------------------------------
* Open loop at 0 V, VDDA/2 and VDDA, op points over the differential input
* ------------------------------------------------------------------------------
* The sweep is centred on zero and spans +-1 mV, which holds the offset at
* mid code of every corner. The fine step keeps several points inside the
* few tens of uV that the DC gain needs for the whole output range.
let cm_v = vector(3)
let cm_v[1] = vsup/2
let cm_v[2] = vsup
let vid_span = 2e-3
let points = 8001
let vid_step = vid_span/(points - 1)
let out_v = vector(1)
let solved = vector(1)
let j = 0
while j < 3
  let vc = cm_v[j]
  alter vcm dc = $&vc
  let k = 0
  while k < points
    let vd = -vid_span/2 + k*vid_step
    alter vvid dc = $&vd
    let solved[0] = 0
    let out_v[0] = 1e6
    op
    if length(op1.v(out)) > 0
      let solved[0] = 1
    end
    let out_v[0] = op1.v(out)
    echo "open_loop $&j $&k $&vc $&vd $&out_v $&solved"
    destroy all
    let k = k + 1
  end
  let j = j + 1
end
echo "open_loop_points = $&points"
.endc
.end
