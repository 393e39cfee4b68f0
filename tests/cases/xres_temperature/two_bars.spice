* two res_xhigh_po bars of different widths and a transistor, in one cell
.subckt two_bars A B C VSS
X0 A mid VSS sky130_fd_pr__res_xhigh_po_0p35 l=38.16
X1 mid B VSS sky130_fd_pr__res_xhigh_po_0p69
+ l=18.33
X2 C A VSS VSS sky130_fd_pr__nfet_01v8 ad=0.72 pd=4.72 as=0.72 ps=4.72 w=2 l=4
.ends two_bars
