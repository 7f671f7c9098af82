* A resistor of another width
.subckt divider top mid vss
Xra top mid vss sky130_fd_pr__res_xhigh_po_0p35 l=10
Xrb mid vss vss sky130_fd_pr__res_xhigh_po_0p69 l=10
.ends divider
