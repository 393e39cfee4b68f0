* a cell with no res_xhigh_po
.subckt no_bars A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4
X1 A B VSS sky130_fd_pr__res_high_po_0p35 l=10
.ends no_bars
