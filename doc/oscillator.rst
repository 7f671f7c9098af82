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
     - clock at VDD levels, from the pulse generator's delayed node; the
       oscillator's transient benches load it with 10 fF (the level
       shifter's input and its wiring), and the rows are measured with that
       load only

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
not depend on V_ref to first order, the tap costs only duty cycle. No bench of
the project measures the duty of ``out``.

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
comparators, and the frequencies with the extracted comparator (``make
study-supply`` on the cells of issue 16, MIM side 9.49 um, with the present
bench ``supply``, whose windows Bench lengths describes):

============  =========  =========  =========  =========  =========
point         extracted  schematic  0.9 V      1.0 V      1.1 V
============  =========  =========  =========  =========  =========
tt, -20 C     5.01 %     3.05 %     0.881 MHz  0.905 MHz  0.926 MHz
tt, 27 C      1.07 %     0.08 %     0.982 MHz  0.988 MHz  0.992 MHz
tt, 85 C      0.48 %     1.93 %     1.066 MHz  1.065 MHz  1.061 MHz
ss, -20 C     7.16 %     4.49 %     0.805 MHz  0.838 MHz  0.865 MHz
ss, 27 C      3.96 %     1.90 %     0.911 MHz  0.930 MHz  0.948 MHz
ss, 85 C      0.77 %     1.08 %     1.011 MHz  1.014 MHz  1.018 MHz
ff, -20 C     2.45 %     0.75 %     0.948 MHz  0.964 MHz  0.972 MHz
ff, 27 C      0.25 %     1.62 %     1.038 MHz  1.038 MHz  1.035 MHz
ff, 85 C      1.77 %     3.53 %     1.142 MHz  1.126 MHz  1.122 MHz
============  =========  =========  =========  =========  =========

With the extracted comparator the row fails at -20 C: the change is 7.16 % at
ss and 5.01 % at tt, over the row's 5 % and the 4 % that the plan wants after
extraction. On the schematic it holds at all nine points, at most 4.49 % (ss,
-20 C). The smaller MIM that the centring of issue 16 chose makes the pulses
and the comparator's delays a larger share of the period, and both move with
VDD. The sizing report gives the model's t_0 and X at every point (Sizing of
pauta_osc, Fixed voltage and delay). X is negative at every point, -52 mV to
-148 mV, because the shortfall of V_s below V_g outweighs the hysteresis and
the overdrives.

The length of the set pulse's resistor balances the two terms that move with
VDD: a short pulse leaves V_s far below V_g, which slows the ramps as VDD
rises at 85 C, and a long one adds a pulse width that falls with VDD at
-20 C. Each length was sized (``make timing`` and ``make cells``, twice),
extracted and run through the study; the last row is this design. The rows
above it were read with bench ``supply`` as it was then, whose 0.9 V window
could close after the step to 1.0 V where the oscillator started late, so at
-20 C their 0.9 V figure could hold periods run at 1.0 V:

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
folded comparator, 116 um, centred on the box   7.16 % ss, -20 C  4.49 % ss, -20 C
==============================================  ================  ================

The first six designs were centred at 1.0 MHz at tt, 27 C, 1.0 V with the
kit's resistor coefficients. At 116 um that centre put the corrected frequency
at 1.315 MHz at ff, 85 C, 0.9 V, over the ``freq_tc`` row, so the design of
commit 1486277 was centred at 0.97 MHz. The last is centred over the whole box
(Centre of the band).

Centre of the band
------------------

The kit's res_xhigh_po coefficients are referred to 25 C, so the resistors with
them are 1.117 times the plain body at -20 C, 0.995 times at 27 C and 0.862
times at 85 C (passive tables). A centre at one point therefore leaves unequal
margins at the two ends of ``freq_tc``. The sizing run instead bisects the MIM
side until the lowest and the highest corrected frequency over all 27 points
have the same margin to 0.7 MHz and to 1.3 MHz, with the comparator's and the
pulse generator's timing as extracted from the comparator's layout
(``tables/pauta_cmp/timing_extracted.csv``, written by ``make timing``). The
correction scales every part of the period that a res_xhigh_po sets: the
reference current and V_ref, the pulse width by the pulse resistor's change,
and the comparator's t_0 by the inverse change of its bias current. The sizing
report gives the result (Sizing of pauta_osc, Centre of the band): 0.735 MHz
at ss, -20 C, 0.9 V and 1.265 MHz at ff, 85 C, 0.9 V, 35 kHz from each edge,
with a MIM side of 9.49 um.

``make study-tc`` checks the correction against bench ``freq`` on a copy of
the cells whose resistor bodies are drawn longer or shorter by the kit's
coefficient at that temperature (``design/study/tc``, on the cells of issue 16):

================  =========  ==========  ===============  ===========  =======
point             k          f, plain    f, corrected     f, scaled    error
================  =========  ==========  ===============  ===========  =======
tt, -20 C, 1.0 V  1.11662    1.0378 MHz  0.9350 MHz       0.9304 MHz   0.49 %
ss, -20 C, 0.9 V  1.11662    0.9562 MHz  0.8644 MHz       0.8557 MHz   1.02 %
ff, 85 C, 0.9 V   0.86152    1.2571 MHz  1.4503 MHz       1.4587 MHz   -0.57 %
================  =========  ==========  ===============  ===========  =======

