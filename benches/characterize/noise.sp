* noise: input-referred voltage noise of the follower
* ==============================================================================
* noise.sp: input voltage noise density at 1, 10 and 100 kHz
* ==============================================================================
.include spice/opamp_rrio.spice

* The source resistor is made noiseless so that the figure is the amplifier's
* own. A 1 kOhm source adds 4.1 nV/sqrt(Hz) at 27 C.
.param lp = 0
vdd   vdda  0     {vdd}
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     dc {vdd/2} ac 1
rsp   cm    inp   1k    noisy=0
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* KLU breaks .noise, so this deck uses the Sparse solver.
.options sparse

* The kit reads a fully-on nfet_g5v0d10v5 low or negative in .noise. The trim
* DACs hold such switches, and they make less than 1e-8 of the output noise
* power (characterization document, section 6).

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let out_dev = 1e3
op
if length(op1.v(out)) > 0
  let out_dev = 1000*abs(op1.v(out) - vsup/2)
end
destroy all

* ten points a decade from 100 Hz, so index 10, 20 and 30 are the readings
noise v(out) vcm dec 10 100 1meg
setplot noise1
let targets = vector(3)
let targets[0] = 1e3
let targets[1] = 1e4
let targets[2] = 1e5
let index = (vector(3) + 1)*10
let density = vector(3)
let wrong = 0
let k = 0
while k < 3
  let at = index[k]
  let freq = frequency[at]
  echo "frequency at index $&at = $&freq"
  if abs(freq/targets[k] - 1) > 1e-3
    let wrong = 1
  end
  let density[k] = 1e9*inoise_spectrum[at]
  let k = k + 1
end

* A negative sum of contributions shows up as NaN, which fails every compare.
let finite = 0
if vecmin(density) > 0
  let finite = 1
end

echo "out_dev_mv = $&out_dev"
if out_dev > 50
  echo "ERROR: output left VDDA/2 by more than 50 mV, no figures"
else
  if wrong > 0
    echo "ERROR: the noise sweep no longer puts 1, 10 and 100 kHz at index 10, 20, 30"
  else
    if finite < 1
      echo "ERROR: the noise density is not a positive number, no figures"
    else
      let density_1k = density[0]
      let density_10k = density[1]
      let density_100k = density[2]
      echo "noise_1k_nv = $&density_1k"
      echo "noise_10k_nv = $&density_10k"
      echo "noise_100k_nv = $&density_100k"
    end
  end
end
.endc
.end
