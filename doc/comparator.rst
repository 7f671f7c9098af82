Comparator pauta_cmp
====================

``pauta_cmp`` decides when the timing-capacitor voltage ``vc`` crosses
V_ref. Its bench and its rows hold V_ref at VDD/2; in the oscillator V_ref is
0.4 of V_g, 0.15 V to 0.38 V (Oscillator pauta_osc), and ``vc`` runs from 0 V
up to the set level V_s. Its output must be right at every point of that ramp
in every mismatch sample, its delay adds dead time to every half period, its
hysteresis removes the rest point at V_ref, and its input noise sets most of
the period jitter. It runs from VDD 0.9 V to 1.1 V on low-threshold devices
only, from a bias current that the oscillator's beta multiplier supplies,
about 25 nA at 27 C.

Design
------

A pfet_01v8_lvt input pair (``min1``, ``min2``) with a 175 nA tail is folded
into two nfet_01v8_lvt sinks (``mfa``, ``mfb``) of 175 nA each. Their drains,
the fold nodes ``fa`` and ``fb``, are held at 0.05 V (ss, -20 C, 0.9 V) to
0.11 V (ff, 85 C, 1.1 V) by the nfet cascodes ``mca`` and ``mcb``, whose gates
a long diode (``mdc``, L 16 um) sets about 50 mV to 80 mV above the sinks' own
gate (``pauta decision``'s deck at zero push with ``vc`` at V_ref). At ss,
-20 C that leaves the sinks a little short of saturation, about 2.5 U_T. The sinks' current less the pair's current flows up
through the cascodes. On the ``inp`` side it enters the pfet diode ``mta``,
which ``mtb`` copies twice into the gain node ``n2``; on the ``inn`` side the
cascode ``mcb`` pulls ``n2`` down directly. ``n2`` therefore rises with
``inp``, and it swings rail to rail. A minimum inverter (``mxn``/``mxp``) and
an output inverter (``mon``/``mop``) drive ``out`` and the oscillator's load,
and a third inverter gives ``outb``.

The hysteresis is a current ΔI (``mhys``) that the switches ``msa`` and
``msb`` steer into ``fa`` while ``out`` is low and into ``fb`` while it is
high, so the pair must overcome ΔI before the output turns. In weak inversion
the hysteresis is h = 2 n U_T ΔI / I_side, which follows absolute temperature
and not the process. Because the two half periods of the oscillator together
move ``vc`` by VDD plus h, the period does not depend on the comparator's
offset or threshold to first order, only the duty cycle does. The 1:2 mirror
gives an offset of about n U_T ln 2, 24 mV to 40 mV after extraction, which
moves only the duty cycle.

Every stage is biased from a constant current, not one that follows VDD, so
the decision takes nearly the same time at 0.9 V and 1.1 V. The bias mirrors
(``mbias``, ``mtail``, ``mhys``, ``mrs``, ``mrc``) are pfets of W 2 um and
L 4 um a unit, so that the tail, the sinks and ΔI keep their ratios in every
mismatch sample. The oscillator's reference must supply their current.

=========  =========  ==================================================
port       direction  meaning
=========  =========  ==================================================
``vdd``    supply     0.9 V to 1.1 V
``vss``    ground
``inp``    input      timing-capacitor voltage ``vc``
``inn``    input      V_ref (VDD/2 in the bench)
``ibias``  bias       drain of a pfet diode; the oscillator's beta
                      multiplier sinks about 25 nA from it at every
                      supply
``out``    output     high when ``inp`` is above ``inn``; drives the
                      oscillator's pulse generator and its
                      charge-current switches
=========  =========  ==================================================

The sizes are in ``design/pauta_cmp.tcl``, and ``pauta netlist`` writes them to
``cells/pauta_cmp.spice``. Three facts of the kit set them:

* The pair is at L 0.35 um. There the pfet_01v8_lvt threshold falls by about
  100 mV against L 1 um, which keeps the tail pfet out of triode at ss, -20 C
  and 0.9 V, where the bench's input common mode is 0.45 V (Comparator
  input-stage study).
* A short pfet_01v8_lvt leaks at ff and 85 C: 262 nA per um of W at L 0.35 um,
  44 nA at L 0.5 um, 12 nA at L 0.7 um and 4.5 nA at L 1 um (V_GS 0, V_DS
  1.1 V). The mirror ``mta``/``mtb``, which must turn ``n2`` off, is at
  L 1.5 um.
