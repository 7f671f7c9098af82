* First pauta_cmp (pfet pair into nfet diode loads, push-pull gain node), cells/pauta_cmp.spice at commit 054d2d7
.subckt pauta_cmp vdd vss inp inn ibias out
Xmbias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xmtail_1 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xmtail_2 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xmtail_3 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xmtail_4 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xmtail_5 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2
Xmhys hys ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.46 l=2
Xmin1_1 a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xmin1_2 a inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xmin2_1 b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xmin2_2 b inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
Xmla a a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xmlb b b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xmsa a out hys vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xmsb b outb hys vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35
Xmcb c b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xmpc c c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
Xmpo_1 n2 c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
Xmpo_2 n2 c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
Xmpo_3 n2 c vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
Xmna_1 n2 a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xmna_2 n2 a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xmna_3 n2 a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xmxn x n2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xmxp x n2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6
Xmon out x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.35
Xmop out x vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1
Xmbn outb out vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
Xmbp outb out vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1
.ends pauta_cmp
