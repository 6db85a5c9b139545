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
let vsup = @vdd[dc]
let cm_n = vsup
let cm_p = 0

* The sample's own mismatch setting is read before the nominal steps
* switch it off, so that it can be restored afterwards.
let mismatch = sample_switch

* results live in the const plot, so that every later plot can read them
let low_n = vector(3)
let low_p = vector(3)
let high_n = vector(3)
let high_p = vector(3)
let step_n = vector(3)
let step_p = vector(3)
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
alterparam MC_MM_SWITCH = 0
alterparam code_n = 0
alterparam code_p = 0
reset
let index[0] = 0
foreach celsius 27 -40 125
  if index < corners
    option temp = $celsius
    alter vcm dc = $&cm_n
    op
    let low_n[$&index] = 1000*(v(inp) - v(inn))
    alter vcm dc = $&cm_p
    op
    let low_p[$&index] = 1000*(v(inp) - v(inn))
  end
  let index[0] = index + 1
end

option temp = 27
alterparam code_n = 31
alterparam code_p = 31
reset
let index[0] = 0
foreach celsius 27 -40 125
  if index < corners
    option temp = $celsius
    alter vcm dc = $&cm_n
    op
    let high_n[$&index] = 1000*(v(inp) - v(inn))
    alter vcm dc = $&cm_p
    op
    let high_p[$&index] = 1000*(v(inp) - v(inn))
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
alter vcm dc = $&cm_n
op
let vos_n[0] = 1000*(v(inp) - v(inn))
let out_n[0] = 1000*(v(out) - vsup/2)
alter vcm dc = $&cm_p
op
let vos_p[0] = 1000*(v(inp) - v(inn))
let out_p[0] = 1000*(v(out) - vsup/2)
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
alter vcm dc = $&cm_n
op
let trimmed_n[0] = 1000*(v(inp) - v(inn))
alter vcm dc = $&cm_p
op
let trimmed_p[0] = 1000*(v(inp) - v(inn))
echo "trimmed_n_mv = $&trimmed_n"
echo "trimmed_p_mv = $&trimmed_p"

* common-mode sweep
* A slow transient ramp of the common mode takes the place of a dc sweep,
* which needed gmin stepping at every point, took minutes a sample, and read
* up to 0.9 mV away from the operating points at its own end points. The
* output stays at VDDA/2 during the ramp, so it adds no slewing error.
save inp inn out
tran 0.5u 1.02m 0 0.5u
let vos_sweep = 1000*(v(inp) - v(inn))
meas tran sweep_high max vos_sweep from=25u to=1.02m
meas tran sweep_low min vos_sweep from=25u to=1.02m
let vos_span[0] = sweep_high - sweep_low
echo "sweep_span_mv = $&vos_span"

* ------------------------------------------------------------------------------
* Codes held over temperature
* ------------------------------------------------------------------------------
option temp = -40
alter vcm dc = $&cm_n
op
let cold_n[0] = 1000*(v(inp) - v(inn))
alter vcm dc = $&cm_p
op
let cold_p[0] = 1000*(v(inp) - v(inn))
option temp = 125
alter vcm dc = $&cm_n
op
let hot_n[0] = 1000*(v(inp) - v(inn))
alter vcm dc = $&cm_p
op
let hot_p[0] = 1000*(v(inp) - v(inn))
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
alter vcm dc = $&cm_n
op
let repeat_n[0] = 1000*(v(inp) - v(inn))
echo "repeat_n_mv = $&repeat_n"
.endc
.end
