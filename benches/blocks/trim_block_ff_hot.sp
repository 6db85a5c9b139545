trim reference and DAC block bench, ff 3.6 V 125 C, res and cap low
* ==============================================================================
* trim_block_ff_hot.sp: trim reference and DACs at the ff_hot corner
* ==============================================================================

* models
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_global.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice

.param vdd_deck = 3.6
.include trim_block_fixture.inc

.control
set num_threads=1
set temperatures = ( 125 )
.include trim_block_checks.inc
.endc

.end
