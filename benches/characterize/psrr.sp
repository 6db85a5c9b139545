* psrr: supply rejection of the follower
* ==============================================================================
* psrr.sp: rejection of a VDDA ripple at 100 Hz to 1 MHz
* ==============================================================================
.include spice/opamp_rrio.spice

* PSRR is 20 log10(1/|v(out)/v(vdda)|) in dB. The input and the load return to
* sources referred to ground, so only VDDA carries the ripple.
.param lp = 0
vdd   vdda  0     dc {vdd} ac 1
vlp   lp    0     {lp*vdd}
vmid  mid   0     {vdd/2}
vcm   cm    0     {vdd/2}
rsp   cm    inp   1k
xdut  vdda  0 inp out out vdda 0 0 0 0 vdda 0 0 0 0 lp opamp_rrio
rl    out   mid   50k
cl    out   0     10p

* keeps the ac analysis' own operating point as plot op1
.option keepopinfo

.control
set num_threads=1

* A failed operating point must fail here, not fall back to a transient one.
optran 1 1 1 0 10u 0

let vsup = @vdd[dc]
let out_dev = 1e3
ac dec 20 10 10meg
if length(op1.v(out)) > 0
  let out_dev = 1000*abs(op1.v(out) - vsup/2)
end
setplot ac1
let rejection = -db(v(out)/v(vdda))

* A failed measure keeps the value set here, which no result can take.
let psrr_100 = -1e3
let psrr_10k = -1e3
let psrr_100k = -1e3
let psrr_1meg = -1e3
meas ac psrr_100 find rejection at=100
meas ac psrr_10k find rejection at=10k
meas ac psrr_100k find rejection at=100k
meas ac psrr_1meg find rejection at=1meg
let lost = (psrr_100 lt -1e2) + (psrr_10k lt -1e2) + (psrr_100k lt -1e2) + (psrr_1meg lt -1e2)

echo "out_dev_mv = $&out_dev"
if out_dev > 50
  echo "ERROR: output left VDDA/2 by more than 50 mV, no figures"
else
  if lost > 0
    echo "ERROR: a measure found no value, no figures"
  else
    echo "psrr_100hz_db = $&psrr_100"
    echo "psrr_10khz_db = $&psrr_10k"
    echo "psrr_100khz_db = $&psrr_100k"
    echo "psrr_1mhz_db = $&psrr_1meg"
  end
end
.endc
.end
