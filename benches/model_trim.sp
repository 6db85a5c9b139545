* model_trim: offset at mid code and trim steps at both ends
* ==============================================================================
* model_trim.sp: offset and trim steps from operating points
* ==============================================================================
* benches/model.py runs this deck on the transistors and on the compiled
* model, so it names nothing inside opamp_rrio.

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

* results live in the const plot, so that every later plot can read them
let vos = vector(6)
let shift = vector(6)
let solved = 0*vector(6)
let index = vector(1)

* ------------------------------------------------------------------------------
* Offset at both ends, codes 0, 31 and 16
* ------------------------------------------------------------------------------
let index[0] = 0
foreach code 0 31 16
  alterparam code_n = $code
  alterparam code_p = $code
  reset
  alter vcm dc = $&cm_n
  op
  if length(op1.v(out)) > 0
    let solved[$&index] = 1
  end
  let vos[$&index] = 1000*(op1.v(inp) - op1.v(inn))
  let shift[$&index] = 1000*(op1.v(out) - vsup/2)
  destroy all
  alter vcm dc = $&cm_p
  op
  let next = index + 1
  if length(op1.v(out)) > 0
    let solved[$&next] = 1
  end
  let vos[$&next] = 1000*(op1.v(inp) - op1.v(inn))
  let shift[$&next] = 1000*(op1.v(out) - vsup/2)
  destroy all
  let index[0] = index + 2
end

let step_n = (vos[2] - vos[0])/31
let step_p = (vos[3] - vos[1])/31
let vos_n0 = vos[4]
let vos_p0 = vos[5]
let shift_max = max(abs(shift[4]), abs(shift[5]))
let all_solved = vecmin(solved)
echo "all_solved = $&all_solved"
echo "step_n_mv = $&step_n"
echo "step_p_mv = $&step_p"
echo "vos_n0_mv = $&vos_n0"
echo "vos_p0_mv = $&vos_p0"
echo "end_shift_mv = $&shift_max"
.endc
.end
