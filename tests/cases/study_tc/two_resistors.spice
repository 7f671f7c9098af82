* Two resistors and a transistor
.subckt divider top mid vss
Xra top mid vss sky130_fd_pr__res_xhigh_po_0p35 l=10
Xrb mid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=4.2
Xmn mid top vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
.ends divider
