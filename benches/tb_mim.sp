* tb_mim: capacitance of nespi_mim_array between TOP and BOT at 1 MHz, BOT on ground

Vdd vdd 0 {vdd}
Rdd vdd 0 1meg

XDUT top 0 nespi_mim_array
Vtop top 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 1e6 1e6
* Vtop drives TOP from its positive node, so the current into TOP is -i(Vtop)
let c_ff = imag(-i(Vtop) / v(top)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
