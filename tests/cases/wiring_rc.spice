* Two nets in wire pieces, for the wiring capacitance measure
.subckt pair A B VSS
RwA1 A A_n1 10
RwA2 A_n1 A_n2 20
RwB1 B B_n1 15
CwA1 A_n1 VSS 2f
CwA2 A_n2 0 1.5e-15
CwA3 A_n2 A 3f
CwAB A_n2 B_n1
+ 0.5f
CwB1 B_n1 VSS 4e-15
X0 A_n2 B_n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends pair
