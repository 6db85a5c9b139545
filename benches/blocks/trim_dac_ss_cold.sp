trim_dac block bench, ss -40 C 3.0 V
* ==============================================================================
* trim_dac_ss_cold.sp: trim DAC block bench at the ss_cold corner
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd_deck  = 3.0
.param temp_deck = -40
.include trim_dac_fixture.inc

.control
set num_threads=1
.include trim_dac_checks.inc
.endc

.end
