// ==============================================================================
// opamp_rrio.va: behavioural model of the trimmed rail-to-rail amplifier
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module opamp_rrio(vdda, vssa, inp, inn, out, trimp4, trimp3, trimp2, trimp1, trimp0,
                  trimn4, trimn3, trimn2, trimn1, trimn0, lp);

inout  vdda, vssa, out;
input  inp, inn;
input  trimp4, trimp3, trimp2, trimp1, trimp0;
input  trimn4, trimn3, trimn2, trimn1, trimn0;
input  lp;
electrical vdda, vssa, inp, inn, out;
electrical trimp4, trimp3, trimp2, trimp1, trimp0;
electrical trimn4, trimn3, trimn2, trimn1, trimn0;
electrical lp;
electrical x, z;

// ------------------------------------------------------------------------------
// Parameters with lp low
// ------------------------------------------------------------------------------

// Set for lp low, fitted by the model bench from the block benches with
// signoff sim signoff/opamp_rrio.toml model --corner tt -j 1

// pair transconductance, mid-supply and own end of the range
parameter real gm_n_mid      = 36.2e-6   from (0:inf);
parameter real gm_p_mid      = 38.4e-6   from (0:inf);
parameter real gm_n_end      = 69.9e-6   from (0:inf);
parameter real gm_p_end      = 69.7e-6   from (0:inf);

// handovers, the lower one above vssa and the upper one below vdda
parameter real v_low         = 1.123     from [0:inf);
parameter real v_high        = 1.312     from [0:inf);
parameter real width_low     = 0.08287   from (0:inf);
parameter real width_high    = 0.08112   from (0:inf);
parameter real peak_low      = 0.1215    from [0:inf);
parameter real peak_high     = 0.139     from [0:inf);

// offset at mid code and trim step of each pair
parameter real vos_n0        = 0.0511e-3;
parameter real vos_p0        = 0.325e-3;
parameter real step_n        = 0.652e-3;
parameter real step_p        = 0.658e-3;

// first stage, compensation and output stage
parameter real r1            = 31.7e6    from (0:inf);
parameter real c1            = 0.747e-12 from (0:inf);
parameter real cc            = 2.75e-12  from (0:inf);
parameter real rz            = 7.31e3    from (0:inf);
parameter real gm2           = 1.18e-3   from (0:inf);
parameter real r2            = 85.9e3    from (0:inf);
parameter real idd           = 220e-6    from [0:inf);

// ------------------------------------------------------------------------------
// Parameters with lp high
// ------------------------------------------------------------------------------

// Set for lp high, fitted by the model bench from the block benches with
// signoff sim signoff/opamp_rrio.toml model --corner tt -j 1 --at lp=1

// pair transconductance, mid-supply and own end of the range
parameter real gm_n_mid_lp   = 15.9e-6   from (0:inf);
parameter real gm_p_mid_lp   = 16.4e-6   from (0:inf);
parameter real gm_n_end_lp   = 31.8e-6   from (0:inf);
parameter real gm_p_end_lp   = 31.0e-6   from (0:inf);

// handovers
parameter real v_low_lp      = 0.9429    from [0:inf);
parameter real v_high_lp     = 1.161     from [0:inf);
parameter real width_low_lp  = 0.06475   from (0:inf);
parameter real width_high_lp = 0.06123   from (0:inf);
parameter real peak_low_lp   = 0.06976   from [0:inf);
parameter real peak_high_lp  = 0.08476   from [0:inf);

// offset at mid code and trim step of each pair
parameter real vos_n0_lp     = 0.244e-3;
parameter real vos_p0_lp     = 0.321e-3;
parameter real step_n_lp     = 0.661e-3;
parameter real step_p_lp     = 0.653e-3;

// first stage, compensation and output stage
parameter real r1_lp         = 104e6     from (0:inf);
parameter real c1_lp         = 0.729e-12 from (0:inf);
parameter real cc_lp         = 2.24e-12  from (0:inf);
parameter real rz_lp         = 21.3e3    from (0:inf);
parameter real gm2_lp        = 675e-6    from (0:inf);
parameter real r2_lp         = 146e3     from (0:inf);
parameter real idd_lp        = 75.9e-6   from [0:inf);

// ------------------------------------------------------------------------------
// Large signal
// ------------------------------------------------------------------------------

// i1_max is the first-stage current that slews Cc, and the output stops
// rail_margin short of each rail. None of these is fitted by the model bench.
// i1_max_lp is a quarter of i1_max, as are the bias currents with lp high.
parameter real i1_max        = 40e-6     from (0:inf);
parameter real i1_max_lp     = 10e-6     from (0:inf);
parameter real rail_margin   = 0.03      from [0:inf);
parameter real clamp_g       = 1.0       from (0:inf);
parameter real clamp_width   = 0.01      from (0:inf);

// ------------------------------------------------------------------------------
// Helpers
// ------------------------------------------------------------------------------

analog function real logistic;
  input u;
  real  u;
  begin
    if (u > 40)
      logistic = 1;
    else if (u < -40)
      logistic = 0;
    else
      logistic = 1 / (1 + exp(-u));
  end
endfunction

analog function real softplus;
  input u;
  real  u;
  begin
    if (u > 40)
      softplus = u;
    else if (u < -40)
      softplus = 0;
    else
      softplus = ln(1 + exp(u));
  end
endfunction

real vsup, vhalf, vcm, vid;
real on_n, off_p, peak, gm_n, gm_p, gm, share_n;
real code_n, code_p, vos_n, vos_p, vos;
real i1, i2;
real mode_gm_n_mid, mode_gm_p_mid, mode_gm_n_end, mode_gm_p_end;
real mode_v_low, mode_v_high, mode_width_low, mode_width_high, mode_peak_low, mode_peak_high;
real mode_vos_n0, mode_vos_p0, mode_step_n, mode_step_p;
real mode_r1, mode_c1, mode_cc, mode_rz, mode_gm2, mode_r2, mode_idd, mode_i1_max;

