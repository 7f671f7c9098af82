* pauta_cmp, extracted by Magic
.subckt pauta_cmp_top vdd vss inp inn ibias out
X0 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=4
C0 tail vdd 1.21f
.ends pauta_cmp_top
