* ==============================================================================
* opamp_rrio.spice: trimmed rail-to-rail operational amplifier
* ==============================================================================

.subckt opamp_rrio vdda vssa inp inn out trimp4 trimp3 trimp2 trimp1 trimp0
+ trimn4 trimn3 trimn2 trimn1 trimn0 lp
xbias  vdda vssa ibn ibp ibo ibnb ibpb lp bias
xcore  vdda vssa inp inn xp xn ap an ibn ibp refn refp vcn vcp dn3 dp3 sna snb spa spb
+ lp input_core
xibias vdda vssa ibnb ibpb refn refp vcn vcp dn3 dp3 lp input_bias
xtref  vdda vssa itrimn itrimp iset trim_reference
* outa of each DAC takes the coded sink on the inn side, so the measured
* offset rises with the code
xdacn  vdda vssa itrimn snb sna trimn4 trimn3 trimn2 trimn1 trimn0 trim_dac_n
xdacp  vdda vssa itrimp spb spa trimp4 trimp3 trimp2 trimp1 trimp0 trim_dac_p
xout   vdda vssa xp xn ap an out ibo iset lp output_stage

* wire estimates between blocks
cw1    ibn    vssa  20f
cw2    ibp    vssa  20f
cw3    ibo    vssa  20f
cw4    itrimn vssa  15f
cw5    itrimp vssa  15f
cw6    xp     vssa  15f
cw15   xn     vssa  15f
cw16   iset   vssa  15f
cw7    ibnb   vssa  20f
cw8    ibpb   vssa  20f
cw9    refn   vssa  10f
cw10   refp   vssa  10f
cw11   vcn    vssa  10f
cw12   vcp    vssa  10f
cw13   dn3    vssa  10f
cw14   dp3    vssa  10f
cw17   lp     vssa  20f
.ends opamp_rrio
