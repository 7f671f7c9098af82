Oscillator pauta_osc
====================

``pauta_osc`` is a single-capacitor relaxation oscillator at 1.0 V. A current
I_up charges the timing capacitor from 0 V until the comparator trips at
V_ref + h/2. A set pulse then takes ``vc`` up to V_s, a current I_dn discharges
it to V_ref - h/2, and a reset pulse takes it to 0 V. The capacitor node ``vc``
is the injection input. ``pauta size design/pauta_osc.tcl`` sizes the cells and
writes them, with the sizing report (Sizing of pauta_osc).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - ``vdd``
     - supply
     - 1.0 V, 0.9 V to 1.1 V
   * - ``vss``
     - ground
     -
   * - ``vc``
     - inout
     - timing-capacitor node, the injection input
   * - ``out``
     - output
     - clock at VDD levels, from the pulse generator's delayed node

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - content
   * - ``pauta_osc``
     - timing MIM (top plate on ``vc``), the two steering switches driven by the
       comparator's output, and the output buffer
   * - ``pauta_iref``
     - pfet reference diode, the charge mirror, the copy into the nmos diode,
       the discharge mirror, and the beta multiplier that biases the comparator
   * - ``pauta_vref``
     - the reference resistor in ten res_xhigh_po_0p35 segments, tapped four
       segments above ``vss`` for V_ref
   * - ``pauta_pulse``
     - delay of one resistor segment and a MIM, the set pulse (nand) and the
       reset pulse (nor), the set switch with its replica diode, and the reset
       switch (thesis Section 4.4.1, Figure 4.7, drawn afresh)
   * - ``pauta_cmp``
     - the comparator (Comparator pauta_cmp)

Supply sensitivity
------------------

The reference current flows from a pfet diode into the resistor, so
I_c = (VDD - V_SG) / R = V_g / R. The set pulse takes ``vc`` through a replica
of that diode, so V_s is close to V_g, and the swing and the current move
together. V_SG therefore cancels from the ramp time to first order, which is
the plan's V_x cancelled by the swing with the diode at the top rail. The
comparator's common mode is then about 0.4 V_g, 0.15 V to 0.38 V, where its
pfet input pair keeps its headroom at ss, -20 C and 0.9 V.

The set pulse ends before the replica diode has settled, so V_s sits below V_g
and depends on where the set starts, and this makes the ramp time grow with
VDD. With the first comparator, whose delay fell as VDD rose, a set pulse of
one 68 um resistor segment left V_s 150 mV to 300 mV below V_g, and the two
effects offset each other. The folded comparator's delay at the oscillator's
ramp barely changes with VDD, so that pulse left the supply row at 6.41 % at
ff, 85 C on the schematic. The segment is now 116 um, so the set pulse lasts
58 ns to 102 ns and V_s comes within 100 mV to 180 mV of V_g
(``tables/pauta_pulse/timing.csv``). A longer pulse brings V_s closer still,
but its own width then falls with VDD at -20 C, where the inverter that ends
it is slow at 0.9 V (Comparator inside the oscillator gives the lengths
tried).

Reference divider
-----------------

V_ref is the tap of the reference resistor and draws no current of its own. A
stacked-device divider of a few nanoamps, as the plan has it, cannot follow V_g
over the corners. Two stacked pfet diodes share V_g, 0.38 V to 0.91 V in
simulation, so each sits at 0.19 V to 0.46 V. At L 0.5 um the tables give
0.026 nA/um at 0.19 V (ss, -20 C) and 3.7 uA/um at 0.46 V (ff, 85 C), a ratio
of about 10^5, so no size gives a few nanoamps at both ends, and at the low end
the comparator's input would settle over milliseconds. Because the period does
not depend on V_ref to first order, the tap costs only duty cycle: ``out`` is
high for about 60 % of the period at tt, 27 C and 1.0 V.

Comparator bias
---------------

The comparator is biased by a beta multiplier in weak inversion
(I = n V_T ln 4 / R_b, about 25 nA at 27 C and rising with temperature), so
its delay does not follow the reference current. A pfet starts the multiplier.
A copy of the multiplier's own current turns it off against a small sink that
is copied from the reference, which never rests at zero.

The multiplier's current is least at -20 C, and the comparator's bias node
carries the gates of its bias mirrors, about 84 um2 of pfet. At ss, -20 C and
0.9 V it takes the multiplier about 9 us after VDD has risen to bring that node
down, and the first edge of ``out`` comes about 10 us after VDD (bench
``freq``). Mismatch draws there start later still (Mismatch draws).

