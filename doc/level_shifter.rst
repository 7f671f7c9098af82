Level shifter pauta_ls
======================

``pauta_ls`` is not built yet. This note holds the rules that its design and
its testbench must follow, so that they are in place when it is.

Design
------

``pauta_ls`` takes ``in`` at VDD (1.0 V, 0.9 V to 1.1 V) and gives ``out`` at
VDDH (1.8 V, 1.62 V to 1.98 V). It is a cross-coupled pair of pull-ups on VDDH
with differential pull-downs driven from the VDD domain. The pull-downs must
overpower the pull-ups at ss, -20 C, VDD 0.9 V and VDDH 1.98 V, and the tool
sizes that ratio from the ID/W tables with margin. The pull-downs' length and
width are chosen from the tables' off current at ff, 85 C and 1.98 V.

==========  =========  ==============================
port        direction  meaning
==========  =========  ==============================
``vdd``     supply     1.0 V domain
``vddh``    supply     1.8 V domain
``vss``     ground
``in``      input      clock at VDD levels
``out``     output     clock at VDDH levels
==========  =========  ==============================

Testbench rules
---------------

The three rows of the specification (duty-cycle distortion, static current and
added jitter) come from one bench, ``ls``. It must keep to these rules:

* The input is a source whose edges are shaped like the oscillator's measured
  output at the same corner, not the oscillator netlist, so that the 24 points
  of the rows stay inside the CI budget.
* The static current is measured with ``in`` held by a source at 0 V and at
  VDD, on the shifter's own supplies only, and the larger value is printed. A
  toggling input charges the latch and the output every period, which reads
  about 22 nA at 1 MHz with no leakage at all.
* Transistors make no noise in an ngspice transient, so a bench without a
  noise source of the shifter's own reads about 0 % added jitter whatever the
  circuit does (``design/review/transient_noise.sp`` shows it on an inverter).
  The bench therefore carries a trnoise source in series with the shifter's
  input, sized by ``pauta noise`` from the shifter's own .noise at its
  switching point at each corner, and it prints the rms of the delay from each
  input edge to its output edge.
