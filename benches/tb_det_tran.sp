* tb_det_tran: rectified drain shift of nespi_detector under a 0.85 GHz carrier, full transient, outputs held at rest

.param cload = 0.5p
.param cota = 0.25p
.option method=gear reltol=1e-5

Vdd vdd 0 {vdd}
XDUT vdd 0 det vb ibias outp outn nespi_detector
Vbias vdd ibias_src 0
Ibias ibias_src ibias 100n
Rdet det vb 10meg
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Cotap outp 0 {cota}
Cotan outn 0 {cota}

* The outputs are held at rest through the filter resistors, so the drains
* settle in tens of ns instead of the low-pass's 10 us. The quasi-static
* bench reports the same shift as clamped_mv.
Vclampp clampp 0 dc 0
Rclampp clampp outp 1e15
Vclampn clampn 0 dc 0
Rclampn clampn outn 1e15

* The carrier source sits between VB and DET. Fed through a 1 F capacitor
* instead, the carrier read 0.19 to 0.23 mV here, because the capacitor's
* charge swamps the integrator's error control.
Vsig det vb dc 0 sin(0 {amplitude} 0.85g)

.param amplitude = {sqrt(2 * 50 * 10^((-45 - 30) / 10)) * 10^(7.35 / 20)}

.control
set num_threads=1
op
let rest_outp = v(outp)
let rest_outn = v(outn)
set rest_outp = $&rest_outp
set rest_outn = $&rest_outn
let rest = v(xdut.dp) - v(xdut.dn)
set rest = $&rest
alter vclampp dc = $rest_outp
alter vclampn dc = $rest_outn
alter rclampp = 1e-3
alter rclampn = 1e-3
save v(xdut.dp) v(xdut.dn)
tran 20p 0.4u 0 20p
let diff = v(xdut.dp) - v(xdut.dn)
meas tran settled avg diff from=0.2u to=0.4u
meas tran early avg diff from=0.1u to=0.2u
let tran_mv = (settled - $rest) / 1m
let drift_mv = (settled - early) / 1m
print tran_mv drift_mv
.endc
.end
