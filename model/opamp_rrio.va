// ==============================================================================
// opamp_rrio.va: behavioural model of the trimmed rail-to-rail amplifier
// ==============================================================================

`include "constants.vams"
`include "disciplines.vams"

module opamp_rrio(vdda, vssa, inp, inn, out, trimp4, trimp3, trimp2, trimp1, trimp0,
                  trimn4, trimn3, trimn2, trimn1, trimn0);

inout  vdda, vssa, out;
input  inp, inn;
input  trimp4, trimp3, trimp2, trimp1, trimp0;
input  trimn4, trimn3, trimn2, trimn1, trimn0;
electrical vdda, vssa, inp, inn, out;
electrical trimp4, trimp3, trimp2, trimp1, trimp0;
electrical trimn4, trimn3, trimn2, trimn1, trimn0;
electrical x, z;

// ------------------------------------------------------------------------------
// Parameters
// ------------------------------------------------------------------------------

// pair transconductance, mid-supply and own end of the range
parameter real gm_n_mid     = 71.6e-6   from (0:inf);
parameter real gm_p_mid     = 67.1e-6   from (0:inf);
parameter real gm_n_end     = 149e-6    from (0:inf);
parameter real gm_p_end     = 145e-6    from (0:inf);

// handovers, the lower one above vssa and the upper one below vdda
parameter real v_low        = 1.10      from [0:inf);
parameter real v_high       = 1.33      from [0:inf);
parameter real width_low    = 0.067     from (0:inf);
parameter real width_high   = 0.068     from (0:inf);
parameter real peak_low     = 0.09      from [0:inf);
parameter real peak_high    = 0.11      from [0:inf);

// offset at mid code and trim step of each pair
parameter real vos_n0       = 0.0;
parameter real vos_p0       = 0.0;
parameter real step_n       = 0.651e-3;
parameter real step_p       = 0.649e-3;

// first stage, compensation and output stage
parameter real r1           = 36.2e6    from (0:inf);
parameter real c1           = 3.17e-12  from (0:inf);
parameter real cc           = 3.68e-12  from (0:inf);
parameter real rz           = 4.49e3    from (0:inf);
parameter real gm2          = 1.14e-3   from (0:inf);
parameter real r2           = 94.4e3    from (0:inf);
parameter real idd          = 318e-6    from [0:inf);

// large signal
// i1_max is the first-stage current that slews Cc, and the output stops
// rail_margin short of each rail. Neither is fitted by the model bench.
parameter real i1_max       = 40e-6     from (0:inf);
parameter real rail_margin  = 0.03      from [0:inf);
parameter real clamp_g      = 1.0       from (0:inf);
parameter real clamp_width  = 0.01      from (0:inf);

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

analog begin
  vsup  = V(vdda, vssa);
  vhalf = vsup / 2;
  vcm   = (V(inp, vssa) + V(inn, vssa)) / 2;
  vid   = V(inp, inn);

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
  // carries its tail plus the other pair's current through its 1:3 mirror.
  on_n  = logistic((vcm - v_low) / width_low);
  off_p = logistic((vcm - (vsup - v_high)) / width_high);
  gm_n  = gm_n_mid * on_n + (gm_n_end - gm_n_mid) * off_p;
  gm_p  = gm_p_mid * (1 - off_p) + (gm_p_end - gm_p_mid) * (1 - on_n);

  // handover peaks
  peak  = 1 + 4 * peak_low * on_n * (1 - on_n) + 4 * peak_high * off_p * (1 - off_p);
  gm    = (gm_n + gm_p) * peak;

  // offset, each pair weighted by its share of gm
  share_n = gm_n / (gm_n + gm_p);
  vos_n   = vos_n0 + (code_n - 16) * step_n;
  vos_p   = vos_p0 + (code_p - 16) * step_p;
  vos     = share_n * vos_n + (1 - share_n) * vos_p;

  // first stage into x, slew limited
  // x is referred to VDDA/2, where the output stage carries no signal current.
  i1 = i1_max * tanh(gm * (vid - vos) / i1_max);
  I(x, vssa) <+ i1;
  I(x, vssa) <+ (V(x, vssa) - vhalf) / r1;
  I(x, vssa) <+ c1 * ddt(V(x, vssa));

  // Miller capacitor with its zero resistor
  I(x, z)   <+ V(x, z) / rz;
  I(z, out) <+ cc * ddt(V(z, out));

  // output stage
  i2 = gm2 * (vhalf - V(x, vssa)) - (V(out, vssa) - vhalf) / r2;
  I(vdda, out) <+ i2;

  // rail clamps on out and x
  I(out, vdda) <+ clamp_g * clamp_width * softplus((V(out, vssa) - vsup + rail_margin) / clamp_width);
  I(vssa, out) <+ clamp_g * clamp_width * softplus((rail_margin - V(out, vssa)) / clamp_width);
  I(x, vdda)   <+ clamp_g * clamp_width * softplus((V(x, vssa) - vsup) / clamp_width);
  I(vssa, x)   <+ clamp_g * clamp_width * softplus(-V(x, vssa) / clamp_width);

  // quiescent supply current
  I(vdda, vssa) <+ idd;
end

endmodule