On trial sizings of issue 16 the error was 4.2 % with neither the pulse width
nor t_0 scaled, and 1.95 % at tt, -20 C and 2.02 % at ss, -20 C with the pulse
width alone. Both ends of the centring stand on the extracted comparator, whose
decisions take 70 ns to 90 ns longer than the schematic one's, so on the
schematic the corrected frequency runs 0.863 MHz to 1.442 MHz, and 8 of its 27
points lie over 1.3 MHz (Figures). With the extracted comparator, the
frequencies of ``make study-supply`` times the correction of bench ``freq`` at
the same point (``f_tc_mhz`` over ``f_mhz``, 0.9042 and 1.1529) give
0.728 MHz at ss, -20 C, 0.9 V and 1.316 MHz at ff, 85 C, 0.9 V. The model runs
1.0 % over that simulation at the cold end and 3.9 % under it at the hot end,
so the hot end runs 16 kHz over 1.3 MHz where the sizing run predicts 35 kHz
of margin, and the cold end keeps 28 kHz above 0.7 MHz. ``freq_tc`` holds on
the schematic until the oscillator's layout exists, and its row in
``signoff/pending`` says so.

Prediction
----------

``pauta predict``, the post step of bench ``freq``, runs the sizing run's
model at the bench's own point. Every lookup reads the device table at the
unit width that the cell draws (Device tables), because the kit's models are
binned in W. With the tables of W 1 um only, the model had overestimated the
reference current by about 3 %, and that had hidden a timing capacitance
counted 23 fF too high: on the schematic at tt, 27 C, 1.0 V the node ``vc``
carries 166 fF, of which 158.4 fF is the MIM and 4.7 fF the input pair's
gate, while the set diode's gate, whose source floats between set pulses and
follows ``vc``, adds little. The model now leaves that gate out.

Between the tables' temperatures, the model runs at the two temperatures
that bracket the point and interpolates every figure linearly in
temperature, then takes the frequency from the interpolated period. Below
-20 C, above 85 C and at a process without tables (only tt, ss and ff are
built) it fails with a message that names the range. Interpolating each
lookup instead left the model 6.9 % off at 56 C, because the errors of the
mirrors' currents no longer cancel. ``tests/predict_temp.test`` runs the
model at tt, 1.0 V: 1.1029 MHz at 27 C, 1.1301 MHz at 56 C and 1.1587 MHz at
85 C, and 1.1310 MHz at 56 C from tables built at 56 C
(``tests/cases/tables_56``), 0.08 % apart.

The prediction error at every point, as bench ``freq`` prints it on the
schematic, model less simulation, before (commit 1486277, clean-clone CI
run) and after (``signoff sim signoff/pauta_osc.toml freq --schematic
--samples 0`` on the cells of issue 16):

=========  ============  ===========  ============  ===========  ============  ===========
point      0.9 V before  0.9 V after  1.0 V before  1.0 V after  1.1 V before  1.1 V after
=========  ============  ===========  ============  ===========  ============  ===========
tt, -20 C  -2.79 %       -0.37 %      -3.84 %       -0.71 %      -3.01 %       +0.10 %
tt, 27 C   -3.98 %       -1.08 %      -3.69 %       -0.91 %      -2.79 %       +0.15 %
tt, 85 C   -5.52 %       -1.86 %      -4.77 %       -1.54 %      -3.68 %       -0.70 %
ss, -20 C  -2.70 %       +0.84 %      -2.94 %       +0.84 %      -2.39 %       +1.65 %
ss, 27 C   -3.38 %       +0.82 %      -3.55 %       +0.45 %      -2.58 %       +1.44 %
ss, 85 C   -4.51 %       -0.50 %      -4.70 %       -0.71 %      -3.52 %       +0.53 %
ff, -20 C  -4.00 %       -2.06 %      -3.83 %       -2.02 %      -2.91 %       -1.21 %
ff, 27 C   -3.92 %       -2.10 %      -4.12 %       -1.63 %      -2.93 %       -0.99 %
ff, 85 C   -6.68 %       -4.39 %      -5.33 %       -3.11 %      -4.51 %       -2.51 %
=========  ============  ===========  ============  ===========  ============  ===========

The error is largest at ff, 85 C, 0.9 V in both. The model takes the mirrors'
DC currents at the mean drain voltage of each ramp, while in the transient
the falling current runs from 138 nA to 206 nA against 157 nA in DC (tt,
27 C, 1.0 V, on a trial sizing of issue 16), so part of the remaining error is dynamic. Off the grid of the
tables, bench ``freq`` now gives its figures at every draw that had none:

====================  ==========  ==========
point                 f           prediction
====================  ==========  ==========
ff, 37.7 C, 1.033 V   1.1547 MHz  -1.42 %
ff, 56.8 C, 0.921 V   1.2026 MHz  -3.07 %
tt, -2.4 C, 1.011 V   1.0690 MHz  -1.04 %
ss, 33.9 C, 1.042 V   1.0807 MHz  +0.32 %
ss, -15.2 C, 0.96 V   0.9758 MHz  +0.89 %
tt, -12.0 C, 0.998 V  1.0515 MHz  -0.92 %
====================  ==========  ==========

