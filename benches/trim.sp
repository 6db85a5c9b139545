* ==============================================================================
* trim.sp: offset trim of one mismatch sample in both modes
* ==============================================================================
* benches/trim.py runs this deck after the header and the netlist, and calls
* the trim routine from inside the session, so the sample keeps one draw.

.param code_n = 16 code_p = 16
.csparam sample_switch = {MC_MM_SWITCH}

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     dc {vdd/2} pwl(0 0 20u 0 1.02m {vdd})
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

.control
set num_threads=1

* A failed operating point must fail here. The transient fall-back runs for
* only 10 us, which can leave the trim reference without current.
optran 1 1 1 0 10u 0

* Direct Newton iteration from the zero start failed at every point of the
* tt runs, and gmin stepping then solved it. Gmin stepping is started at
* once, which skips 100 failed iterations of about 900 a point and gives the
* same points.
option noopiter

let vsup = @vdd[dc]

* The sample's own mismatch setting is read before the nominal steps
* switch it off, so that it can be restored afterwards.
let mismatch = sample_switch

* Every result starts at a value that no measurement can give, so that a
* failed operating point or measure never passes on an older one.
let unmeasured = -1e9

* Branch b of the trim reference carries V0/R1, so V(b) + 11 V(b, e2) is V0
* and its ratio to the design value is the current over its nominal value.
let v0_design = 1.31

* ------------------------------------------------------------------------------
* Points and results
* ------------------------------------------------------------------------------
* A point is one pair at its own end in one mode, and a name ending in _lp
* is taken in low-power mode. The mode is switched by alter, not by reset.
let cm_n = vsup
let cm_p = 0
let cm_n_lp = vsup
let cm_p_lp = 0
let mode_n = 0
let mode_p = 0
let mode_n_lp = vsup
let mode_p_lp = vsup

* results live in the const plot, so that every later plot can read them
foreach point n p n_lp p_lp
  let low_{$point} = 0*vector(3) + unmeasured
  let high_{$point} = 0*vector(3) + unmeasured
  let step_{$point} = 0*vector(3) + unmeasured
  let vos_{$point} = vector(1) + unmeasured
  let out_{$point} = vector(1) + unmeasured
  let trimmed_{$point} = vector(1) + unmeasured
  let cross_{$point} = vector(1) + unmeasured
  let cold_{$point} = vector(1) + unmeasured
  let hot_{$point} = vector(1) + unmeasured
  let found_{$point} = vector(1) + unmeasured
  let first_{$point} = vector(1) + unmeasured
  let first_code_{$point} = vector(1) + unmeasured
end
let repeat_n = vector(1) + unmeasured
let vos_span = vector(1)
let level = vector(1)
let value = vector(1)
let own_mode = vector(1)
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
foreach code 0 31
  option temp = 27
  alterparam code_n = $code
  alterparam code_p = $code
  reset
  let index[0] = 0
  foreach tag 27 m40 125
    if index < corners
      let celsius[0] = temperatures[$&index]
      option temp = $&celsius
      foreach point n p n_lp p_lp
        let level[0] = cm_{$point}
        alter vcm dc = $&level
        let level[0] = mode_{$point}
        alter vlp dc = $&level
        op
        let point_solved[0] = 0
        if length(op1.v(out)) > 0
          let point_solved[0] = 1
          let point_shift[0] = 1000*(op1.v(out) - vsup/2)
          let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
          let value[0] = 1000*(op1.v(inp) - op1.v(inn))
          echo "op_code{$code}_{$point}_{$tag}_shift_mv = $&point_shift"
          echo "op_code{$code}_{$point}_{$tag}_tref_ratio = $&point_ratio"
        else
          let value[0] = unmeasured
        end
        echo "op_code{$code}_{$point}_{$tag}_solved = $&point_solved"
        destroy all
        if $code = 0
          let low_{$point}[$&index] = value
        else
          let high_{$point}[$&index] = value
        end
      end
    end
    let index[0] = index + 1
  end
end

foreach point n p n_lp p_lp
  let step_{$point} = (high_{$point} - low_{$point})/31
  let value[0] = step_{$point}[0]
  echo "nominal_step_{$point}_mv = $&value"
end
if mismatch = 0
  foreach point n p n_lp p_lp
    let value[0] = step_{$point}[1]
    echo "nominal_step_{$point}_cold_mv = $&value"
    let value[0] = step_{$point}[2]
    echo "nominal_step_{$point}_hot_mv = $&value"
  end
end

