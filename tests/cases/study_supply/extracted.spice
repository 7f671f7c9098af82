* pauta_cmp, extracted by Magic
.subckt pauta_cmp vdd vss inp inn ibias out
X0 tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=4
X1 fa inp tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.35
X2 fb inn tail vdd sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.29 as=1.16 ps=8.58 w=4 l=0.35
X3 fa ns vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=4
X4 out fb vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.0609 pd=0.71 as=0.0609 ps=0.71 w=0.42 l=0.35
C0 tail vdd 1.21f
C1 fa vss 0.84f
C2 fb vss 0.86f
C3 out vss 0.52f
.ends pauta_cmp
