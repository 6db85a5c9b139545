* ==============================================================================
* trim_block_fixture.inc: trim reference and both DACs
* ==============================================================================
* The including deck loads the models and sets vdd_deck.

.include ../../spice/trim_reference.spice
.include ../../spice/trim_dac_n.spice
.include ../../spice/trim_dac_p.spice

.csparam vdd_deck = {vdd_deck}

* ------------------------------------------------------------------------------
* Supply and code pins
* ------------------------------------------------------------------------------
vdda     vdda    0       {vdd_deck}

* The code is set as a voltage on vcode (0 to 31) and decoded into the five
* pins, so that one alter changes the code and the pins follow vdda.
vcode    code_in 0       0
rcode    code_in 0       1meg
bd4      d4      0       v = v(vdda) * (floor((v(code_in) + 0.5) / 16) - 2 * floor((v(code_in) + 0.5) / 32))
bd3      d3      0       v = v(vdda) * (floor((v(code_in) + 0.5) / 8)  - 2 * floor((v(code_in) + 0.5) / 16))
bd2      d2      0       v = v(vdda) * (floor((v(code_in) + 0.5) / 4)  - 2 * floor((v(code_in) + 0.5) / 8))
bd1      d1      0       v = v(vdda) * (floor((v(code_in) + 0.5) / 2)  - 2 * floor((v(code_in) + 0.5) / 4))
bd0      d0      0       v = v(vdda) * (floor(v(code_in) + 0.5)        - 2 * floor((v(code_in) + 0.5) / 2))

* ------------------------------------------------------------------------------
* Reference and DACs
* ------------------------------------------------------------------------------
* Each output is held at its pair's source voltage at its own end of the
* common-mode range (NMOS pair 1.0 V below vdda, PMOS pair at 1.2 V).
xref     vdda 0 iref_n iref_p 0 trim_reference

vouta_n  outa_n  vdda    -1.0
voutb_n  outb_n  vdda    -1.0
xdac_n   vdda 0 iref_n outa_n outb_n d4 d3 d2 d1 d0 trim_dac_n

vouta_p  outa_p  0       1.2
voutb_p  outb_p  0       1.2
xdac_p   vdda 0 iref_p outa_p outb_p d4 d3 d2 d1 d0 trim_dac_p
