* tb_pnp: dVbe of nespi_pnp_array at 100 nA in each emitter, base and collector grounded

Vdd vdd 0 {vdd}
XDUT e1 e8 0 0 nespi_pnp_array
Ie1 0 e1 100n
Ie8 0 e8 100n

* absolute temperature of the run, for U_T
Btemp kelvin 0 V = temper + 273.15

.control
set num_threads=1
op
let vbe1 = v(e1)
let vbe8 = v(e8)
let dvbe = vbe1 - vbe8
let ut_ln8 = 1.380649e-23 * v(kelvin) / 1.602176634e-19 * ln(8)
let n_eff = dvbe / ut_ln8
let error_pct = abs(n_eff - 1) * 100
print vbe1 vbe8 dvbe ut_ln8 n_eff error_pct
.endc
.end