(each ``signoff sim signoff/pauta_osc.toml freq --schematic --corner C --at
vdd=V --at temp=T --samples 0`` on the cells of issue 16).

Injection locking
-----------------

A current injected into ``vc`` adds to the charging current and subtracts
from the discharging one, so it moves the time at which each ramp reaches the
comparator's trip point. ``pauta lockrange`` predicts the lock range from the
cycle-by-cycle phase map of the thesis (Section 4.2.2), with each half period
solved exactly from equations 4.4 and 4.5 rather than from their first-order
forms. The map is generalised to the oscillator as built, at each point of the
sizing model:

* The charging half moves C (V_ref + h/2) with I_up, and the discharging half
  moves C (V_s - V_ref + h/2) with I_dn.
* Each half ends with a dead time, the comparator's delay of that edge plus
  its pulse (t_rise + t_ps after the rising ramp, t_fall + t_pr after the
  falling one). During it a pulse holds ``vc``, so the injected charge does
  not move the next crossing.
* The injection is m I_up cos(w_i t), the same index as bench ``lock`` uses
  with its measured charging current.

Without injection the two halves add up to the sizing model's period exactly
(``tests/phasemap.test``). The map iterates the injection's phase at the start
of each charging ramp for at most 2,000 periods. A frequency locks when the
phase steps by less than 1e-5 rad a period for 20 periods in a row, and it is
taken as unlocked once the phase has drifted by one and a half cycles. Each
edge is bisected between f_n, which must lock, and a detuning of 50 %, which
must not, to 1e-5. The edges are written to ``tables/pauta_osc/lockrange.csv``
by ``make`` and compared with the committed copy by ``[[rebuilt]]``.

With equal halves and no dead time the exact map gives the thesis's equation
4.18. At lock the two ramps' injected charges add to
(2 m I_c / w_i)(sin(beta) - sin(phi)), which can shorten or lengthen the period
by at most 4 m / w_i, so ``|a_1| <= 4 m`` holds without the small-index
approximation:

=====  ===================  ================  ==========
m      map, equal halves    equation 4.18     difference
=====  ===================  ================  ==========
0.01   +-0.63667 %          +-0.63662 %       +0.008 %
0.1    +-6.36635 %          +-6.36620 %       +0.002 %
0.2    +-12.73232 %         +-12.73240 %      -0.0006 %
=====  ===================  ================  ==========

The dead time takes 29 % to 32 % of the period at 27 C, 1.0 V, but the lock
range shrinks by only 7 % to 10 %, because the injected charge over a ramp
that lasts 0.35 T_i is still sin(0.35 pi) = 0.89 of that over half a cycle.
The upper edge lies nearer f_n than the lower one, and it does so with equal
halves as well. With a dead time the ramps no longer span half an injection
cycle each, and the charge that a ramp collects falls as f_i rises. The map
at tt, 27 C, 1.0 V:

=====  ==========  ==========  ====================
m      lower edge  upper edge  equation 4.18
=====  ==========  ==========  ====================
0.05   -2.929 %    +2.888 %    +-3.183 %
0.1    -5.897 %    +5.734 %    +-6.366 %
0.15   -8.904 %    +8.538 %    +-9.549 %
0.2    -11.949 %   +11.300 %   +-12.732 %
0.25   -15.030 %   +14.019 %   +-15.915 %
0.3    -18.146 %   +16.693 %   +-19.099 %
=====  ==========  ==========  ====================

Bench ``lock`` first runs the oscillator free, as bench ``freq`` does, and
measures f0 and the charging current. It takes the slope of four charging
ramps between 0.2 V_ref and 0.8 V_ref before and after an extra 40 nA into
``vc``. The change of slope gives C, and C times the first slope gives I_c, so
the figure does not rest on a capacitance that extraction will change. A
second transient injects 0.2 I_c at 0.98 f0 for 100 us and measures the mean
frequency of ``out`` over the next 20 periods, then moves the injection to
1.02 f0 with its phase kept and does the same. Both transients run with
``reltol=1e-4`` and a step of at most 10 ns. With the default reltol the locked
period scattered by 4.2 ns from one period to the next. With a 20 ns step,
Newton settled after a long step into a comparator decision on a false root
of the kit's res_xhigh_po model at 5 of the 27 points: node ``d`` or ``vref``
jumped to hundreds of volts, near where the model's voltage coefficient takes
the resistance through zero, and the oscillator stopped.

On the schematic (the clean-clone CI run of commit 1cad140), every point locks
with an error far under the rows' 0.1 %.
The worst ``err_low_pct`` is 0.0049 % (ff, 27 C, 1.0 V), and the worst
``err_high_pct`` is 0.0102 % (ff, -20 C, 1.0 V). The measured I_c runs from
80.7 nA (ss, -20 C, 0.9 V) to 240.8 nA (ff, 85 C, 1.1 V), and C from
191.3 fF to 193.7 fF. At tt, 27 C, 1.0 V the bench's 151.0 nA and 191.9 fF
compare with the sizing model's I_up of 164.7 nA and C of 193.6 fF. The model
takes the mirror's DC current at the mean drain voltage of the ramp (see
Prediction). ``tests/lock_bench.test`` runs the bench's own lines on a copy of
the schematic with a 0 V source in series with the charge switch. The slopes
give 151.01 nA and the switch carries 151.37 nA over the same ramps, 0.24 %
apart.