Leakage
-------

The pfet lvt devices leak 156 nA/um at L 0.35 um and 29 nA/um at L 0.5 um at
ff, 85 C (device tables, V_SG = 0, V_SD = 0.5 V). The pfet switches into
``vc`` and the logic's pfets are drawn at L 1 um (``design/pauta_osc.tcl``).
With the set switch at L 0.35 um the oscillator stopped at ff, 85 C, with the
leakage into the replica diode balancing the discharge current.

Output
------

``out`` is buffered from the pulse generator's delayed node ``d``, not from
the comparator's output. The reset pulse pulls ``vc`` down in a few
nanoseconds, and through the input pair's gate-drain capacitance this could
flip the comparator's output back for a few nanoseconds at ff, 85 C. The RC of
``d`` filters such a glitch, so the clock carries one edge a period.

Comparator inside the oscillator
--------------------------------

``make study-supply`` builds the oscillator with the comparator's netlist as
signoff extracts it from its layout, every other cell on the schematic, and
runs bench ``supply`` at its nine points (``design/study/supply``); it runs the
same bench with the schematic comparator beside it. The sizing run splits each
comparator decision of its timing table into an overdrive X_cmp, which the
ramp must cover, and a delay t_0 (Sizing of pauta_osc, Fixed voltage and
delay). The table gives the change of frequency from 0.9 V to 1.1 V with both
comparators, and the model's t_0 and X, the sum of the hysteresis, both
overdrives and the shortfall of V_s below V_g, at each point (``make
study-supply`` on the design of commit 1486277):

============  ===========  ===========  =========  ============  ============
point         extracted    schematic    t_0        X at 0.9 V    X at 1.1 V
============  ===========  ===========  =========  ============  ============
tt, -20 C     3.42 %       2.21 %       74.3 ns    -100.1 mV     -111.0 mV
tt, 27 C      0.99 %       0.99 %       64.6 ns    -134.7 mV     -142.3 mV
tt, 85 C      1.60 %       3.45 %       58.1 ns    -167.9 mV     -171.1 mV
ss, -20 C     2.60 %       1.50 %       76.7 ns    -79.8 mV      -94.1 mV
ss, 27 C      1.46 %       0.94 %       63.3 ns    -109.1 mV     -121.2 mV
ss, 85 C      0.31 %       1.02 %       55.2 ns    -140.6 mV     -148.8 mV
ff, -20 C     1.65 %       0.56 %       75.1 ns    -126.7 mV     -133.3 mV
ff, 27 C      1.58 %       2.36 %       67.0 ns    -162.5 mV     -165.1 mV
ff, 85 C      2.23 %       4.73 %       59.6 ns    -191.6 mV     -190.4 mV
============  ===========  ===========  =========  ============  ============

The extracted comparator keeps the change at or under 3.42 %, inside the 4 %
that the plan wants after extraction. X is negative at every point because
the shortfall of V_s below V_g, 100 mV to 180 mV, outweighs the hysteresis and
the overdrives. It changes by at most 15 mV from 0.9 V to 1.1 V, about 1.3 %
of the period at ss, -20 C.

The length of the set pulse's resistor balances the two terms that move with
VDD: a short pulse leaves V_s far below V_g, which slows the ramps as VDD
rises at 85 C, and a long one adds a pulse width that falls with VDD at
-20 C. Each length was sized (``make timing`` and ``make cells``, twice),
extracted and run through the study; the last is this design:

==============================================  ================  ================
design                                          extracted, worst  schematic, worst
==============================================  ================  ================
first comparator, 68 um (commit ff12c81)        6.60 % ss, -20 C  3.75 % tt, 85 C
folded comparator, 68 um                        4.09 % ff, 85 C   6.41 % ff, 85 C
folded comparator, 204 um                       6.78 % tt, -20 C  4.54 % tt, -20 C
folded comparator, 136 um                       4.61 % tt, -20 C  3.50 % ss, -20 C
folded comparator, 100 um                       4.95 % tt, -20 C  4.41 % ff, 85 C
folded comparator, 116 um                       4.56 % tt, -20 C  3.72 % ff, 85 C
folded comparator, 116 um, centred at 0.97 MHz  3.42 % tt, -20 C  4.73 % ff, 85 C
==============================================  ================  ================

