trim_dac block bench, sf 125 C 3.0 V
* ==============================================================================
* trim_dac_sf_hot.sp: trim DAC block bench at the sf_hot corner
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice sf
.param vdd_deck  = 3.0
.param temp_deck = 125
.include trim_dac_fixture.inc

.control
set num_threads=1
.include trim_dac_checks.inc
.endc

.end
