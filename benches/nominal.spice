* nominal gains of the chain at tt, by which the benches refer a measured voltage to the sense input;
* one place, so that a change of Cs1 is made once
* front_gain_nom: the buffer output that phi1 leaves on Cs1 per volt of sense voltage (sampler bench),
*   set so that front_gain_nom x cs_cd1_nom = 13.9, the product that maps +-72 mV onto the references
* cs_cd1_nom: Cs1 / Cdac1 of brs_modulator with the perimeter counted (0.898 and 0.593 pF)
* cs_ci1_nom: Cs1 / Cint1 of brs_modulator from the drawn sizes
.param front_gain_nom = 9.18
.param cs_cd1_nom = 1.515
.param cs_ci1_nom = 0.461
.csparam front_gain_nom = {front_gain_nom}
.csparam cs_cd1_nom = {cs_cd1_nom}
.csparam cs_ci1_nom = {cs_ci1_nom}
