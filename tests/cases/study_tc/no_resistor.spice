* A transistor and no resistor
.subckt sink d g vss
Xmn d g vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2
.ends sink