* The kit's threshold mismatch is 5.456 mV um for nfet_01v8_lvt and
  10.89 mV um for pfet_01v8_lvt, divided by the square root of W L and of the
  number of units (``libs.tech/combined/continuous/models_global.spice``). In
  weak inversion 10 mV of threshold moves a current by about 30 %.

Decision at every point of the ramp
-----------------------------------

The first design fed the pair into nfet diode loads. With ``inp`` at 0 V the
tail must sit a V_SG above 0 V, but the diode on the ``inp`` side sits at its
own V_GS, and at ff, 85 C the pfet_01v8_lvt V_SG at the tail current (under
0.2 V) is below the nfet_01v8_lvt diode's V_GS (about 0.36 V). The tail then
rose onto the diode node until ``min2`` took part of the current, so the two
branch currents differed by only about 1.3 to 1 at ff, 85 C, 0.9 V with the
hysteresis on the wrong side, and the push-pull stage compared them through
single W 0.42 um mirrors whose threshold difference has a sigma of 16 mV to
20 mV. In 33 of 360 mismatch draws the output stayed high with ``vc`` at 0 V
and the oscillator stopped.

The folded design keeps the pair's drains near 0.1 V, so ``min1`` takes the
whole tail with ``inp`` at 0 V and ``min2`` stays off: the tail sits below
V_ref + V_SG(min2). The decision then compares the sinks with the tail, not
two diode currents. With ``vc`` at 0 V and the hysteresis held on the wrong
side, ``fa`` carries I_fa - I_tail, which is about zero, so ``mtb`` hardly
pulls ``n2`` up, while ``mcb`` pulls it down with I_fb - ΔI. With ``vc`` at
V_g, ``min1`` is off, ``mtb`` pulls up with twice I_fa - ΔI and ``mcb``
carries what is left of I_fb - I_tail. The currents at ``n2``, held at VDD/2,
on the nominal schematic in the oscillator (``pauta decision`` at zero push):

==================  ===============================  ===============================
point               ``vc`` at 0 V: down / up         ``vc`` at V_g: up / down
==================  ===============================  ===============================
ff, 85 C, 0.9 V     170 nA / 10.6 nA                 382 nA / 0.02 nA
ff, -20 C, 0.9 V    81.6 nA / 0.01 nA                172 nA / 0.00 nA
ss, -20 C, 0.9 V    60.7 nA / 0.00 nA                116 nA / 0.00 nA
tt, 27 C, 1.0 V     109 nA / 0.03 nA                 228 nA / 0.00 nA
==================  ===============================  ===============================

The pairs that carry the decision, with the sigma of their threshold
difference from the kit's model at the drawn W, L and units
(``pauta decision`` computes the same figures):

==================  ==================================  ========
pair                what it moves                       sigma
==================  ==================================  ========
``min1``, ``min2``  input offset                        9.20 mV
``mta``, ``mtb``    the copy that pulls ``n2`` up       11.88 mV
``mds``, ``mfa``    the ``inp`` side's sink             4.50 mV
``mds``, ``mfb``    the ``inn`` side's sink             4.50 mV
``mtail``, ``mrs``  the tail against the sinks          4.12 mV
``mtail``, ``mhys`` ΔI against the tail                 5.92 mV
``mca``, ``mcb``    the fold nodes' voltage             13.04 mV
==================  ==================================  ========

Decision check
--------------

Thirty transient draws cannot show such a failure gone, so ``pauta decision``
checks it deterministically. It writes a copy of the comparator's netlist with
a source in series with the gate of the second device of each pair named in
``design/pauta_cmp.tcl`` (``pair A B``), holds every gate on ``out`` at the
wrong level, which opens the hysteresis loop, and places the copy in the
oscillator with ``vc`` held at 0 V (the output must be low) and at V_g, the
level that V_s approaches from below (the output must be high). At each end it
first finds the adverse sign of each source, one at a time, from the current
into ``n2`` held at VDD/2 (``decision n2 out`` names the node). It then
pushes all sources together, once with ``n2`` held and once free, and finds by
bisection the push at which the held current turns or the free output crosses
VDD/2. Each search first evaluates exactly 3 sigma. When the decision holds
there, the search brackets the turn between 3 and 8 sigma, and otherwise
between 0 and 3 sigma, so a value that turns back between two points cannot
hide a failure at 3 sigma. The bracket is halved until it is at most
0.05 sigma wide (7 operating points above 3 sigma, 6 below), and the turn is
interpolated between its ends. An end that still holds at 8 sigma reports
8 sigma. The margin of an end is the lesser of its two searches. ngspice's
error output goes to ``decision.err``, apart from the log that holds the
points, because in one CI run a note of its gmin stepping landed inside an
echoed point's line, which the check then refused. One ngspice
process runs the 9 temperatures and supplies of a corner, and the bench
``decision`` holds the least margin of its 18 ends to at least 3 sigma at tt,
ss and ff.

