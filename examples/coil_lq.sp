* L and Q of coil_n8_w6_s2_r136p935 at 0.85 GHz, differential and single-ended
* model file: nespi spiral model --n 8 --w 6 --s 2 --r 136.935 -o examples/coil_n8_w6_s2_r136p935.spice
* run from anywhere with: ngspice -b examples/coil_lq.sp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include coil_n8_w6_s2_r136p935.spice
.temp 27

* differential: 1 A between P1 and P2, VSS on ground
xdiff p1d p2d 0 coil_n8_w6_s2_r136p935
idiff p2d p1d dc 0 ac 1
rdc1 p1d 0 1e12

* single-ended: 1 A into P1, P2 and VSS on ground
xse p1s 0 0 coil_n8_w6_s2_r136p935
ise 0 p1s dc 0 ac 1

.control
set num_threads=1
ac lin 1 0.85e9 0.85e9
let omega = 2 * pi * 0.85e9
let zdiff = v(p1d) - v(p2d)
let zse = v(p1s)
let l_diff_nh = imag(zdiff) / omega * 1e9
let q_diff = imag(zdiff) / real(zdiff)
let l_se_nh = imag(zse) / omega * 1e9
let q_se = imag(zse) / real(zse)
print l_diff_nh q_diff l_se_nh q_se
.endc
.end