Bench ``lockedge`` (``pauta lockedge``, one ngspice process a corner) reuses
bench ``lock``'s free run and then bisects the transient lock edge at
m = 0.1 and 0.2 on both sides of f0. Each search starts from the bracket
[d_map / 1.25, d_map / 0.75], which is exactly the range that the rows' 25 %
passes. It is halved four times, so the last bracket's half-width costs at most
2.1 % of the figure, under a tenth of the limit. A search that went one way
probes its untouched end and moves the bracket by up to two factors of 1.5,
and a figure from such a search is printed as a bound. A probe counts as
locked when, after 30 periods from the first edge after the supply ramp, the
next 30 periods run within 0.1 % of f_i on average and the phase of their
edges against the injection spans less than half a cycle. Both edges are
taken against their own free-running frequency (the map's f_n and the
transient's f0), so the prediction error of f_n does not enter.

==========  ==============  ==============  ==============  ==============
corner      m = 0.1, low    m = 0.1, high   m = 0.2, low    m = 0.2, high
==========  ==============  ==============  ==============  ==============
tt, map     -5.897 %        +5.734 %        -11.949 %       +11.300 %
transient   -5.799 %        +5.638 %        -11.351 %       +11.111 %
figure      1.70 %          1.69 %          5.26 %          1.69 %
ss, map     -5.893 %        +5.710 %        -11.959 %       +11.232 %
transient   -5.598 %        +5.615 %        -11.361 %       +11.045 %
figure      5.26 %          1.69 %          5.26 %          1.70 %
ff, map     -5.882 %        +5.734 %        -11.905 %       +11.313 %
transient   -5.784 %        +5.829 %        -11.707 %       +11.502 %
figure      1.69 %          1.64 %          1.70 %          1.64 %
==========  ==============  ==============  ==============  ==============

(the same run; f0 is 1.1099, 1.0637 and 1.1460 MHz, and the map's f_n is
1.1029, 1.0701 and 1.1285 MHz). The transient edges lie within 5.3 % of the
map's everywhere. Because every search bisects the same fractions of its map
edge, the figures take only a few values (1.64 %, 1.69 %, 5.26 %).

A window of 30 periods cannot see a slip that comes after it. A probe just
outside the lock range can creep near the map's ghost of the edge for tens of
periods and read as locked. In a trial run with a 20 ns step, ff, m = 0.1 at
+5.925 % read as locked (mean error 0.091 %) and slipped in windows that began
60 and 90 periods in. The present bench reads it as unlocked. The case stands
in ``tests/misses`` (``lockedge-criterion-late-slip``, a stand-in whose phase
creeps through the window and slips after it). Such a misreading moves a
transient edge outward by at most one bisection step.

.. image:: lockrange.svg
   :alt: lock edges of the phase map against m at tt, ss and ff, with the transient edges at m = 0.1 and 0.2

The plot is written by ``pauta lockrange -plot doc/lockrange.svg -transient
build/signoff/pauta_osc/spec/lockedge`` from the map and the transient edges of
a ``signoff run`` of the same files, whose figures are those of the CI run
above.

Period jitter
-------------

Transistors make no noise in an ngspice transient, so the oscillator's jitter
exists only where the tool puts trnoise sources. ``pauta noise`` sizes two
current sources at ``vc`` from .noise of the sized cells at every corner,
temperature and supply. ``make`` writes them to
``tables/pauta_osc/noise.csv``, which ``[[rebuilt]]`` compares with the
committed copy, and bench ``jitter`` carries both. Each half period starts
from a level that a pulse sets (0 V or V_s), so the noise of one half does
not carry into the next, and the period's jitter is the sum of the two
crossings' parts and the two ramps' parts.

The charging and discharging currents come from .noise of ``pauta_iref`` and
``pauta_vref``, with ``cp`` and ``cn`` held at the mean levels of their ramps.
A ramp of time T gathers the charge of its current over T, so each current's
density S(f) counts as the white density that gives the same charge,
2 T times the integral of S(f) sinc^2(pi f T). Both ramps then share one
source at ``vc``. Each ramp's density is weighted by T / I^2, since that
ramp's part of the period's variance is S T / (2 I^2).

The comparator's noise is taken at both trip points. Its output is held,
which opens the hysteresis loop, and its first stage's output ``n2`` is held
at VDD/2, so that the stage stays linear and its output is a current. A
servo moves ``inp`` until that current is zero. The input-referred density
counts over the band from f_n/2 to 1/(2 t_d), where t_d is that edge's delay
in the sizing model. Below f_n/2 a noise moves both thresholds of a period
alike and cancels from the period to first order. Above 1/(2 t_d) the
comparator averages its input over its own decision. The density S_v is the
band's output noise over the band's squared gain, and the rms voltage at the
crossing is sigma, with sigma^2 = S_v (1/(2 t_d) - f_n/2).

The comparator's input is inside ``pauta_osc``, so its noise enters the bench
as the current at ``vc`` that gives the same jitter through the two ramps::

    S_c = 2 C^2 (sigma_r^2 / I_up^2 + sigma_f^2 / I_dn^2) / (T_up / I_up^2 + T_dn / I_dn^2)

For equal halves this is 2 C^2 sigma^2 / T, the current whose charge over a
ramp of time T gives sigma on C. It scales with C squared, so bench
``jitter`` first measures C and I_c as bench ``lock`` does, with that bench's
own lines up to its injections. It takes I_dn as I_c times the sizing model's
ratio and each ramp's time as C times its swing over its current, and only
then sets the source. Every source is a trnoise of NA^2 = S_n / (2 NT). The
two sources at ``vc`` step at a tenth of the shorter ramp (NT of 29 ns to
32 ns), so a ramp integrates ten or more samples. The comparator's own input
source, which the noise check and the second simulation use, steps at
t_rise / 2, so that 1/(4 NT) is the top of its band.

The bench then runs a second transient with both sources from the supply
ramp. It passes over three periods after the first edge and takes the rms of
the next 200 periods of ``out`` against their mean (``period_pct``). The rms
of 200 periods spreads by 1 / sqrt(2 x 199), 5.0 % of the figure, and trnoise
does not repeat from run to run, so a figure moves by that much between runs.
Without noise the same transient gives 0.02 % to 0.03 % (tt, 27 C, 1.0 V, 40
periods), which adds under 1 % to a jitter of 0.2 % in quadrature.

The table's densities at 1.0 V (v_n is the comparator's rising input density
over its band, i_n each current's density over its ramp):

==========  =======  ===========  ===========  ===========  ==============
point       v_n      sigma, rise  sigma, fall  i_n, charge  i_n, discharge
==========  =======  ===========  ===========  ===========  ==============
tt, -20 C   244 nV   512 uV       693 uV       177 fA       411 fA
tt, 27 C    276 nV   689 uV       840 uV       211 fA       491 fA
tt, 85 C    317 nV   899 uV       1023 uV      250 fA       576 fA
ss, -20 C   239 nV   484 uV       629 uV       159 fA       365 fA
ss, 27 C    271 nV   660 uV       774 uV       194 fA       443 fA
ss, 85 C    312 nV   869 uV       957 uV       233 fA       525 fA
ff, -20 C   249 nV   550 uV       754 uV       195 fA       458 fA
ff, 27 C    282 nV   730 uV       897 uV       227 fA       539 fA
ff, 85 C    325 nV   944 uV       1086 uV      267 fA       629 fA
==========  =======  ===========  ===========  ===========  ==============

The densities are per root hertz. From 0.9 V to 1.1 V the comparator's rms
voltages move by at most 4 %, and the currents' densities rise by up to 34 %
with the currents themselves.

The comparator's part grows with temperature, and the currents' with the
supply. At every point each takes 38 % to 62 % of the predicted variance, so
the jitter is about the root of two of either alone (design review entry 3).

Bench ``jitter`` at each point, from the clean-clone CI run of commit 31de34f,
beside the jitter that the table predicts from the sizing model's ramps and
the comparator's share of that prediction:

=================  ========  =========  ================
point              bench     predicted  comparator share
=================  ========  =========  ================
tt, -20 C, 0.9 V   0.235 %   0.216 %    50 %
tt, -20 C, 1.0 V   0.213 %   0.194 %    44 %
tt, -20 C, 1.1 V   0.198 %   0.178 %    39 %
tt, 27 C, 0.9 V    0.236 %   0.233 %    55 %
tt, 27 C, 1.0 V    0.209 %   0.209 %    48 %
tt, 27 C, 1.1 V    0.190 %   0.191 %    43 %
tt, 85 C, 0.9 V    0.268 %   0.244 %    59 %
tt, 85 C, 1.0 V    0.228 %   0.220 %    53 %
tt, 85 C, 1.1 V    0.207 %   0.202 %    48 %
ss, -20 C, 0.9 V   0.232 %   0.226 %    52 %
ss, -20 C, 1.0 V   0.225 %   0.202 %    45 %
ss, -20 C, 1.1 V   0.201 %   0.184 %    40 %
ss, 27 C, 0.9 V    0.247 %   0.242 %    56 %
ss, 27 C, 1.0 V    0.215 %   0.218 %    49 %
ss, 27 C, 1.1 V    0.212 %   0.200 %    44 %
ss, 85 C, 0.9 V    0.238 %   0.255 %    60 %
ss, 85 C, 1.0 V    0.236 %   0.230 %    55 %
ss, 85 C, 1.1 V    0.217 %   0.211 %    50 %
ff, -20 C, 0.9 V   0.216 %   0.209 %    50 %
ff, -20 C, 1.0 V   0.200 %   0.188 %    43 %
ff, -20 C, 1.1 V   0.188 %   0.172 %    38 %
ff, 27 C, 0.9 V    0.248 %   0.223 %    54 %
ff, 27 C, 1.0 V    0.209 %   0.201 %    48 %
ff, 27 C, 1.1 V    0.187 %   0.184 %    43 %
ff, 85 C, 0.9 V    0.228 %   0.234 %    59 %
ff, 85 C, 1.0 V    0.213 %   0.210 %    53 %
ff, 85 C, 1.1 V    0.204 %   0.193 %    48 %
=================  ========  =========  ================

The worst point is tt, 85 C, 0.9 V at 0.268 %, under the 1 % row and under the
0.3 % stretch row by 12 %, which is about two spreads of a 200-period figure.
The bench runs 4 % above the prediction on average (0.93 to 1.11 times),
mostly because the transient's charging current is about 8 % below the sizing
model's (151.0 nA measured by the bench against 164.7 nA in the model at tt,
27 C, 1.0 V), which lengthens the ramps and raises the currents' part. The stretch row therefore holds at every point in this run,
but a rerun can move the worst figures by 5 %, and the next worst points
(ss, 27 C, 0.9 V and ff, 27 C, 0.9 V at 0.247 % and 0.248 %) keep about the
same margin.

