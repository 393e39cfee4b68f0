* tb_det_cap: capacitance at DET of nespi_detector at 0.85 GHz, Im(Y)/omega, biased as in the block

.param cload = 0.5p
.param cota = 0.25p

Vdd vdd 0 {vdd}
XDUT vdd 0 det vb ibias outp outn nespi_detector
Vbias vdd ibias_src 0
Ibias ibias_src ibias 100n
Rdet det vb 10meg
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Cotap outp 0 {cota}
Cotan outn 0 {cota}

* The stimulus reaches DET through 1 F and an ammeter, so DET keeps its DC at VB.
Vsig sig 0 dc 0 ac 1
Csig sig probe 1
Vprobe probe det 0

.control
set num_threads=1
op
* The kit's models are quasi-static (acnqsmod = 0).
ac lin 1 0.85e9 0.85e9
let omega = 2 * pi * 0.85e9
let y_det = i(Vprobe) / v(det)
let c_det_ff = imag(y_det) / omega / 1f
let g_det_us = real(y_det) / 1u
let centred_ff = 119.3
let shift_ff = c_det_ff - centred_ff
print c_det_ff g_det_us shift_ff
.endc
.end