analog begin
  vsup  = V(vdda, vssa);
  vhalf = vsup / 2;
  vcm   = (V(inp, vssa) + V(inn, vssa)) / 2;
  vid   = V(inp, inn);

  // parameter set of the mode
  if (V(lp, vssa) > vhalf) begin
    mode_gm_n_mid   = gm_n_mid_lp;
    mode_gm_p_mid   = gm_p_mid_lp;
    mode_gm_n_end   = gm_n_end_lp;
    mode_gm_p_end   = gm_p_end_lp;
    mode_v_low      = v_low_lp;
    mode_v_high     = v_high_lp;
    mode_width_low  = width_low_lp;
    mode_width_high = width_high_lp;
    mode_peak_low   = peak_low_lp;
    mode_peak_high  = peak_high_lp;
    mode_vos_n0     = vos_n0_lp;
    mode_vos_p0     = vos_p0_lp;
    mode_step_n     = step_n_lp;
    mode_step_p     = step_p_lp;
    mode_r1         = r1_lp;
    mode_c1         = c1_lp;
    mode_cc         = cc_lp;
    mode_rz         = rz_lp;
    mode_gm2        = gm2_lp;
    mode_r2         = r2_lp;
    mode_idd        = idd_lp;
    mode_i1_max     = i1_max_lp;
  end else begin
    mode_gm_n_mid   = gm_n_mid;
    mode_gm_p_mid   = gm_p_mid;
    mode_gm_n_end   = gm_n_end;
    mode_gm_p_end   = gm_p_end;
    mode_v_low      = v_low;
    mode_v_high     = v_high;
    mode_width_low  = width_low;
    mode_width_high = width_high;
    mode_peak_low   = peak_low;
    mode_peak_high  = peak_high;
    mode_vos_n0     = vos_n0;
    mode_vos_p0     = vos_p0;
    mode_step_n     = step_n;
    mode_step_p     = step_p;
    mode_r1         = r1;
    mode_c1         = c1;
    mode_cc         = cc;
    mode_rz         = rz;
    mode_gm2        = gm2;
    mode_r2         = r2;
    mode_idd        = idd;
    mode_i1_max     = i1_max;
  end

  // trim codes, bit 4 the MSB
  code_n = 16 * (V(trimn4, vssa) > vhalf) + 8 * (V(trimn3, vssa) > vhalf)
         +  4 * (V(trimn2, vssa) > vhalf) + 2 * (V(trimn1, vssa) > vhalf)
         +      (V(trimn0, vssa) > vhalf);
  code_p = 16 * (V(trimp4, vssa) > vhalf) + 8 * (V(trimp3, vssa) > vhalf)
         +  4 * (V(trimp2, vssa) > vhalf) + 2 * (V(trimp1, vssa) > vhalf)
         +      (V(trimp0, vssa) > vhalf);

  // pair gm over the common mode
  // on_n rises as the NMOS pair takes over at the lower handover, off_p as
  // the PMOS pair is switched off at the upper one. Each pair at its own end
  // carries its tail plus the other pair's current through its tail mirror.
  on_n  = logistic((vcm - mode_v_low) / mode_width_low);
  off_p = logistic((vcm - (vsup - mode_v_high)) / mode_width_high);
  gm_n  = mode_gm_n_mid * on_n + (mode_gm_n_end - mode_gm_n_mid) * off_p;
  gm_p  = mode_gm_p_mid * (1 - off_p) + (mode_gm_p_end - mode_gm_p_mid) * (1 - on_n);

  // handover peaks
  peak  = 1 + 4 * mode_peak_low * on_n * (1 - on_n) + 4 * mode_peak_high * off_p * (1 - off_p);
  gm    = (gm_n + gm_p) * peak;

  // offset, each pair weighted by its share of gm
  share_n = gm_n / (gm_n + gm_p);
  vos_n   = mode_vos_n0 + (code_n - 16) * mode_step_n;
  vos_p   = mode_vos_p0 + (code_p - 16) * mode_step_p;
  vos     = share_n * vos_n + (1 - share_n) * vos_p;

  // first stage into x, slew limited
  // x is referred to VDDA/2, where the output stage carries no signal current.
  i1 = mode_i1_max * tanh(gm * (vid - vos) / mode_i1_max);
  I(x, vssa) <+ i1;
  I(x, vssa) <+ (V(x, vssa) - vhalf) / mode_r1;
  I(x, vssa) <+ mode_c1 * ddt(V(x, vssa));

  // Miller capacitor with its zero resistor
  I(x, z)   <+ V(x, z) / mode_rz;
  I(z, out) <+ mode_cc * ddt(V(z, out));

  // output stage
  i2 = mode_gm2 * (vhalf - V(x, vssa)) - (V(out, vssa) - vhalf) / mode_r2;
  I(vdda, out) <+ i2;

  // rail clamps on out and x
  I(out, vdda) <+ clamp_g * clamp_width * softplus((V(out, vssa) - vsup + rail_margin) / clamp_width);
  I(vssa, out) <+ clamp_g * clamp_width * softplus((rail_margin - V(out, vssa)) / clamp_width);
  I(x, vdda)   <+ clamp_g * clamp_width * softplus((V(x, vssa) - vsup) / clamp_width);
  I(vssa, x)   <+ clamp_g * clamp_width * softplus(-V(x, vssa) / clamp_width);

  // quiescent supply current
  I(vdda, vssa) <+ mode_idd;
end

endmodule
