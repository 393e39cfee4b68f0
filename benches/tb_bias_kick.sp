* tb_bias_kick: 2 nA for 200 ns into the gate line of nespi_bias, then the core current after 300 us

Vdd vdd 0 {vdd}
XDUT vdd 0 iout nespi_bias

* MN0: four units of W 2.5 L 2.5 um, diode-connected
XMN0a iout iout 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0b iout iout 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0c iout iout 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0d iout iout 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5

Ikick 0 xdut.pg pulse(0 2n 10u 1n 1n 200n 1)

* core current, read on a copy of the resistor held at the core's resistor voltages
XREF rp rn 0 nespi_xres_array
Erp rp 0 xdut.rb 0 1
Ern rnm 0 xdut.eb 0 1
Vref rnm rn 0

* With the default reltol a 1 us step limit made the start from zero ten times
* slower than a 20 ns one, so both transient decks tighten it.
.option reltol=1e-4

.control
set num_threads=1
op
let core_op = -i(Vref) / 1n
tran 100n 300u 0 1u
let core = -i(Vref) / 1n
let core_op_na = op1.core_op
meas tran core_end_na find core at=300u
meas tran core_max_na max core from=10u to=300u
meas tran core_min_na min core from=10u to=300u
let kick_err_pct = abs(core_end_na / core_op_na - 1) * 100
let swing_pct = (core_max_na - core_min_na) / core_op_na * 100
print core_op_na kick_err_pct swing_pct
.endc
.end
