* tb_spiral: L and Q of nespi_spiral at 0.85 GHz, differential and single-ended

* idle supply, so the corner's vdd reaches the deck
Vdd vdd 0 {vdd}
Rdd vdd 0 1meg

* differential: a floating 1 A source between the ports
XDUT1 a1 b1 0 nespi_spiral
Idiff b1 a1 dc 0 ac 1
Rdc1 a1 0 1e12
Rdc2 b1 0 1e12

* single-ended: P2 grounded
XDUT2 a2 0 0 nespi_spiral
Ise 0 a2 dc 0 ac 1
Rdc3 a2 0 1e12

.control
set num_threads=1
ac lin 1 0.85e9 0.85e9
let omega = 2 * pi * 0.85e9
let zd = v(a1) - v(b1)
let zs = v(a2)
let q_diff = imag(zd) / real(zd)
let l_diff_nh = imag(zd) / omega * 1e9
let q_se = imag(zs) / real(zs)
let l_se_nh = imag(zs) / omega * 1e9
let rs_diff_ohm = real(zd)
print q_diff l_diff_nh q_se l_se_nh rs_diff_ohm
.endc
.end