Noise check
~~~~~~~~~~~

Bench ``noisecheck`` holds the sized input source of the comparator to
.noise, at tt, ss and ff, 27 C, 1.0 V, on the comparator extracted from its
layout. The comparator stands as in ``pauta noise``, at its rising trip point
with ``n2`` held, and the sized source sits between the servo and ``inp``.
.noise gives the density of the current into ``n2``. A transient of 400 us
after 5 us of settling, in which only the sized source makes noise, gives the
same current, which a Welch estimate (1,024-sample Hann segments at NT / 2,
41 segments) turns into a density. The figure is the difference of the two
mean densities over the bins from f_n/2 to 1/(4 NT), 118 bins at tt.

======  ==========  =============================
corner  error_pct   bins and Welch segments
======  ==========  =============================
tt      11.0 %      118 bins, 41 segments
ss      13.8 %      118 bins, 39 segments
ff      14.0 %      119 bins, 44 segments
======  ==========  =============================

(the same CI run, against the row's 20 %). In every case the transient reads
below .noise. Five runs at tt on the schematic comparator (``make
study-noise``) gave 11.74 %, 13.16 %, 13.01 %, 12.26 % and 10.90 %: a mean of
12.22 % and a standard deviation of 0.93 %, so the record's spread stays well
under the limit.

Nearly all of the figure comes from trnoise itself. It draws a sample every
NT and interpolates linearly between them, so its density falls as
sinc^4(pi f NT), to 0.66 of NA^2 2 NT at 1/(4 NT) and 0.87 on average over
the band. A trnoise source alone, read the same way over 400 us, gave 0.884
of its nominal density over 0.55 MHz to 6.8 MHz. The sizing formula does not
hold this loss, so the comparator's own source carries about 13 % less
than its band's density. The two sources at ``vc`` lose much less, because a ramp
integrates them over ten samples or more: the integral of a linearly
interpolated sequence over T holds 1 - 0.37 NT / T of S T / 2, 0.96 at ten
samples.

The check was first built with ``n2`` left free, as in bench ``cmp``. There
the first stage's voltage gain of about 60 carried the sized source to
``n2``, and the transient's transfer from the source to ``n2`` fell 7 % to
15 % below .noise's over the band (a ratio of the two Welch densities of one
run, bin by bin), against 0.1 % at a hundredth of the amplitude, so the stage
compressed it. With ``n2`` held the output is a current and the stage stays
linear.

