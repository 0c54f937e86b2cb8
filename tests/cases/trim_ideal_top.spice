* trim_ideal_top.spice: behavioural stand-in with a known trim table
* VREF = 0.6 V * (1 + 0.00775 * (code - 7.5)) * (1 - 2e-6 * (T - 27)^2), plus
* 1% per volt of supply above 1.8 V. Test input only, never part of the macro.
.subckt teal_anchor VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 VREF
bref VREF VSS V = 0.6 * (1 + 0.00775 * (((v(TRIM0) > 0.9) ? 1 : 0) + ((v(TRIM1) > 0.9) ? 2 : 0) + ((v(TRIM2) > 0.9) ? 4 : 0) + ((v(TRIM3) > 0.9) ? 8 : 0) - 7.5)) * (1 - 2e-6 * (temper - 27) * (temper - 27)) * (1 + 0.01 * (v(VDD) - 1.8)) * ((v(EN) > 0.9) ? 1 : 0)
.ends teal_anchor
