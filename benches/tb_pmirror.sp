* tb_pmirror: output over reference current of nespi_pmirror at 100 nA

Vdd vdd 0 {vdd}
Iref iref 0 100n

* outputs held at the reference's drain voltage
XDUT iref out1 out2 vdd nespi_pmirror
Ehold1 hold1 0 iref 0 1
Vout1 out1 hold1 0
Ehold2 hold2 0 iref 0 1
Vout2 out2 hold2 0

* outputs at half the supply
XMID iref_mid mid1 mid2 vdd nespi_pmirror
Iref_mid iref_mid 0 100n
Vmid1 mid1 mid 0
Vmid2 mid2 mid 0
Rhalf1 vdd mid 1k
Rhalf2 mid 0 1k

.control
set num_threads=1
op
let vsg = v(vdd) - v(iref)
let ratio1 = i(Vout1) / 100n
let ratio2 = i(Vout2) / 100n
let error1_pct = abs(ratio1 / 1 - 1) * 100
let error2_pct = abs(ratio2 / 4 - 1) * 100
let mid_ratio1 = i(Vmid1) / 100n
let mid_ratio2 = i(Vmid2) / 100n
print vsg ratio1 ratio2 error1_pct error2_pct mid_ratio1 mid_ratio2
.endc
.end
