* ==============================================================================
* opamp_rrio.spice: trimmed rail-to-rail operational amplifier
* ==============================================================================

.subckt opamp_rrio vdda vssa inp inn out trimp4 trimp3 trimp2 trimp1 trimp0
+ trimn4 trimn3 trimn2 trimn1 trimn0
xbias  vdda vssa ibn ibp ibo bias
xin    vdda vssa inp inn x fpa fpb fna fnb ibn ibp itrimn itrimp input_stage
xdacn  vdda vssa itrimn fpa fpb trimn4 trimn3 trimn2 trimn1 trimn0 trim_dac_n
xdacp  vdda vssa itrimp fna fnb trimp4 trimp3 trimp2 trimp1 trimp0 trim_dac_p
xout   vdda vssa x out ibo output_stage

* wire estimates between blocks
cw1    ibn    vssa  20f
cw2    ibp    vssa  20f
cw3    ibo    vssa  20f
cw4    itrimn vssa  15f
cw5    itrimp vssa  15f
cw6    x      vssa  15f
.ends opamp_rrio
