trim_dac block bench, tt 27 C 3.3 V
* ==============================================================================
* trim_dac.sp: trim DAC block bench at the typical corner
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd_deck  = 3.3
.param temp_deck = 27
.include trim_dac_fixture.inc

.control
set num_threads=1
.include trim_dac_checks.inc
.endc

.end