Every design but the last was centred at 1.0 MHz at tt, 27 C, 1.0 V with the
kit's resistor coefficients. At 116 um that centre put the corrected frequency
at 1.315 MHz at ff, 85 C, 0.9 V, over the ``freq_tc`` row, so the centre is
0.97 MHz; the larger timing MIM that this needs makes the pulses a smaller
share of the period.

Mismatch draws
--------------

The rows ``freq_mc`` (30 seeds at tt, 27 C, 1.0 V) and ``freq_mc_ff85``
(30 seeds at ff, 85 C, 0.9 V) run in CI. ``make study-draws`` runs wider draws
of bench ``freq`` on the schematic outside CI (``design/study/draws``), with
signoff's own seeds 1 to N, on the design of commit 1486277. A sample counts
as stopped when the bench measures no frequency, and the range is that of the
samples it measures:

==================  =======  =======  ==================
point               samples  stopped  frequency
==================  =======  =======  ==================
tt, 27 C, 1.0 V     150      0        0.824 to 1.165 MHz
ff, 85 C, 0.9 V     150      0        1.038 to 1.274 MHz
ss, -20 C, 0.9 V    60       13       0.776 to 0.997 MHz
ss, 85 C, 0.9 V     60       0        0.907 to 1.161 MHz
ff, -20 C, 0.9 V    60       0        0.827 to 1.113 MHz
==================  =======  =======  ==================

With the first comparator 33 of 360 such draws stopped for good, with ``vc``
at 0 V and the discharge on. None does now. The 13 samples at ss, -20 C
(seeds 1, 2, 4, 5, 7, 13, 15, 18, 21, 26, 27, 29 and 55) all passed their
fourth rising edge but not their 24th before the bench's stop time: the
comparator's bias starts late there (Comparator bias). Three of them, rerun
with a stop time of 120 us, start 13.9 us to 21.7 us after VDD and then run
at 0.689 MHz (seed 2), 0.778 MHz (seed 26) and 0.746 MHz (seed 55), so seed 2
runs under the row's 0.7 MHz. They stand in ``signoff/pending`` under
``freq_mc`` as a listed miss.

Figures
-------

On the schematic, from ``CI=true taskset -c 0,1 bash .ci/run`` in a fresh
clone of commit 1486277 (``build/signoff/pauta_osc/spec/table.md``). Every row
is held on the schematic until the layout exists.

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - range
     - limit
   * - ``freq``
     - 1.139 MHz (ff, 85 C, 0.9 V)
     - 0.872 MHz to 1.139 MHz
     - 0.7 MHz to 1.3 MHz
   * - ``freq_mc``, 30 seeds at tt
     - 0.873 MHz
     - 0.873 MHz to 1.124 MHz
     - 0.7 MHz to 1.3 MHz
   * - ``freq_mc_ff85``, 30 seeds at ff, 85 C, 0.9 V
     - 1.239 MHz
     - 1.042 MHz to 1.239 MHz
     - 0.7 MHz to 1.3 MHz
   * - ``supply``
     - 4.73 % (ff, 85 C)
     - 0.56 % to 4.73 %
     - at most 5 %
   * - ``current``
     - 1.681 uA (ff, 85 C, 1.1 V)
     - 0.559 uA to 1.681 uA
     - at most 2 uA (stretch 1 uA, missed)
   * - ``predict``
     - 6.7 % (ff, 85 C, 0.9 V)
     - 2.4 % to 6.7 %
     - at most 15 %
   * - ``startup``
     - 16 periods (ss, -20 C, 0.9 V)
     - 16 to 22
     - at least 10
   * - ``freq_tc``
     - 1.259 MHz (ff, 85 C, 0.9 V)
     - 0.813 MHz to 1.259 MHz
     - 0.7 MHz to 1.3 MHz
   * - ``decision``
     - 3.44 sigma (ss, -20 C, 0.9 V, ``vc`` at 0 V)
     - 3.44 to 3.65 sigma at tt, ss and ff
     - at least 3 sigma
   * - ``freq_rc_corners`` (stretch)
     - not measured at ss_rc_high, -20 C, 0.9 V
     - 
     - 0.7 MHz to 1.3 MHz

The prediction runs 2.4 % to 6.7 % below the simulation, so the sizing run's
0.97 MHz at tt, 27 C and 1.0 V simulates at 1.004 MHz. The stretch row
``freq_rc_corners`` has no value at ss_rc_high, -20 C, 0.9 V: the oscillator
starts late there (Comparator bias) and runs slowly enough that the bench's
24th edge falls after its stop time. The supply row is closest to its limit
at ff, 85 C, where V_s falls furthest below V_g (Supply sensitivity).
