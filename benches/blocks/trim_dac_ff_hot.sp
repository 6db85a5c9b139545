trim_dac block bench, ff 125 C 3.6 V
* ==============================================================================
* trim_dac_ff_hot.sp: trim DAC block bench at the ff_hot corner
* ==============================================================================

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.param vdd_deck  = 3.6
.param temp_deck = 125
.include trim_dac_fixture.inc

.control
set num_threads=1
.include trim_dac_checks.inc
.endc

.end