* ------------------------------------------------------------------------------
* Sample at mid code
* ------------------------------------------------------------------------------
option temp = 27
alterparam MC_MM_SWITCH = $&mismatch
alterparam code_n = 16
alterparam code_p = 16
reset
foreach point n p n_lp p_lp
  let level[0] = cm_{$point}
  alter vcm dc = $&level
  let level[0] = mode_{$point}
  alter vlp dc = $&level
  op
  let point_solved[0] = 0
  if length(op1.v(out)) > 0
    let point_solved[0] = 1
    let point_shift[0] = 1000*(op1.v(out) - vsup/2)
    let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
    let vos_{$point}[0] = 1000*(op1.v(inp) - op1.v(inn))
    let out_{$point}[0] = point_shift
    echo "op_mid_{$point}_shift_mv = $&point_shift"
    echo "op_mid_{$point}_tref_ratio = $&point_ratio"
  end
  echo "op_mid_{$point}_solved = $&point_solved"
  destroy all
end
foreach point n p n_lp p_lp
  let value[0] = vos_{$point}
  echo "untrimmed_{$point}_mv = $&value"
  let value[0] = out_{$point}
  echo "out_shift_{$point}_mv = $&value"
end

* ------------------------------------------------------------------------------
* Trim routine
* ------------------------------------------------------------------------------
* The routine writes codes.cir only when it accepts the sample, so a refused
* sample ends the session at source and benches/trim.py reports the refusal.
* The same holds for corrected.cir in the low-power correction.
let value[0] = vos_n
echo "vos_n_mv = $&value" > measured.txt
let value[0] = vos_p
echo "vos_p_mv = $&value" >> measured.txt
let value[0] = step_n[0]
echo "step_n_mv = $&value" >> measured.txt
let value[0] = step_p[0]
echo "step_p_mv = $&value" >> measured.txt
let value[0] = vos_n_lp
echo "vos_n_lp_mv = $&value" >> measured.txt
let value[0] = vos_p_lp
echo "vos_p_lp_mv = $&value" >> measured.txt
let value[0] = step_n_lp[0]
echo "step_n_lp_mv = $&value" >> measured.txt
let value[0] = step_p_lp[0]
echo "step_p_lp_mv = $&value" >> measured.txt

* The routine's own output goes to a file. Written into the log, it would
* land inside a line of ngspice's buffered output and garble that figure.
* The codes are sourced by absolute path (trim_dir, set by benches/trim.py).
* A relative name that is missing here is looked up in the folders of the
* included files, where a stale file would pass for the routine's answer.
shell 'python3 -m trim --measured measured.txt --spice codes.cir > codes.txt'
source $trim_dir/codes.cir
setcirc 2
foreach point n p n_lp p_lp
  let found_{$point}[0] = code_{$point}
end
foreach point n p
  let value[0] = found_{$point}
  echo "code_{$point} = $&value"
end
foreach point n_lp p_lp
  let first_code_{$point}[0] = found_{$point}
  let value[0] = found_{$point}
  echo "code_{$point}_first = $&value"
end

* ------------------------------------------------------------------------------
* Low-power correction
* ------------------------------------------------------------------------------
* The low-power step of a sample departs from the nominal step by up to 8 %
* with its offset, which can leave more than 0.5 mV after a trim over many
* codes. The first low-power codes are measured here, and a second call of
* the routine moves them on the sample's own step. Every later point uses
* the corrected codes.
option temp = 27
alterparam code_n = $&found_n_lp
alterparam code_p = $&found_p_lp
reset
foreach point n_lp p_lp
  let level[0] = cm_{$point}
  alter vcm dc = $&level
  let level[0] = mode_{$point}
  alter vlp dc = $&level
  op
  let point_solved[0] = 0
  if length(op1.v(out)) > 0
    let point_solved[0] = 1
    let point_shift[0] = 1000*(op1.v(out) - vsup/2)
    let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
    let first_{$point}[0] = 1000*(op1.v(inp) - op1.v(inn))
    echo "op_first_{$point}_shift_mv = $&point_shift"
    echo "op_first_{$point}_tref_ratio = $&point_ratio"
  end
  echo "op_first_{$point}_solved = $&point_solved"
  destroy all
end
foreach point n_lp p_lp
  let value[0] = first_{$point}
  echo "trimmed_{$point}_first_mv = $&value"
end

let value[0] = first_code_n_lp
echo "code_n_lp = $&value" > first_pass.txt
let value[0] = first_code_p_lp
echo "code_p_lp = $&value" >> first_pass.txt
let value[0] = first_n_lp
echo "trimmed_n_lp_mv = $&value" >> first_pass.txt
let value[0] = first_p_lp
echo "trimmed_p_lp_mv = $&value" >> first_pass.txt

