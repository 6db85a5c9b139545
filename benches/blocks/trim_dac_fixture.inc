* ==============================================================================
* trim_dac_fixture.inc: trim DAC testbench circuit
* ==============================================================================
* The including deck loads the models and sets vdd_deck and temp_deck.

.include ../../spice/trim_dac_n.spice
.include ../../spice/trim_dac_p.spice

* Lower gmin so that the zero-reference currents show device leakage rather
* than the 1 pS that ngspice places across every junction by default.
.option gmin=1e-15

.param iref_full = 1.08u
.param iref_mid  = 0.27u
.csparam vdd_deck  = {vdd_deck}
.csparam temp_deck = {temp_deck}
.csparam iref_full = {iref_full}
.csparam iref_mid  = {iref_mid}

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
* NMOS block, outputs at VDDA - 0.3 V
* ------------------------------------------------------------------------------

iref_n   vdda    iref_n  {iref_full}
vouta_n  vdda    outa_n  0.3
voutb_n  vdda    outb_n  0.3
xdac_n   vdda 0 iref_n outa_n outb_n d4 d3 d2 d1 d0 trim_dac_n

* ------------------------------------------------------------------------------
* PMOS block, outputs at 0.3 V
* ------------------------------------------------------------------------------

iref_p   iref_p  0       {iref_full}
vouta_p  outa_p  0       0.3
voutb_p  outb_p  0       0.3
xdac_p   vdda 0 iref_p outa_p outb_p d4 d3 d2 d1 d0 trim_dac_p