The bisection is held to a sweep of the same deck in steps of 0.1 sigma at
the ``vc`` = 0 V end at ff, 85 C, 0.9 V, where both give 3.796 sigma
(``tests/decision.test``). On stand-in decks whose value turns at a known push
it finds 4.3, 2.0, 3.02 and 2.98 sigma, reports 8 sigma for one that never
turns and 0 for one that is wrong from the start, and finds 2.9 sigma for one
that is wrong only from 2.9 to 3.1 sigma, where a bisection of the whole range
would have reported 8 sigma.

Each source sits on one gate, as named, and the place matters a little,
because a push on one gate of the input pair also moves its common mode: at
ff, 85 C, 0.9 V the ``vc`` = 0 V end gives 3.80 sigma with the source on
``min2`` and 3.96 sigma with it on ``min1`` (``tests/decision.test``, a listed
miss in ``tests/misses``). The design names the input pair with the lower of
the two. A plain deck with fixed sources at the reported margin less and more
0.3 sigma gives the right and the wrong output there, which holds the
reported figure to a second simulation.

Testbench
---------

``benches/cmp.sp`` measures two copies side by side, one at 0.9 VDD and one at
1.1 VDD (0.9 V and 1.1 V at the corners' 1.0 V), so that the change of delay
over supply comes from one run. Each figure is printed once for each supply.
Both copies take a constant 25 nA bias. ``out`` carries 15 fF, the bench's
estimate of the oscillator's load: the input inverter of the pulse generator,
the two charge-current switches and the output buffer come to about 9 fF of
gate (cgg from the device tables at L 0.35 um), and their wiring in the top
cell to about 5 fF.

=================  ======================================================
figure             how it is measured
=================  ======================================================
``hyst_mv``        Distance between the two static trip points. For each
                   trip point the output is held by a source, which opens
                   the hysteresis loop, and a slow servo moves ``inp`` until
                   ``n2`` sits at VDD/2. The servo expects ``n2`` to rise
                   with ``inp``; on a cell of the other sense it runs away
                   and the run fails.
``offset_mv``      Centre of the two trip points against VDD/2.
``delay_rise_ns``  ``inp`` ramps at VDD x 1 MHz (about 1 V/us) from 100 mV
                   below VDD/2 to 100 mV above it and back. Each delay runs
                   from the ramp crossing its static trip point to ``out``
                   crossing VDD/2.
``delay_fall_ns``  As ``delay_rise_ns``, for the falling output.
``ddelay_*_ns``    Change of each delay from 0.9 V to 1.1 V.
``dead_pct``       Dead time of one oscillator period, the rising and the
                   falling delay together, as a share of 1 us.
``ddead_pct``      Change of ``dead_pct`` from 0.9 V to 1.1 V.
``idd_ua``         Mean supply current with the bias, over the whole
                   transient (one rising and one falling decision).
``noise_mv``       Input-referred rms noise from 10 kHz to 10 MHz, by
                   .noise at ``n2`` with the output held low and ``inp`` at
                   the rising trip point.
=================  ======================================================

The noise band reaches down to 10 kHz so that the flicker noise is counted,
and up to 10 MHz, a few times the comparator's bandwidth at a 40 ns decision.
The bench's measurements are tested on a behavioural stand-in with known trip
points, edge delays, current and resistor noise, on a second stand-in whose
edge is set by the bench's load alone, and on one whose gain node falls with
``inp`` (``tests/bench_cmp.test``).

The rows are in ``signoff/pauta_osc.toml``. Each holds at tt, ss and ff, at
-20 C and 85 C, at both supplies:

===================  ==============================  =========
row                  figure                          limit
===================  ==============================  =========
``cmp_delay_rise``   ``cmp.delay_rise_ns``           <= 40 ns
``cmp_delay_fall``   ``cmp.delay_fall_ns``           <= 40 ns
``cmp_ddelay_rise``  ``cmp.ddelay_rise_ns``          <= 5 ns
``cmp_ddelay_fall``  ``cmp.ddelay_fall_ns``          <= 5 ns
``cmp_hyst``         ``cmp.hyst_mv``                 10 to 30 mV
``cmp_current``      ``cmp.idd_ua``                  <= 0.5 uA
``cmp_noise``        ``cmp.noise_mv``                <= 1.5 mV
===================  ==============================  =========

Results
-------

The worst value of each row over its 12 points, on the extracted netlist and
on the schematic (report of ``signoff run signoff/pauta_osc.toml`` in
``bash .ci/run`` on a fresh clone of commit 1486277; the schematic column from
``signoff sim signoff/pauta_osc.toml cmp --schematic`` on the same design):

===================  ====================  =============  ============  ==========
row                  worst point           schematic      extracted     limit
===================  ====================  =============  ============  ==========
``cmp_delay_rise``   tt, -20 C, 0.9 V      90.5 ns        155.5 ns      40 ns
``cmp_delay_fall``   ss, -20 C, 0.9 V      67.2 ns        121.5 ns      40 ns
``cmp_ddelay_rise``  tt, -20 C             3.78 ns        6.81 ns       5 ns
``cmp_ddelay_fall``  ff, 85 C (extracted)  4.62 ns        10.0 ns       5 ns
``cmp_hyst``         ss, -20 C             13.4 to 20.3   13.4 to 20.3  10 to 30 mV
``cmp_current``      ff, 85 C, 1.1 V       0.439 uA       0.499 uA      0.5 uA
``cmp_noise``        ff, 85 C              1.27 mV        1.36 mV       1.5 mV
===================  ====================  =============  ============  ==========

The hysteresis, current and noise rows are met at every point. The delay rows
miss at all 12 points after extraction and the delay-change rows at 4 and 3
of 6, and they stand in
``signoff/pending`` with these figures. Each of the four rows names in its
``out_of_reach`` the records of the three attempts on the folded design,
``doc/attempts/cmp_folded_1.rst`` to ``cmp_folded_3.rst``. The first two were
scratch runs on the schematic that recorded the delays but not their change
over supply, so only the third, this design, holds a figure of the
delay-change rows. The first topology's three attempts, below, stay as its
history. The row ``decision``, at least
3 sigma, gives 3.64, 3.44 and 3.65 sigma at tt, ss and ff on the schematic, each
at -20 C, 0.9 V with ``vc`` at 0 V.

Why the delay rows are out of reach
-----------------------------------

After ``inp`` crosses the trip point, the current into ``n2`` grows as
G_m s t, where s is the ramp's slope and G_m is set by the tail current and
the mirror ratio, so ``n2`` reaches VDD/2 after about t = sqrt(C_n2 VDD / (G_m
s)). Because s follows VDD, that time barely changes with the supply.
For the first design, ``design/review/dead_zone.sp`` (``tclsh
design/review/run.tcl``, schematic) split the rising decision at ss, -20 C into
39.2 ns (0.9 V) and 31.1 ns (1.1 V) for ``n2`` to reach VDD/2, and 17.6 ns and
8.3 ns from there to ``out`` at VDD/2. At tt, 27 C the second part was 10.7 ns
and 5.4 ns, and at ff, 85 C 9.4 ns and 4.3 ns. The output buffer's dead zone
alone therefore changes by more than 5 ns at every corner: at VDD/2 the
nfet_01v8_lvt carries about 9 nA per um at ss, -20 C and 0.9 V against
160 nA per um at 1.1 V, so ``n2`` must overshoot VDD/2 by 100 mV to 150 mV at
0.9 V before the buffer moves.

More current does not remove it. In a study with estimated wiring, four times
the first design's tail current (1.6 uA in all at ff, 85 C) brought the rising
delay at ss, -20 C to 31 ns but left its change at 8 ns, of which 7.4 ns was
the buffer. The folded design is slower still: its output is single ended, so
G_m is the pair's own transconductance times the 1:2 copy, against three times
in the first design's push-pull stage, and the fold node adds a pole. In the
oscillator the slowness costs dead time but little supply rejection: at the
oscillator's own ramp the rising delay changes by -0.3 ns to -6.6 ns and the
falling delay by -10.6 ns to +2.9 ns from 0.9 V to 1.1 V
(``tables/pauta_cmp/timing.csv``), because the ramp and the distance to VDD/2
both grow with VDD.

A design that meets the delay rows must switch its buffer at VDD/2 with a
drive that does not depend on VDD minus the threshold, for example a level
shift that follows each device's own threshold and slews as fast as ``n2`` in
both directions. Attempt 2 below shows that a source-follower shift does the
first but not the second.

What the oscillator inherits
----------------------------

The dead time of one period is the rising and the falling delay together.
On the extracted netlist (same run as Results), as a share of a 1 us period,
with the hysteresis at each supply:

============  ========  ========  ==========  ==============
point         0.9 V     1.1 V     change      hysteresis
============  ========  ========  ==========  ==============
tt, -20 C     26.25 %   25.13 %   -1.12 %     14.8, 14.7 mV
tt, 85 C      20.91 %   20.96 %   0.05 %      18.7, 18.7 mV
ss, -20 C     27.44 %   26.37 %   -1.07 %     13.7, 13.4 mV
ss, 85 C      22.38 %   21.70 %   -0.68 %     17.4, 17.4 mV
ff, -20 C     24.20 %   23.77 %   -0.43 %     16.4, 16.4 mV
ff, 85 C      19.88 %   20.47 %   0.59 %      20.3, 20.2 mV
============  ========  ========  ==========  ==============

The bench prints the same shares as ``dead_pct``. At the bench's ramp of
VDD x 1 MHz the dead time is about twice the first design's, but it changes by
at most 1.1 % of the period from 0.9 V to 1.1 V, against 3.1 % for the first
design. In the oscillator the ramp is slower, 0.3 V/us to 0.8 V/us, and the
sizing run takes each delay at its own ramp (Sizing of pauta_osc).

Designs tried
-------------

Each attempt below went through ``make``, ``signoff run
signoff/pauta_osc.toml --only drc,lvs,pex`` (drc, lvs and pex of
``pauta_cmp`` passed) and ``signoff sim signoff/pauta_osc.toml cmp`` on the
extracted netlist, in a clone of commit 67b56dd with the attempt's design
file and the present bench. Figures are at ss, -20 C, 0.9 V and at ff, 85 C,
1.1 V, with the change of delay at each corner.

===============================  =============  =============  ===========  ==========
attempt                          rise / fall    change         current      hysteresis
===============================  =============  =============  ===========  ==========
1: constant bias, push-pull      82.7 / 77.1    17.2 / 14.9    0.261 uA     13.0 mV
1:3, two-inverter buffer, all    57.1 / 49.8    6.5 / 0.6      0.491 uA     28.5 mV
nets on the channel
2: as 1, the first inverter      149 / 124      23.8 / 11.1    0.291 uA     13.0 mV
driven through source followers  140 / 60.9     6.0 / 9.1      0.693 uA     28.5 mV
that shift ``n2`` by a threshold
3: as 1, with ``a``, ``b``,      79.0 / 73.3    16.5 / 14.2    0.259 uA     13.0 mV
``c``, ``n2`` and ``x`` wired    55.2 / 47.7    6.3 / 0.3      0.484 uA     28.5 mV
locally (the first design)
===============================  =============  =============  ===========  ==========

Attempt 2 followed the threshold at ss, -20 C, and in a study with estimated
wiring its change of delay fell to 3.5 ns to 5.4 ns there. Its pfet follower
is pulled up by 10 nA only, so the shifted node trails a rising ``n2``, and at
ff, 85 C the shift holds the buffer's pfet partly on. Attempt 3 keeps the
design of attempt 1 and cuts the wiring of the high-impedance nodes by up to
a third (see Layout).

Before the attempts, the topology was chosen in a study on the schematic with
junction areas and 1 fF of wiring on each node (not kept in the project). At
ss, -20 C its rising delay went from 66.5 ns for the earlier design with the
present load and bias to 53 ns for attempt 1's topology, with delay changes
of 10 ns to 12 ns for every mirror ratio from 2 to 6 and tail current from
100 nA to 150 nA. A Träff-style clamp of ``n2`` (followers driven by the first
inverter) left the buffer at mid level at 1.1 V and drew 1.4 uA to 2.5 uA at
ff, 85 C. Cross-coupled positive feedback at ``n2`` broke the trip-point servo.

The earlier designs, on the schematic with the earlier bench (bias following
VDD, 5 fF load):

* Allstot first stage (nfet_01v8_lvt pair, pfet cross-coupled loads, L 1 um):
  275 ns at tt. The latched side collapses to a rail and must recover.
* pfet pair with a single-ended mirror and two inverters, hysteresis steered
  by the output: 20 ns at tt, 41 ns at ss, -20 C, 0.9 V, and no switching at
  ff, 85 C, where the short pair's low output resistance leaves a gain of
  about 8 and the mirror output cannot reach the inverter's threshold.
* the same with a common-source second stage: falling output 70 ns to 83 ns,
  limited by its 50 nA pull-up.
* pfet pair into diodes with a push-pull gain stage and one inverter: with a
  pfet mirror at L 0.5 um, 60 mV to 125 mV of false hysteresis at ff, 85 C;
  at L 1 um it works, and its sizings gave 40 ns to 62 ns at ss, -20 C against
  0.43 uA to 0.81 uA at ff, 85 C, with a delay change of 10 ns to 14 ns
  whatever the sizing. Extracted, it gave 94.8 ns and 0.530 uA.
* hysteresis steered by ``n2`` against ``inn`` instead of by ``out``: 5 mV to
  11 mV of hysteresis and 46 ns to 76 ns of delay.


The folded designs were chosen in scratch runs on the schematic, with the
comparator's bench (``signoff sim signoff/pauta_osc.toml cmp --schematic``)
and ``pauta decision`` at tt, ss and ff on the oscillator's committed cells of
the time; their netlists were not kept. Figures are the worst of each row.

==========================================  ============  ========  ========  ==========
design                                      rise / fall   noise     current   decision
==========================================  ============  ========  ========  ==========
pair folded into sinks, push-pull stage     101 / 84 ns   1.90 mV   0.432 uA  not run
after it
single-ended, cascodes sharing the sinks'   102 / 95 ns   1.51 mV   0.342 uA  not run
gate (the fold nodes fall into triode)
single-ended, cascodes on their own long    68 / 64 ns    1.12 mV   0.449 uA  2.35 sigma
diode
as above, bias mirrors W 2 um, L 4 um       68 / 63 ns    1.10 mV   0.432 uA  2.75 sigma
as above, tail 8 units against 7 of each    72 / 64 ns    0.97 mV   0.438 uA  2.15 sigma
sink
1:2 copy into ``n2``, W 0.84 um, L 1.5 um   91 / 67 ns    1.27 mV   0.439 uA  3.44 sigma
(this design)
==========================================  ============  ========  ========  ==========

A tail larger than the sinks lowers the margin, because with ``vc`` at 0 V the
tail current that ``fa`` cannot take flows through ``min2`` into ``fb``. Two
variants of this design were also carried through layout and extraction:
bias mirrors of W 1.4 um and L 2.8 um, which gave 4.63 sigma and a faster
start but 0.507 uA after extraction, over the 0.5 uA row, and the same with
a first inverter of twice the length, which cut the current to 0.478 uA but
moved the oscillator's supply row to 7.44 % at ss, -20 C on the schematic,
because the weaker inverter's dead zone grows at 0.9 V.

Layout
------

``pauta layout design/pauta_cmp.tcl`` writes a Magic script that draws every
device with the kit's own generator, nfets in the lower row and pfets in the
upper row inside one n-well, in a closed p-tap ring tied to ``vss`` and a
closed n-tap ring tied to ``vdd``. Matched devices that share a source are
placed side by side, the second mirrored. Each net rises on metal2 stubs to
one metal3 track in a single channel between the rows, and the track rows are
chosen against an estimate of the coupling between sensitive nets. Every port
is labelled on metal in the top cell. ``make`` runs it with ``magic -dnull
-noconsole`` into ``build/``.

The generator is in ``lib/pauta/layout/``, one file a step (the README lists
them). ``tests/layout_plan.test`` holds the script that it writes for
``pauta_cmp`` to a committed copy, ``tests/cases/pauta_cmp.magic.tcl``, line
for line, so a change to the generator that moves any shape of the comparator
fails that test.

The design file names the high-impedance nodes with ``local at n2 x``. The
placement keeps their devices next to each other, and each is joined beside
its row and carried across the channel by one straight metal2 wire, under the
tracks, instead of a track of its own. Where the placement cannot line up a
net's terminals, the net goes on the channel and ``pauta layout`` says so;
today all three are wired locally.

The cell is 95.97 um x 17.00 um (1643 um2 as signoff measures it, with the
implants), clean in Magic's full DRC and the kit's KLayout deck, and matches
its schematic in LVS. Its extracted wiring (``signoff extract
signoff/pauta_osc.toml pauta_cmp``, as ``make study-supply`` runs it) is
201.6 fF, of which 90.5 fF lies between ``vdd`` and ``vss``. The
high-impedance nodes ``at``, ``n2`` and ``x`` carry 4.8 fF, 3.2 fF and
3.0 fF, and the fold nodes ``fa`` and ``fb`` 13.5 fF and 9.7 fF, most of it
the input pair's own metal.
