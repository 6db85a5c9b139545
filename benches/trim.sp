* ==============================================================================
* trim.sp: offset trim of one mismatch sample
* ==============================================================================
* benches/trim.py runs this deck after the header and the netlist, and calls
* the trim routine from inside the session, so the sample keeps one draw.

.param code_n = 16 code_p = 16
.csparam sample_switch = {MC_MM_SWITCH}

vdd   vdda  0     {vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     dc {vdd/2} pwl(0 0 20u 0 1.02m {vdd})
rsp   cm    inp   1k
xdut  vdda  0 inp inn out tp4 tp3 tp2 tp1 tp0 tn4 tn3 tn2 tn1 tn0 opamp_rrio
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

.control
set num_threads=1

* A failed operating point must fail here. The transient fall-back runs for
* only 10 us, which can leave the trim reference without current.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let cm_n = vsup
let cm_p = 0

* The sample's own mismatch setting is read before the nominal steps
* switch it off, so that it can be restored afterwards.
let mismatch = sample_switch

* Every result starts at a value that no measurement can give, so that a
* failed operating point or measure never passes on an older one.
let unmeasured = -1e9

* Branch b of the trim reference carries V0/R1, so V(b) + 11 V(b, e2) is V0
* and its ratio to the design value is the current over its nominal value.
let v0_design = 1.31

* results live in the const plot, so that every later plot can read them
let low_n = 0*vector(3) + unmeasured
let low_p = 0*vector(3) + unmeasured
let high_n = 0*vector(3) + unmeasured
let high_p = 0*vector(3) + unmeasured
let step_n = 0*vector(3) + unmeasured
let step_p = 0*vector(3) + unmeasured
let vos_n = vector(1)
let vos_p = vector(1)
let out_n = vector(1)
let out_p = vector(1)
let found_n = vector(1)
let found_p = vector(1)
let trimmed_n = vector(1)
let trimmed_p = vector(1)
let vos_span = vector(1)
let cold_n = vector(1)
let cold_p = vector(1)
let hot_n = vector(1)
let hot_p = vector(1)
let repeat_n = vector(1)
let nominal_n = vector(1)
let nominal_p = vector(1)
let level = vector(1)
let point_solved = vector(1)
let point_shift = vector(1)
let point_ratio = vector(1)
let temperatures = vector(3)
let temperatures[0] = 27
let temperatures[1] = -40
let temperatures[2] = 125
let celsius = vector(1)
let index = vector(1)
let corners = vector(1)
let corners[0] = 1
if mismatch = 0
  let corners[0] = 3
end

* ------------------------------------------------------------------------------
* Nominal steps, typical process without mismatch
* ------------------------------------------------------------------------------
* The step is the average over the whole code range, (31 - 0) / 31. The
* steps at -40 C and 125 C are only taken without mismatch.
* Every operating point below is read from its own plot op1 and printed as
* op_<point>_solved, _shift_mv and _tref_ratio, and destroy all follows, so
* that a failed one can never be read from the plot before it.
alterparam MC_MM_SWITCH = 0
alterparam code_n = 0
alterparam code_p = 0
reset
let index[0] = 0
foreach tag 27 m40 125
  if index < corners
    let celsius[0] = temperatures[$&index]
    option temp = $&celsius
    foreach pair n p
      let level[0] = cm_{$pair}
      alter vcm dc = $&level
      op
      let point_solved[0] = 0
      if length(op1.v(out)) > 0
        let point_solved[0] = 1
        let point_shift[0] = 1000*(op1.v(out) - vsup/2)
        let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
        let low_{$pair}[$&index] = 1000*(op1.v(inp) - op1.v(inn))
        echo "op_code0_{$pair}_{$tag}_shift_mv = $&point_shift"
        echo "op_code0_{$pair}_{$tag}_tref_ratio = $&point_ratio"
      end
      echo "op_code0_{$pair}_{$tag}_solved = $&point_solved"
      destroy all
    end
  end
  let index[0] = index + 1
end

option temp = 27
alterparam code_n = 31
alterparam code_p = 31
reset
let index[0] = 0
foreach tag 27 m40 125
  if index < corners
    let celsius[0] = temperatures[$&index]
    option temp = $&celsius
    foreach pair n p
      let level[0] = cm_{$pair}
      alter vcm dc = $&level
      op
      let point_solved[0] = 0
      if length(op1.v(out)) > 0
        let point_solved[0] = 1
        let point_shift[0] = 1000*(op1.v(out) - vsup/2)
        let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
        let high_{$pair}[$&index] = 1000*(op1.v(inp) - op1.v(inn))
        echo "op_code31_{$pair}_{$tag}_shift_mv = $&point_shift"
        echo "op_code31_{$pair}_{$tag}_tref_ratio = $&point_ratio"
      end
      echo "op_code31_{$pair}_{$tag}_solved = $&point_solved"
      destroy all
    end
    let step_n[$&index] = (high_n[$&index] - low_n[$&index])/31
    let step_p[$&index] = (high_p[$&index] - low_p[$&index])/31
  end
  let index[0] = index + 1
end
let nominal_n[0] = step_n[0]
let nominal_p[0] = step_p[0]
echo "nominal_step_n_mv = $&nominal_n"
echo "nominal_step_p_mv = $&nominal_p"
if mismatch = 0
  let value = vector(1)
  let value[0] = step_n[1]
  echo "nominal_step_n_cold_mv = $&value"
  let value[0] = step_p[1]
  echo "nominal_step_p_cold_mv = $&value"
  let value[0] = step_n[2]
  echo "nominal_step_n_hot_mv = $&value"
  let value[0] = step_p[2]
  echo "nominal_step_p_hot_mv = $&value"
end

* ------------------------------------------------------------------------------
* Sample at mid code
* ------------------------------------------------------------------------------
option temp = 27
alterparam MC_MM_SWITCH = $&mismatch
alterparam code_n = 16
alterparam code_p = 16
reset
let vos_n[0] = unmeasured
let vos_p[0] = unmeasured
let out_n[0] = unmeasured
let out_p[0] = unmeasured
foreach pair n p
  let level[0] = cm_{$pair}
  alter vcm dc = $&level
  op
  let point_solved[0] = 0
  if length(op1.v(out)) > 0
    let point_solved[0] = 1
    let point_shift[0] = 1000*(op1.v(out) - vsup/2)
    let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
    let vos_{$pair}[0] = 1000*(op1.v(inp) - op1.v(inn))
    let out_{$pair}[0] = point_shift
    echo "op_mid_{$pair}_shift_mv = $&point_shift"
    echo "op_mid_{$pair}_tref_ratio = $&point_ratio"
  end
  echo "op_mid_{$pair}_solved = $&point_solved"
  destroy all
end
echo "untrimmed_n_mv = $&vos_n"
echo "untrimmed_p_mv = $&vos_p"
echo "out_shift_n_mv = $&out_n"
echo "out_shift_p_mv = $&out_p"

* ------------------------------------------------------------------------------
* Trim routine
* ------------------------------------------------------------------------------
* The routine writes codes.cir only when it accepts the sample, so a refused
* sample ends the session at source and benches/trim.py reports the refusal.
echo "vos_n_mv = $&vos_n" > measured.txt
echo "vos_p_mv = $&vos_p" >> measured.txt
echo "step_n_mv = $&nominal_n" >> measured.txt
echo "step_p_mv = $&nominal_p" >> measured.txt
shell python3 -m trim --measured measured.txt --spice codes.cir
source codes.cir
setcirc 2
let found_n[0] = code_n
let found_p[0] = code_p
echo "code_n = $&found_n"
echo "code_p = $&found_p"
alterparam code_n = $&found_n
alterparam code_p = $&found_p
reset

* ------------------------------------------------------------------------------
* Trimmed, 27 C
* ------------------------------------------------------------------------------
let trimmed_n[0] = unmeasured
let trimmed_p[0] = unmeasured
foreach pair n p
  let level[0] = cm_{$pair}
  alter vcm dc = $&level
  op
  let point_solved[0] = 0
  if length(op1.v(out)) > 0
    let point_solved[0] = 1
    let point_shift[0] = 1000*(op1.v(out) - vsup/2)
    let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
    let trimmed_{$pair}[0] = 1000*(op1.v(inp) - op1.v(inn))
    echo "op_trimmed_{$pair}_shift_mv = $&point_shift"
    echo "op_trimmed_{$pair}_tref_ratio = $&point_ratio"
  end
  echo "op_trimmed_{$pair}_solved = $&point_solved"
  destroy all
end
echo "trimmed_n_mv = $&trimmed_n"
echo "trimmed_p_mv = $&trimmed_p"

* common-mode sweep
* A slow transient ramp of the common mode takes the place of a dc sweep,
* which needed gmin stepping at every point, took minutes a sample, and read
* up to 0.9 mV away from the operating points at its own end points. The
* output stays at VDDA/2 during the ramp, so it adds no slewing error.
* A window that ends early still gives a max and a min, so the ramp must
* also reach its last time point.
save inp inn out xdut.xtref.b xdut.xtref.e2
tran 0.5u 1.02m 0 0.5u
let sweep_high = unmeasured
let sweep_low = unmeasured
let sweep_stop = unmeasured
let vos_sweep = 1000*(v(inp) - v(inn))
meas tran sweep_high max vos_sweep from=25u to=1.02m
meas tran sweep_low min vos_sweep from=25u to=1.02m
let sweep_stop = time[length(time) - 1]
let vos_span[0] = sweep_high - sweep_low
echo "sweep_high_mv = $&sweep_high"
echo "sweep_low_mv = $&sweep_low"
let swept = (sweep_high gt unmeasured)*(sweep_low gt unmeasured)*(sweep_stop ge 1.02e-3 - 1e-9)
if swept > 0
  echo "sweep_span_mv = $&vos_span"
else
  echo "ERROR: the common-mode ramp was not measured over its window, no span"
end
destroy all

* ------------------------------------------------------------------------------
* Codes held over temperature
* ------------------------------------------------------------------------------
let cold_n[0] = unmeasured
let cold_p[0] = unmeasured
let hot_n[0] = unmeasured
let hot_p[0] = unmeasured
let index[0] = 1
foreach tag cold hot
  let celsius[0] = temperatures[$&index]
  option temp = $&celsius
  foreach pair n p
    let level[0] = cm_{$pair}
    alter vcm dc = $&level
    op
    let point_solved[0] = 0
    if length(op1.v(out)) > 0
      let point_solved[0] = 1
      let point_shift[0] = 1000*(op1.v(out) - vsup/2)
      let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
      let {$tag}_{$pair}[0] = 1000*(op1.v(inp) - op1.v(inn))
      echo "op_{$tag}_{$pair}_shift_mv = $&point_shift"
      echo "op_{$tag}_{$pair}_tref_ratio = $&point_ratio"
    end
    echo "op_{$tag}_{$pair}_solved = $&point_solved"
    destroy all
  end
  let index[0] = index + 1
end
echo "cold_n_mv = $&cold_n"
echo "cold_p_mv = $&cold_p"
echo "hot_n_mv = $&hot_n"
echo "hot_p_mv = $&hot_p"

* ------------------------------------------------------------------------------
* Same draw kept
* ------------------------------------------------------------------------------
option temp = 27
alterparam code_n = 16
alterparam code_p = 16
reset
let repeat_n[0] = unmeasured
alter vcm dc = $&cm_n
op
let point_solved[0] = 0
if length(op1.v(out)) > 0
  let point_solved[0] = 1
  let point_shift[0] = 1000*(op1.v(out) - vsup/2)
  let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
  let repeat_n[0] = 1000*(op1.v(inp) - op1.v(inn))
  echo "op_repeat_n_shift_mv = $&point_shift"
  echo "op_repeat_n_tref_ratio = $&point_ratio"
end
echo "op_repeat_n_solved = $&point_solved"
destroy all
echo "repeat_n_mv = $&repeat_n"
.endc
.end
