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

The set pulse ends before the replica diode has settled, so V_s sits 150 mV to
300 mV below V_g and depends on where the set starts. This makes the ramp time
grow with VDD, which offsets the comparator's delay falling with VDD.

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

Figures
-------

On the schematic, from ``CI=true taskset -c 0,1 bash .ci/run`` in a fresh
clone of commit 088f271 (``build/signoff/pauta_osc/spec/table.md``). Every row
is held on the schematic until the layout exists.

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - range
     - limit
   * - ``freq``
     - 1.133 MHz (ff, 85 C, 0.9 V)
     - 0.933 MHz to 1.133 MHz
     - 0.7 MHz to 1.3 MHz
   * - ``freq_mc``, 30 seeds at tt
     - 0.896 MHz
     - 0.896 MHz to 1.123 MHz
     - 0.7 MHz to 1.3 MHz
   * - ``supply``
     - 3.75 % (tt, 85 C)
     - 0.69 % to 3.75 %
     - at most 5 %
   * - ``current``
     - 1.763 uA (ff, 85 C, 1.1 V)
     - 0.571 uA to 1.763 uA
     - at most 2 uA (stretch 1 uA, missed)
   * - ``predict``
     - 8.5 % (tt, 85 C, 0.9 V)
     - 2.1 % to 8.5 %
     - at most 15 %
   * - ``startup``
     - 17 periods (ss, -20 C, 0.9 V)
     - 17 to 22
     - at least 10
   * - ``freq_tc``
     - 1.274 MHz (ff, 85 C, 0.9 V)
     - 0.865 MHz to 1.274 MHz
     - 0.7 MHz to 1.3 MHz
   * - ``freq_rc_corners`` (stretch)
     - 1.513 MHz (ff_rc_low, 85 C, 0.9 V)
     - 0.725 MHz to 1.513 MHz
     - 0.7 MHz to 1.3 MHz, missed

The prediction runs 2 % to 8.5 % below the simulation at every point, more at
85 C than at -20 C, so the sizing run's 1.0 MHz at tt, 27 C and 1.0 V
simulates at 1.057 MHz. With the kit's resistor coefficients the frequency
then reaches 1.274 MHz at ff, 85 C, 2 % inside the ``freq_tc`` row. The
change over supply is largest at 85 C in simulation and at -20 C in the
prediction (4.62 % at ss, -20 C), which is over the 2 % that the plan wants
before layout.
