* tb_det_step: rise time of OUTP - OUTN of nespi_detector for a carrier switched on, and the bandwidth it implies

.param cload = 0.5p
.param cota = 0.25p
.option method=gear reltol=1e-4

Vdd vdd 0 {vdd}
XDUT vdd 0 det vb ibias outp outn nespi_detector
Vbias vdd ibias_src 0
Ibias ibias_src ibias 100n
Rdet det vb 10meg
Cloadp outp 0 {cload}
Cloadn outn 0 {cload}
Cotap outp 0 {cota}
Cotan outn 0 {cota}

* The kit's models are quasi-static, so the rectified current does not depend
* on the carrier's frequency. 10 MHz keeps the run short and sits far above
* the low-pass, which leaves about 70 uV of it on OUTP. The carrier's
* amplitude ramps up over 0.5 us. Switched on at once, it hands the drain a
* net charge that shows as 30 to 40 uV on the outputs within 0.2 us and puts
* the 10 % point early.
.param amplitude = {sqrt(2 * 50 * 10^((-45 - 30) / 10)) * 10^(7.35 / 20)}
.param carrier = 10meg
.param start = 1u
.param ramp = 0.5u
Bsig det vb V = min(max((time - {start}) / {ramp}, 0), 1) * {amplitude} * cos(2 * pi * {carrier} * (time - {start}))

* Two ideal 300 kHz poles take the carrier's ripple off OUTP - OUTN before
* the crossings are found, and lengthen the rise time by about 0.3 %.
Ediff diff1 0 outp outn 1
Rsmooth1 diff1 diff2 1k
Csmooth1 diff2 0 530.5p
Ebuffer diff3 0 diff2 0 1
Rsmooth2 diff3 diff4 1k
Csmooth2 diff4 0 530.5p

.control
set num_threads=1
save v(diff4)
tran 2.5n 61u 0 2.5n
let diff = v(diff4)
meas tran rest avg diff from=0.5u to=1u
meas tran final avg diff from=56u to=61u
let step = final - rest
let low = rest + 0.1 * step
let high = rest + 0.9 * step
meas tran t10 when diff=low fall=1
meas tran t90 when diff=high fall=1
let rise_us = (t90 - t10) / 1u
let step_mv = step / 1m
let bw_khz = 0.35 / (t90 - t10) / 1k
print step_mv rise_us bw_khz
.endc
.end
