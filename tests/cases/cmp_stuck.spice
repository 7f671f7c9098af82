* Behavioural stand-in for pauta_cmp whose output never leaves 0 V
.subckt pauta_cmp vdd vss inp inn ibias out
rin inp sense 1meg
bn2 n2 vss v = {max(0, min(v(vdd,vss), v(vdd,vss)/2 + 1000*(v(sense,vss) - v(inn,vss) - (v(out,vss) > v(vdd,vss)/2 ? -0.006 : 0.010))))}
bpre pre vss v = 0
bedge pre out i = {(v(pre,vss) - v(out,vss)) / ((v(pre,vss) > v(out,vss) ? 20k : 30k)*v(vdd,vss))}
cedge out vss 1p
rload vdd vss 2meg
rbias vdd ibias 1k
.ends pauta_cmp
