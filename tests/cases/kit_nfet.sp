nfet_01v8_lvt drain current from the kit models
Vg g 0 0.6
Vd d 0 0.5
X1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
.control
op
let id_ua = -i(vd)*1e6
print id_ua
.endc
.end
