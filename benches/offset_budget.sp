* offset_budget: input-referred offset of each matched group
* ==============================================================================
* offset_budget.sp: offset sensitivity and sigma of each matched group
* ==============================================================================
.include spice/opamp_rrio.spice

* ------------------------------------------------------------------------------
* Fixture
* ------------------------------------------------------------------------------
.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd/2}
rsp   cm    inp   1k
xdut  vdda  0 inp inn out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* output held at VDDA/2 by a shift of (Vcm - VDDA/2) in the feedback path
esh   fb    out   cm    mid   1
rsn   fb    inn   1k

.nodeset v(out)={vdd/2}

.control
set num_threads=1
set width=200

* A failed operating point must fail here, not fall back to a transient one.
* Each point is read from its own plot op1, so a failed one reads nothing.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let levels = vector(3)*vsup/2

* ------------------------------------------------------------------------------
* Groups
* ------------------------------------------------------------------------------
* One device of each group is stepped by 1 mV through its threshold shift
* (delvto). The kit sets delvto for its corners, so the step is added to that
* value and restored afterwards. The s columns give the input-referred change
* in mV. A group's sigma is sqrt(2) times the device sigma of 8.2 mV um (NMOS)
* or 12 mV um (PMOS) over sqrt(W L).
set ngroups = ( xmn1 xmfa xmca )
set pgroups = ( xmp1 xmta xmtca )

* Resistor groups step the body of one cell by 1 %, and the device sigma is
* that of one cell in per cent (body 2.06 %/sqrt(w l), head 6.3 %/sqrt(w) of
* the head resistance). Every cell carries its own draw, so the group sigma
* adds all cells of both sides.
set rgroups = ( xrna1 xrpa1 xrfa1 xrta1 )
compose rcells values 4 4 2 2

let sens = vector(3)
let base = vector(3)
let unsolved = 0

* ------------------------------------------------------------------------------
* Reference point
* ------------------------------------------------------------------------------
let k = 0
while k < 3
  let vc = levels[k]
  alter vcm dc = $&vc
  op
  let base[k] = 1e6
  if length(op1.v(out)) > 0
    let base[k] = op1.v(inp) - op1.v(inn)
    let dev = nint(1e6*abs(op1.v(out) - vsup/2))/1000
    let mv = nint(1e6*base[k])/1000
    echo "cm_v = $&vc  offset_mv = $&mv  out_dev_mv = $&dev"
  else
    let unsolved = unsolved + 1
    echo "ERROR: the reference point at cm_v = $&vc did not solve"
  end
  destroy all
  let k = k + 1
end
let base = base*1000

let total = vector(3)*0
echo
echo "group  device_sigma  s_0v  s_mid  s_vdda  sigma_0v_mv  sigma_mid_mv  sigma_vdda_mv"

* ------------------------------------------------------------------------------
* MOS groups
* ------------------------------------------------------------------------------
foreach dev $ngroups
  let dv0 = @m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[delvto]
  let dv1 = dv0 + 1e-3
  let area = 1e12*@m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[w]*@m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[l]
  let sdev = 8.2/sqrt(area)
  alter @m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&dv1
  let k = 0
  while k < 3
    let vc = levels[k]
    alter vcm dc = $&vc
    op
    let sens[k] = 1e6
    if length(op1.v(out)) > 0
      let sens[k] = 1000*(op1.v(inp) - op1.v(inn)) - base[k]
    else
      let unsolved = unsolved + 1
    end
    destroy all
    let k = k + 1
  end
  alter @m.xdut.xcore.{$dev}.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&dv0
  let sg = abs(sens)*sqrt(2)*sdev
  let total = total + sg*sg
  let s0 = nint(1000*sens[0])/1000
  let s1 = nint(1000*sens[1])/1000
  let s2 = nint(1000*sens[2])/1000
  let g0 = nint(1000*sg[0])/1000
  let g1 = nint(1000*sg[1])/1000
  let g2 = nint(1000*sg[2])/1000
  let device_sigma = nint(1000*sdev)/1000
  echo "$dev  $&device_sigma  $&s0  $&s1  $&s2  $&g0  $&g1  $&g2"
