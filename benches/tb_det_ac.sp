* tb_det_ac: baseband response of nespi_detector from DET to OUTP - OUTN, with the stated load on both outputs

.param cload = 0.5p
.param cota = 0.25p

Vdd vdd 0 {vdd}
XDUT vdd 0 det vb ibias outp outn nespi_detector
Vbias vdd ibias_src 0
Ibias ibias_src ibias 100n

* DET sits at VB through 10 Mohm at DC, and the stimulus reaches it through
* 1 F. The 10 Mohm moves VB by a few percent of DET at baseband, so the gain
* is taken against DET - VB.
Rdet det vb 10meg
Vsig sig 0 dc 0 ac 1
Csig sig det 1

Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Cotap outp 0 {cota}
Cotan outn 0 {cota}

.control
set num_threads=1
op
let ir_l_mv = (v(vdd) - v(xdut.dp)) / 1m
print ir_l_mv
ac dec 50 10 10meg
let diff = (v(outp) - v(outn)) / (v(det) - v(vb))
let mag = abs(diff)
meas ac at100 find mag at=100
let gain = at100
let edge = gain / sqrt(2)
meas ac bw_hz when mag=edge fall=1
let gain_db = 20 * log10(gain)
let bw_khz = bw_hz / 1k
print gain gain_db bw_khz
.endc
.end
