* tb_bias_op: operating point of nespi_bias with the detector's MN0 diode on IOUT

Vdd vdd 0 {vdd}
XDUT vdd 0 iout nespi_bias

* MN0: four units of W 2.5 L 2.5 um, diode-connected
Vout iout mn0 0
XMN0a mn0 mn0 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0b mn0 mn0 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0c mn0 mn0 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0d mn0 mn0 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5

* The core current is read on a second nespi_xres_array whose ends are held
* at the voltages of the core's resistor, so it carries the same current.
XREF rp rn 0 nespi_xres_array
Erp rp 0 xdut.rb 0 1
Ern rnm 0 xdut.eb 0 1
Vref rnm rn 0

* resistor alone at 10 mV, as tb_xres
XRES rp10 0 0 nespi_xres_array
Vr10 rp10 0 10m

Btemp kelvin 0 V = temper + 273.15

.control
set num_threads=1
op
let core_na = -i(Vref) / 1n
let out_na = i(Vout) / 1n
let ratio = out_na / core_na
let idd_ua = -i(Vdd) / 1u
let r_kohm = 10m / -i(Vr10) / 1k
let ut_ln8 = 1.380649e-23 * v(kelvin) / 1.602176634e-19 * ln(8)
let ptat_na = ut_ln8 / (r_kohm * 1k) / 1n
let core_over_ptat = core_na / ptat_na
let ut_ln8_mv = ut_ln8 / 1m
let dvbe_mv = (v(xdut.ea) - v(xdut.eb)) / 1m
let dvbe_over_ut_ln8 = dvbe_mv / ut_ln8_mv
let offset_mv = (v(xdut.rb) - v(xdut.ea)) / 1m
let v_pg = v(xdut.pg)
let v_ea = v(xdut.ea)
let v_eb = v(xdut.eb)
let v_ng = v(xdut.ng)
let v_ld = v(xdut.ld)
let v_tail = v(xdut.tail)
let v_su = v(xdut.su)
let v_iout = v(iout)
print core_na out_na ratio idd_ua r_kohm ptat_na core_over_ptat
print ut_ln8_mv dvbe_mv dvbe_over_ut_ln8 offset_mv
print v_pg v_ea v_eb v_ng v_ld v_tail v_su v_iout
.endc
.end