end

foreach dev $pgroups
  let dv0 = @m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[delvto]
  let dv1 = dv0 - 1e-3
  let area = 1e12*@m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[w]*@m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[l]
  let sdev = 12/sqrt(area)
  alter @m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&dv1
  let k = 0
  while k < 3
    let vc = levels[k]
    alter vcm dc = $&vc
    op
    let sens[k] = 1e6
    if length(op1.v(out)) > 0
      let sens[k] = 1000*(op1.v(inp) - op1.v(inn)) - base[k]
    else
      let unsolved = unsolved + 1
    end
    destroy all
    let k = k + 1
  end
  alter @m.xdut.xcore.{$dev}.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&dv0
  let sg = abs(sens)*sqrt(2)*sdev
  let total = total + sg*sg
  let s0 = nint(1000*sens[0])/1000
  let s1 = nint(1000*sens[1])/1000
  let s2 = nint(1000*sens[2])/1000
  let g0 = nint(1000*sg[0])/1000
  let g1 = nint(1000*sg[1])/1000
  let g2 = nint(1000*sg[2])/1000
  let device_sigma = nint(1000*sdev)/1000
  echo "$dev  $&device_sigma  $&s0  $&s1  $&s2  $&g0  $&g1  $&g2"
end

* ------------------------------------------------------------------------------
* Resistor groups
* ------------------------------------------------------------------------------
let index = 0
foreach cell $rgroups
  let rbody = @r.xdut.xcore.{$cell}.x0.rbody[resistance]
  let rhead = @r.xdut.xcore.{$cell}.x0.rhead[resistance]
  let width = @r.xdut.xcore.{$cell}.x0.rbody[w]*1e6
  let length = @r.xdut.xcore.{$cell}.x0.rbody[l]*1e6
  let body_pct = 2.06/sqrt(width*length)
  let head_pct = 6.3/sqrt(width + 0.1558)*rhead/rbody
  let cell_pct = sqrt(body_pct*body_pct + head_pct*head_pct)
  let r1 = 1.01*rbody
  alter @r.xdut.xcore.{$cell}.x0.rbody[resistance] = $&r1
  let k = 0
  while k < 3
    let vc = levels[k]
    alter vcm dc = $&vc
    op
    let sens[k] = 1e6
    if length(op1.v(out)) > 0
      let sens[k] = 1000*(op1.v(inp) - op1.v(inn)) - base[k]
    else
      let unsolved = unsolved + 1
    end
    destroy all
    let k = k + 1
  end
  alter @r.xdut.xcore.{$cell}.x0.rbody[resistance] = $&rbody
  let sg = abs(sens)*cell_pct*sqrt(2*rcells[index])
  let total = total + sg*sg
  let s0 = nint(1000*sens[0])/1000
  let s1 = nint(1000*sens[1])/1000
  let s2 = nint(1000*sens[2])/1000
  let g0 = nint(1000*sg[0])/1000
  let g1 = nint(1000*sg[1])/1000
  let g2 = nint(1000*sg[2])/1000
  let cell_sigma = nint(1000*cell_pct)/1000
  echo "$cell  $&cell_sigma  $&s0  $&s1  $&s2  $&g0  $&g1  $&g2"
  let index = index + 1
end

* ------------------------------------------------------------------------------
* Total
* ------------------------------------------------------------------------------
let total = sqrt(total)
echo
let g0 = nint(1000*total[0])/1000
let g1 = nint(1000*total[1])/1000
let g2 = nint(1000*total[2])/1000
if unsolved > 0
  echo "ERROR: $&unsolved operating points did not solve, no sigma figures"
else
  echo "sigma_0v_mv = $&g0"
  echo "sigma_mid_mv = $&g1"
  echo "sigma_vdda_mv = $&g2"
end
.endc
.end
