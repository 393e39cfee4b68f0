* tb_nmirror: output over reference current of nespi_nmirror at 100 nA

Vdd vdd 0 {vdd}
Iref vdd iref 100n

* outputs held at the reference's drain voltage
XDUT iref out1 out2 0 nespi_nmirror
Ehold1 hold1 0 iref 0 1
Vout1 hold1 out1 0
Ehold2 hold2 0 iref 0 1
Vout2 hold2 out2 0

* outputs at half the supply
XMID iref_mid mid1 mid2 0 nespi_nmirror
Iref_mid vdd iref_mid 100n
Vmid1 mid mid1 0
Vmid2 mid mid2 0
Rhalf1 vdd mid 1k
Rhalf2 mid 0 1k

.control
set num_threads=1
op
let vgs = v(iref)
let ratio1 = i(Vout1) / 100n
let ratio2 = i(Vout2) / 100n
let error1_pct = abs(ratio1 / 1 - 1) * 100
let error2_pct = abs(ratio2 / 4 - 1) * 100
let mid_ratio1 = i(Vmid1) / 100n
let mid_ratio2 = i(Vmid2) / 100n
print vgs ratio1 ratio2 error1_pct error2_pct mid_ratio1 mid_ratio2
.endc
.end
