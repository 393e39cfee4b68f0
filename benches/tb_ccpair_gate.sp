* tb_ccpair_gate: gate capacitance of nespi_ccpair side A at 0.85 GHz, biased as the detector's MN1

Vdd vdd 0 {vdd}

* bias pair, side A diode-connected at 100 nA
Iref vdd vb 100n
XBIAS vb 0 vb 0 0 0 nespi_ccpair
Cbypass vb 0 10p

* device under test, GA at DET and GB at VB
XDUT da db det vb 0 0 nespi_ccpair
Rda vdd da 4.5meg
Rdb vdd db 4.5meg
Vdet det vb dc 0 ac 1

.control
set num_threads=1
op
let vb_v = v(vb)
let da_v = v(da)
let da_na = (v(vdd) - v(da)) / 4.5e6 * 1e9
let da_ratio = da_na / 100
print vb_v da_v da_na da_ratio

* Vdet drives DET from its positive node, so the current into DET is -i(Vdet).
* The kit's models are quasi-static (acnqsmod = 0), so the channel's share of the
* figure assumes that a weak-inversion channel of L 2.5 um follows 0.85 GHz.
ac lin 1 0.85e9 0.85e9
let omega = 2 * pi * 0.85e9
let y_det = -i(Vdet) / v(det)
let c_gate_ff = imag(y_det) / omega * 1e15
let g_gate_us = real(y_det) * 1e6
print c_gate_ff g_gate_us
.endc
.end
