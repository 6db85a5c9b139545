* thd: follower distortion at 10 kHz
* ==============================================================================
* thd.sp: distortion of a 10 kHz sine, 0.3 V from each rail
* ==============================================================================
.include spice/opamp_rrio.spice

.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vsrc  src   0     sin({vdd/2} {vdd/2-0.3} 10k)
rsp   src   inp   1k
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let amplitude = @vsrc[coeffs][1]
let omega = 2*pi*@vsrc[coeffs][2]
let harmonics = 60
let counted = 20

* One period settles and two are analysed. Harmonics 2 to 10 read the same to
* 0.001 dB at half the step limit.
save src out
tran 20n 300u 100u 20n

* Fourier sums over whole periods
* linearize keeps both end points of the window, so the last one is dropped,
* and the mean is taken out first so that it does not leak into the cosines.
linearize src out
let last = length(time) - 2
let t = time[0,last]
let output = v(out)[0,last]
let input = v(src)[0,last]
let output = output - mean(output)
let input = input - mean(input)
let amplitude_out = vector(harmonics + 1)
let amplitude_in = vector(harmonics + 1)
let h = 1
while h <= harmonics
  let c = 2*mean(output*cos(h*omega*t))
  let s = 2*mean(output*sin(h*omega*t))
  let amplitude_out[h] = sqrt(c^2 + s^2)
  let c = 2*mean(input*cos(h*omega*t))
  let s = 2*mean(input*sin(h*omega*t))
  let amplitude_in[h] = sqrt(c^2 + s^2)
  let h = h + 1
end
let relative_out = amplitude_out/amplitude_out[1]
let relative_in = amplitude_in/amplitude_in[1]
let relative_db = db(relative_out + 1e-30)
print relative_db

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* The output carries harmonics near -90 dBc up to the 22nd, so THD sums
* harmonics 2 to 20. Harmonics 41 to 60
* show the numerical floor of the output.
let distortion_out = sqrt(mean(relative_out[2,counted]^2)*(counted - 1))
let distortion_in = sqrt(mean(relative_in[2,counted]^2)*(counted - 1))
let floor_out = db(vecmax(relative_out[41,harmonics]))
let fundamental = amplitude_out[1]
let h2 = db(relative_out[2])
let h3 = db(relative_out[3])
let floor_in = db(distortion_in + 1e-30)
echo "fundamental_v = $&fundamental"
if abs(fundamental/amplitude - 1) > 0.01
  echo "ERROR: the fundamental is more than 1 % off the input amplitude, no figures"
else
  let thd_db = db(distortion_out)
  let thd_pct = 100*distortion_out
  echo "h2_dbc = $&h2"
  echo "h3_dbc = $&h3"
  echo "floor_input_db = $&floor_in"
  echo "floor_output_dbc = $&floor_out"
  echo "thd_db = $&thd_db"
  echo "thd_pct = $&thd_pct"
end
.endc
.end
