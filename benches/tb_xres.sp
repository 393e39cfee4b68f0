* tb_xres: DC resistance of nespi_xres_array, and its change from 27 C to -40 C and 85 C

* 10 mV keeps the kit's voltage and substrate coefficients under 1e-4
XDUT p 0 0 nespi_xres_array
Vp p 0 10m

.control
set num_threads=1
op
let r_kohm = 10m / -i(Vp) / 1k
print r_kohm
option temp=27
op
let r = 10m / -i(Vp)
option temp=-40
op
let r = 10m / -i(Vp)
option temp=85
op
let r = 10m / -i(Vp)
let cold_rise_pct = (op3.r / op2.r - 1) * 100
let hot_fall_pct = (1 - op4.r / op2.r) * 100
print cold_rise_pct hot_fall_pct
.endc
.end