* The first codes are overwritten before the call, so that corrected codes
* that were never read cannot pass as the first ones.
let code_n_lp = unmeasured
let code_p_lp = unmeasured
shell 'python3 -m trim --measured measured.txt --first-pass first_pass.txt --spice corrected.cir > corrected.txt'
source $trim_dir/corrected.cir

* A reset re-loads the trim circuit at the head of the circuit list, so it
* is number 2 here, ahead of the circuit of codes.cir. Should the order ever
* change, alterparam fails and every later point reads as not solved.
setcirc 2
foreach point n_lp p_lp
  let found_{$point}[0] = code_{$point}
  let value[0] = found_{$point}
  echo "code_{$point} = $&value"
  let value[0] = step_{$point}_sample_mv
  echo "step_{$point}_sample_mv = $&value"
end

* ------------------------------------------------------------------------------
* Trimmed, each mode with its own codes
* ------------------------------------------------------------------------------
* Pass 0 applies the normal-mode codes and pass 1 the low-power codes. Each
* pass takes all four points at 27 C, where the other mode's points give the
* cross-mode offsets, and then holds the codes at -40 C and 125 C in their
* own mode.
foreach pass 0 1
  if $pass = 0
    let own_mode[0] = 0
    alterparam code_n = $&found_n
    alterparam code_p = $&found_p
  else
    let own_mode[0] = vsup
    alterparam code_n = $&found_n_lp
    alterparam code_p = $&found_p_lp
  end
  option temp = 27
  reset

  foreach point n p n_lp p_lp
    let level[0] = mode_{$point}
    alter vlp dc = $&level
    if level = own_mode
      set kind = trimmed
    else
      set kind = cross
    end
    let level[0] = cm_{$point}
    alter vcm dc = $&level
    op
    let point_solved[0] = 0
    if length(op1.v(out)) > 0
      let point_solved[0] = 1
      let point_shift[0] = 1000*(op1.v(out) - vsup/2)
      let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
      let {$kind}_{$point}[0] = 1000*(op1.v(inp) - op1.v(inn))
      echo "op_{$kind}_{$point}_shift_mv = $&point_shift"
      echo "op_{$kind}_{$point}_tref_ratio = $&point_ratio"
    end
    echo "op_{$kind}_{$point}_solved = $&point_solved"
    destroy all
  end

  * common-mode sweep, normal mode only
  * A slow transient ramp of the common mode takes the place of a dc sweep,
  * which needed gmin stepping at every point, took minutes a sample, and read
  * up to 0.9 mV away from the operating points at its own end points. The
  * output stays at VDDA/2 during the ramp, so it adds no slewing error.
  * A window that ends early still gives a max and a min, so the ramp must
  * also reach its last time point.
  * The ramp starts at 0 V, and its initial point takes the dc value of vcm,
  * so both sources are set back here after the points above.
  if $pass = 0
    alter vcm dc = 0
    alter vlp dc = 0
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
  end

  * codes held over temperature
  let index[0] = 1
  foreach tag cold hot
    let celsius[0] = temperatures[$&index]
    option temp = $&celsius
    foreach point n p n_lp p_lp
      let level[0] = mode_{$point}
      if level = own_mode
        alter vlp dc = $&level
        let level[0] = cm_{$point}
        alter vcm dc = $&level
        op
        let point_solved[0] = 0
        if length(op1.v(out)) > 0
          let point_solved[0] = 1
          let point_shift[0] = 1000*(op1.v(out) - vsup/2)
          let point_ratio[0] = (op1.v(xdut.xtref.b) + 11*(op1.v(xdut.xtref.b) - op1.v(xdut.xtref.e2)))/v0_design
          let {$tag}_{$point}[0] = 1000*(op1.v(inp) - op1.v(inn))
          echo "op_{$tag}_{$point}_shift_mv = $&point_shift"
          echo "op_{$tag}_{$point}_tref_ratio = $&point_ratio"
        end
        echo "op_{$tag}_{$point}_solved = $&point_solved"
        destroy all
      end
    end
    let index[0] = index + 1
  end
end

foreach point n p n_lp p_lp
  let value[0] = trimmed_{$point}
  echo "trimmed_{$point}_mv = $&value"
  let value[0] = cold_{$point}
  echo "cold_{$point}_mv = $&value"
  let value[0] = hot_{$point}
  echo "hot_{$point}_mv = $&value"
  let value[0] = cross_{$point}
  echo "cross_{$point}_mv = $&value"
end

* ------------------------------------------------------------------------------
* Same draw kept
* ------------------------------------------------------------------------------
option temp = 27
alterparam code_n = 16
alterparam code_p = 16
reset
alter vcm dc = $&cm_n
alter vlp dc = 0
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
