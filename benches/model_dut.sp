* model_dut: opamp_rrio as its compiled Verilog-A model
* ==============================================================================
* model_dut.sp: the model in place of the macro's subcircuit
* ==============================================================================
* benches/model.py includes the corner's parameter file ahead of this deck and
* points MODEL_OSDI at build/model/opamp_rrio.osdi. The file holds both
* parameter sets, and the model picks one by V(lp).

.control
pre_osdi $MODEL_OSDI
.endc

.subckt opamp_rrio vdda vssa inp inn out trimp4 trimp3 trimp2 trimp1 trimp0
+ trimn4 trimn3 trimn2 trimn1 trimn0 lp
nmodel vdda vssa inp inn out trimp4 trimp3 trimp2 trimp1 trimp0
+ trimn4 trimn3 trimn2 trimn1 trimn0 lp opamp_rrio_model
.ends opamp_rrio

.model opamp_rrio_model opamp_rrio
* lp low
+ gm_n_mid      = {gm_n_mid}       gm_p_mid      = {gm_p_mid}
+ gm_n_end      = {gm_n_end}       gm_p_end      = {gm_p_end}
+ v_low         = {v_low}          v_high        = {v_high}
+ width_low     = {width_low}      width_high    = {width_high}
+ peak_low      = {peak_low}       peak_high     = {peak_high}
+ vos_n0        = {vos_n0}         vos_p0        = {vos_p0}
+ step_n        = {step_n}         step_p        = {step_p}
+ r1            = {r1}             c1            = {c1}
+ cc            = {cc}             rz            = {rz}
+ gm2           = {gm2}            r2            = {r2}
+ idd           = {idd}
* lp high
+ gm_n_mid_lp   = {gm_n_mid_lp}    gm_p_mid_lp   = {gm_p_mid_lp}
+ gm_n_end_lp   = {gm_n_end_lp}    gm_p_end_lp   = {gm_p_end_lp}
+ v_low_lp      = {v_low_lp}       v_high_lp     = {v_high_lp}
+ width_low_lp  = {width_low_lp}   width_high_lp = {width_high_lp}
+ peak_low_lp   = {peak_low_lp}    peak_high_lp  = {peak_high_lp}
+ vos_n0_lp     = {vos_n0_lp}      vos_p0_lp     = {vos_p0_lp}
+ step_n_lp     = {step_n_lp}      step_p_lp     = {step_p_lp}
+ r1_lp         = {r1_lp}          c1_lp         = {c1_lp}
+ cc_lp         = {cc_lp}          rz_lp         = {rz_lp}
+ gm2_lp        = {gm2_lp}         r2_lp         = {r2_lp}
+ idd_lp        = {idd_lp}
