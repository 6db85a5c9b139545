* records_trim: model offsets at both ends for a batch of parts
* ==============================================================================
* records_trim.sp: offset of each part at 0 V and VDDA common mode
* ==============================================================================
* records/trim_records.py includes a corner's parameter file and
* benches/model_dut.sp ahead of this deck, and writes parts.raw into the run
* folder with one point per part: vos_n0, vos_p0, step_n, step_p (V) and
* code_n, code_p.

.param code_n = 16 code_p = 16

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd/2}
rsp   cm    inp   1k
xdut  vdda  0 inp inn out tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* output held at VDDA/2 by a shift of (Vcm - VDDA/2) in the feedback path
esh   fb    out   cm    mid   1
rsn   fb    inn   1k

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
vtn4  tn4   0     {vdd*floor(code_n/16)}
vtn3  tn3   0     {vdd*(floor(code_n/8)-2*floor(code_n/16))}
vtn2  tn2   0     {vdd*(floor(code_n/4)-2*floor(code_n/8))}
vtn1  tn1   0     {vdd*(floor(code_n/2)-2*floor(code_n/4))}
vtn0  tn0   0     {vdd*(code_n-2*floor(code_n/2))}
vtp4  tp4   0     {vdd*floor(code_p/16)}
vtp3  tp3   0     {vdd*(floor(code_p/8)-2*floor(code_p/16))}
vtp2  tp2   0     {vdd*(floor(code_p/4)-2*floor(code_p/8))}
vtp1  tp1   0     {vdd*(floor(code_p/2)-2*floor(code_p/4))}
vtp0  tp0   0     {vdd*(code_p-2*floor(code_p/2))}

.nodeset v(out)={vdd/2}

.control
set num_threads=1
set numdgt=10

* A failed operating point must not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let cm_n = vsup
let cm_p = 0

* ------------------------------------------------------------------------------
* Parts
* ------------------------------------------------------------------------------
* The vectors are made in the const plot first, so that the loaded values
* replace them there and outlive every destroy below.
let part_vos_n0 = vector(1)
let part_vos_p0 = vector(1)
let part_step_n = vector(1)
let part_step_p = vector(1)
let part_code_n = vector(1)
let part_code_p = vector(1)
load parts.raw
let part_vos_n0 = vos_n0
let part_vos_p0 = vos_p0
let part_step_n = step_n
let part_step_p = step_p
let part_code_n = code_n
let part_code_p = code_p
destroy all
let parts = length(part_vos_n0)
echo "parts = $&parts"

let vos_n = vector(1)
let vos_p = vector(1)
let shift_n = vector(1)
let shift_p = vector(1)
let solved_n = vector(1)
let solved_p = vector(1)

* ------------------------------------------------------------------------------
* Offset at both ends, one part at a time
* ------------------------------------------------------------------------------
* Each figure is cleared before its operating point, so that a failed one
* cannot pass on the previous part's value.
let k = 0
while k < parts
  let value = part_vos_n0[k]
  alterparam vos_n0 = $&value
  let value = part_vos_p0[k]
  alterparam vos_p0 = $&value
  let value = part_step_n[k]
  alterparam step_n = $&value
  let value = part_step_p[k]
  alterparam step_p = $&value
  let value = part_code_n[k]
  alterparam code_n = $&value
  let value = part_code_p[k]
  alterparam code_p = $&value
  reset

  let solved_n[0] = 0
  let vos_n[0] = 1e6
  alter vcm dc = $&cm_n
  op
  if length(op1.v(out)) > 0
    let solved_n[0] = 1
  end
  let vos_n[0] = 1000*(op1.v(inp) - op1.v(inn))
  let shift_n[0] = 1000*(op1.v(out) - vsup/2)
  destroy all

  let solved_p[0] = 0
  let vos_p[0] = 1e6
  alter vcm dc = $&cm_p
  op
  if length(op1.v(out)) > 0
    let solved_p[0] = 1
  end
  let vos_p[0] = 1000*(op1.v(inp) - op1.v(inn))
  let shift_p[0] = 1000*(op1.v(out) - vsup/2)
  destroy all

  echo "part $&k $&vos_n $&vos_p $&shift_n $&shift_p $&solved_n $&solved_p"
  let k = k + 1
end
.endc
.end