Second simulations
~~~~~~~~~~~~~~~~~~

``make study-noise`` (``design/study/noise``) runs both second simulations
at tt, 27 C, 1.0 V and five runs of the noise check, on six cores:

=====================================  ==========================================
run                                    result
=====================================  ==========================================
bench ``jitter``, six runs             0.2045 % to 0.2198 %, mean 0.2136 %,
                                       deviation 0.0051 %
copy with the comparator's source in   0.1857 % to 0.2132 %, mean 0.1947 %,
series with its reference input, six   deviation 0.0103 %
runs
bench against copy                     +9.73 % (standard error of the
                                       difference 2.89 %)
hand figure against bench              0.2332 %, +9.19 %
noise check, five runs                 mean 12.22 %, deviation 0.93 %
=====================================  ==========================================

(the study on the files of commit 31de34f, with nothing else on cores 2 to 7
but the tail of that commit's CI run on cores 0 and 1). An earlier round of
three and then six more runs of each, on the same files, gave the bench
8.6 % above the copy.

The copy takes the comparator's reference input through the sized voltage
source in a copy of the schematic, with the currents' source at ``vc`` as in
the bench and the comparator's current left out. The bench runs 9.7 %
above the copy, more than the 5.0 % that one 200-period figure spreads by
and more than the standard error of the difference of the means, so the
equivalence is not met within the spread. The bench's comparator part is
the larger one: the flat band from f_n/2 to 1/(2 t_d) counts more of the
comparator's noise than its decision takes, and the copy's own source
carries 13 % less than its density, as the noise check shows. The bench
errs high, so its figure is an upper bound of the copy's by that much.

The hand figure takes each crossing's rms voltage over its slope I / C and
each ramp's current density over its time, with the C, I_c and period of
each bench run. It lands 9 % above the bench, within 30 %.

The currents' source carries each ramp's density as if the two ramps were
independent. The reference's own noise moves I_up and I_dn together, so
below about f_n/2 it adds in the period, while one source at ``vc`` adds
to one ramp and takes from the other and cancels there. The table's
densities are flat from about 30 kHz up, so this part is a fraction of the
reference's share of the discharge current's density, which the .noise run
does not separate. It is not measured.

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

Two draws with seeds of their own were run on the cells of commit 79649ca, as
``signoff sim signoff/pauta_osc.toml freq --schematic --corner C --at temp=T
--at vdd=V --samples 60 --seed S``, first with the bench of that commit and
again with the present bench (Bench lengths):

==================  ====  ==================================  ==================================
point               seed  bench of 79649ca                    present bench
==================  ====  ==================================  ==================================
ss, -20 C, 0.9 V    7301  9 samples give no frequency         4 give none (73010018, 73010025,
                                                              73010035, 73010055), which start
                                                              19.5 us to 22.6 us after the ramp;
                                                              the others run at 0.736 MHz to
                                                              1.182 MHz
ff, 85 C, 0.9 V     7302  16 samples over 1.3 MHz, up to      11 over 1.3 MHz, up to 1.453 MHz
                          1.454 MHz (73020043)                (73020043)
==================  ====  ==================================  ==================================

Both stand in ``signoff/pending`` as listed misses, under ``freq_mc`` and beside
``freq_mc_ff85/schematic``.

Bench lengths
-------------

Benches ``freq`` and ``current`` count their periods from the first rising
edge of ``out`` after the 1 us supply ramp. ``make study-counts`` runs bench
``freq``'s deck at tt, 27 C, 1.0 V, ss, -20 C, 0.9 V and ff, 85 C, 1.1 V for
70 periods and takes the mean of every window from edge S to edge S + N
against the mean from edge 30 to edge 70. A window is chosen when its worst
error over the three points is under half of the figure's limit, 0.05 % for
``f_mhz`` and 0.5 % for ``idd_ua``, so that it holds at the points that the
study does not run:

===========  =================  ==========================  =========
bench        window             worst error, three points   stop time
===========  =================  ==========================  =========
``freq``     edge 3 to edge 7   0.018 % (ss, -20 C, 0.9 V)  27.4 us
``current``  edge 4 to edge 12   0.23 % (tt, 27 C, 1.0 V)    34.6 us
===========  =================  ==========================  =========

Each stop time is the 1 us ramp, 15 us for the start and the window's edges at
0.7 MHz. The latest first edge in the 27 points, the 60 seeds of ``freq_mc``
and ``freq_mc_ff85`` and the 8 points of the passive corners came 10.2 us
after the ramp (ss_rc_high, -20 C, 0.9 V; ``t_start_us`` of bench ``freq``).
``tests/study_counts.test`` reruns the study at ss, -20 C, 0.9 V and holds
both benches' windows to their limits: 0.0182 % and 0.055 %.

With ngspice's default tolerances the 5 ns step of both benches moved the
frequency: at tt, 27 C, 1.0 V the period jittered by 0.35 % from one period
to the next, the mean period was 0.29 % short and the current 4.8 % low, and
at ss, -20 C, 0.9 V the current drifted by 17 % over 70 periods while a 1 ns
step held it within 0.3 %. Both benches therefore run with ``reltol=1e-4``,
which held the period to 0.014 % from period to period at tt, 27 C, 1.0 V and
costs 1.5 times the time of a microsecond of the transient. As a second
simulation, bench ``freq``'s deck at ff, 85 C, 0.9 V gave 1.2571 MHz as it was
and 1.2511 MHz with ``reltol=1e-4``, against 1.25099 MHz with a 1 ns step and
1.25095 MHz with a 0.5 ns step; the present bench gives 1.25107 MHz there. Over
the 95 runs of bench ``freq`` the present bench moved the frequency by -1.1 %
to +0.35 % from the figures of commit 79649ca, and bench ``current`` moved the
current by -0.9 % to +0.2 %. Bench ``supply`` still runs with the default
tolerances. It holds each supply level for 11 periods of 0.7 MHz and the first
level 15 us longer, the start that bench ``freq`` allows; each level's window,
edge 3 to edge 9 after the level's start, must close inside that level, or the
run fails (``tests/bench_supply.test`` holds this on a stand-in oscillator).

Figures
-------

On the schematic, from ``signoff run signoff/pauta_osc.toml`` on the files of
the change that brought the present benches ``freq`` and ``current``
(``build/signoff/pauta_osc/spec/table.md``), and for the lock rows from the
clean-clone CI run of commit 1cad140, for the noise rows from the clean-clone
CI run of commit 31de34f, and for the supply row from the schematic run of
``make study-supply`` with the present bench ``supply``. Every oscillator row
is held on the schematic until the layout exists; ``noisecheck`` runs on the
comparator extracted from its layout.

.. list-table::
   :header-rows: 1

   * - row
     - worst
     - range
     - limit
   * - ``freq``
     - 1.251 MHz (ff, 85 C, 0.9 V)
     - 0.954 MHz to 1.251 MHz
     - 0.7 MHz to 1.3 MHz
   * - ``freq_mc``, 30 seeds at tt
     - 1.245 MHz (seed 8)
     - 0.953 MHz to 1.245 MHz
     - 0.7 MHz to 1.3 MHz
   * - ``freq_mc_ff85``, 30 seeds at ff, 85 C, 0.9 V
     - 1.370 MHz (seed 8), missed
     - 1.148 MHz to 1.370 MHz, 6 seeds over
     - 0.7 MHz to 1.3 MHz
   * - ``supply``
     - 4.49 % (ss, -20 C)
     - 0.08 % to 4.49 %
     - at most 5 %
   * - ``current``
     - 1.733 uA (ff, 85 C, 1.1 V)
     - 0.570 uA to 1.733 uA
     - at most 2 uA (stretch 1 uA, missed)
   * - ``predict``
     - 3.93 % (ff, 85 C, 0.9 V)
     - 0.15 % to 3.93 %
     - at most 15 %
   * - ``startup``
     - 18 periods (ss, -20 C, 0.9 V)
     - 18 to 24
     - at least 10
   * - ``freq_tc``
     - 1.442 MHz (ff, 85 C, 0.9 V), missed
     - 0.863 MHz to 1.442 MHz, 8 points over
     - 0.7 MHz to 1.3 MHz
   * - ``decision``
     - 3.41 sigma (ss, -20 C, 0.9 V, ``vc`` at 0 V)
     - 3.41 to 3.65 sigma at tt, ss and ff
     - at least 3 sigma
   * - ``lock_low``, 0.2 I_c at 0.98 f0
     - 0.0049 % (ff, 27 C, 1.0 V)
     - 0.00005 % to 0.0049 %
     - at most 0.1 %
   * - ``lock_high``, 0.2 I_c at 1.02 f0
     - 0.0102 % (ff, -20 C, 1.0 V)
     - 0.00003 % to 0.0102 %
     - at most 0.1 %
   * - ``lockedge_*``, map against transient
     - 5.26 % (tt and ss)
     - 1.64 % to 5.26 % over the four rows at tt, ss and ff
     - at most 25 %
   * - ``jitter``, 200 periods
     - 0.268 % (tt, 85 C, 0.9 V)
     - 0.187 % to 0.268 %
     - at most 1 % (stretch 0.3 %, met)
   * - ``noisecheck``, extracted comparator
     - 14.0 % (ff)
     - 11.0 % to 14.0 % at tt, ss and ff
     - at most 20 %
   * - ``freq_rc_corners`` (stretch)
     - 1.650 MHz (ff_rc_low, 85 C, 0.9 V), missed
     - 0.748 MHz to 1.650 MHz, 4 of 8 outside
     - 0.7 MHz to 1.3 MHz

The MIM is sized for the comparator as extracted from its layout, whose
decisions take 70 ns to 90 ns longer than the schematic one's, so the
schematic runs 10 % to 14 % fast. That takes ``freq_tc`` over 1.3 MHz at 85 C
and six seeds of ``freq_mc_ff85`` over it at ff, 85 C, 0.9 V (Centre of the
band). ``freq`` keeps 49 kHz of margin at its hot end. The supply row is
closest to its limit at ss, -20 C, where the pulses and the comparator's
delays take the largest share of the period. The stretch row
``freq_rc_corners`` has a value at ss_rc_high, -20 C, 0.9 V (0.748 MHz),
where the oscillator started too late for the bench in commit 1486277.

The rows ``freq_three_points`` and ``predict_three_points`` hold ``freq`` and
``predict`` at tt, 27 C, 1.0 V, ss, -20 C, 0.9 V and ff, 85 C, 0.9 V, three
corners of the project's configuration that add no point to any other row
(bench ``freq`` runs 98 times against 95 before, every other bench as often as
before). The planted faults are judged on them, and each fails there (same
run, figures at tt, ss and ff in that order):

=========================  ============================  ===============================
fault                      row                           figures
=========================  ============================  ===============================
``cap_halved``             ``freq_three_points``         1.679, 1.361 and 1.897 MHz,
                                                         over 1.3 MHz at all three
``mirror_units_doubled``   ``freq_three_points``         1.345, 1.133 and 1.507 MHz,
                                                         over at tt and ff
``mirror_w_doubled``       ``freq_three_points``         1.175, 0.980 and 1.353 MHz,
                                                         over at ff
``tn_factor2``             ``predict_three_points``      52.8 %, 47.4 % and 49.5 %,
                                                         over 15 % at all three
=========================  ============================  ===============================

``mirror_w_doubled`` draws the charge mirror's units at W 8 um, which no
design file draws, so the committed tables hold no pfet_01v8_lvt of that width.
Under signoff, ``pauta predict`` builds such a width's table in the run's own
folder before it looks it up, so the faulted runs give their figures; outside
a sign-off run the lookup still fails (``tests/osc.test``).
