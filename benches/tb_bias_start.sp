* tb_bias_start: nespi_bias started by supply ramps of 10 us and 1 ms and from the zero-current state

* A: 10 us ramp, B: 1 ms ramp, C: full supply with the gate line held at VDD for the initial point
Vdda vdda 0 pwl(0 0 10u {vdd})
Vddb vddb 0 pwl(0 0 1m {vdd})
Vddc vddc 0 {vdd}
XA vdda 0 iouta nespi_bias
XB vddb 0 ioutb nespi_bias
XC vddc 0 ioutc nespi_bias
.ic v(xc.pg)={vdd}

* MN0 on each output: four units of W 2.5 L 2.5 um, diode-connected
XMN0a1 iouta iouta 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0a2 iouta iouta 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0a3 iouta iouta 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0a4 iouta iouta 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0b1 ioutb ioutb 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0b2 ioutb ioutb 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0b3 ioutb ioutb 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0b4 ioutb ioutb 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0c1 ioutc ioutc 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0c2 ioutc ioutc 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0c3 ioutc ioutc 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5
XMN0c4 ioutc ioutc 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=2.5

* core currents, read on copies of the resistor held at each core's resistor voltages
XREFa rpa rna 0 nespi_xres_array
Erpa rpa 0 xa.rb 0 1
Erna rnma 0 xa.eb 0 1
Vrefa rnma rna 0
XREFb rpb rnb 0 nespi_xres_array
Erpb rpb 0 xb.rb 0 1
Ernb rnmb 0 xb.eb 0 1
Vrefb rnmb rnb 0
XREFc rpc rnc 0 nespi_xres_array
Erpc rpc 0 xc.rb 0 1
Ernc rnmc 0 xc.eb 0 1
Vrefc rnmc rnc 0

* With the default reltol a 1 us step limit made the start from zero ten times
* slower than a 20 ns one, so both transient decks tighten it.
.option reltol=1e-4

.control
set num_threads=1
op
let core_op = -i(Vrefc) / 1n
tran 1u 1.5m 0 5u
let core_op_na = op1.core_op
let error_10us = abs(-i(Vrefa) / 1n / core_op_na - 1) * 100
let error_1ms = abs(-i(Vrefb) / 1n / core_op_na - 1) * 100
let error_zero = abs(-i(Vrefc) / 1n / core_op_na - 1) * 100
meas tran start_10us_err_pct find error_10us at=1.5m
meas tran start_1ms_err_pct find error_1ms at=1.5m
meas tran start_zero_err_pct find error_zero at=1.5m
meas tran start_10us_s when error_10us=5 fall=last
meas tran start_1ms_s when error_1ms=5 fall=last
meas tran start_zero_s when error_zero=5 fall=last
let start_err_pct = max(max(start_10us_err_pct, start_1ms_err_pct), start_zero_err_pct)
print core_op_na start_err_pct
.endc
.end
