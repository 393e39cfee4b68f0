* tb_det_rf: rectified output of nespi_detector for -45 dBm behind the worst match, quasi-static over the carrier phase

.param cload = 0.5p
.param cota = 0.25p
.option reltol=1e-9 abstol=1e-18 vntol=1e-12

Vdd vdd 0 {vdd}
XDUT vdd 0 det vb ibias outp outn nespi_detector
Vbias vdd ibias_src 0
Ibias ibias_src ibias 100n
Rdet det vb 10meg
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Cotap outp 0 {cota}
Cotan outn 0 {cota}

* Switched in by alter: the gate drive, the output clamps and the currents
* that stand in for the rectified drain currents.
Vgate gate vb dc 0
Rgate gate det 1e15
Vclampp clampp 0 dc 0
Rclampp clampp outp 1e15
Vclampn clampn 0 dc 0
Rclampn clampn outn 1e15
Irectp outp 0 dc 0
Irectn outn 0 dc 0

.control
set num_threads=1
* half-EMF at -45 dBm from 50 ohm, times the worst match gain
let v_emf_mv = sqrt(2 * 50 * 10^((-45 - 30) / 10)) / 1m
let match_gain_db = 7.35
let v_det_mv = v_emf_mv * 10^(match_gain_db / 20)
print v_emf_mv match_gain_db v_det_mv
set amplitude = $&v_det_mv

* Each op opens a plot of its own, so figures carried across runs are kept
* as variables.
op
let rest = v(xdut.dp) - v(xdut.dn)
set rest = $&rest
let rest_outp = v(outp)
let rest_outn = v(outn)
set rest_outp = $&rest_outp
set rest_outn = $&rest_outn

* gate driven directly, drains held through the filter resistors at rest
alter rdet = 1e15
alter rgate = 1e-3
alter vclampp dc = $rest_outp
alter vclampn dc = $rest_outn
alter rclampp = 1e-3
alter rclampn = 1e-3
op
let pair = -i(vdd) - i(vbias) - i(vclampp) - i(vclampn)
set pair0 = $&pair
let clampp = -i(vclampp)
let clampn = -i(vclampn)
set clampp0 = $&clampp
set clampn0 = $&clampn

set phases = 16
set sum = 0
set sump = 0
set sumn = 0
set drains = 0
set k = 0
repeat $phases
  let x = $amplitude * 1m * cos(2 * pi * ($k + 0.5) / $phases)
  alter vgate dc = $&x
  op
  let total = $sum + (-i(vdd) - i(vbias) - i(vclampp) - i(vclampn))
  set sum = $&total
  let totalp = $sump - i(vclampp)
  let totaln = $sumn - i(vclampn)
  set sump = $&totalp
  set sumn = $&totaln
  let shift = $drains + v(xdut.dp) - v(xdut.dn) - $rest
  set drains = $&shift
  let next = $k + 1
  set k = $&next
end
* The two sides have equal loads and filters, so the rectified current
* splits between the drains as the clamp currents do.
let rect = $sum / $phases - $pair0
set rect = $&rect
let risep = $sump / $phases - $clampp0
let risen = $sumn / $phases - $clampn0
let rectp = $rect * risep / (risep + risen)
let rectn = $rect * risen / (risep + risen)
set rectp = $&rectp
set rectn = $&rectn
let clamped = $drains / $phases
set clamped = $&clamped

* the rectified currents drawn from the drain nodes, outputs free again
alter vgate dc = 0
alter rgate = 1e15
alter rdet = 10meg
alter rclampp = 1e15
alter rclampn = 1e15
alter irectp dc = $rectp
alter irectn dc = $rectn
op
let rect_na = $rect / 1n
let rect_p_na = $rectp / 1n
let clamped_mv = $clamped / 1m
let delta_mv = (v(xdut.dp) - v(xdut.dn) - $rest) / 1m
let vout_mv = -delta_mv
let falls = delta_mv lt 0
print rect_na rect_p_na clamped_mv delta_mv vout_mv falls
.endc
.end
