Comparator pauta_cmp
====================

``pauta_cmp`` decides when the timing-capacitor voltage ``vc`` crosses
V_ref. Its bench and its rows hold V_ref at VDD/2; in the oscillator V_ref is
0.4 of V_g, 0.15 V to 0.38 V (Oscillator pauta_osc). Its delay adds dead time
to every half period, its hysteresis removes the rest point at V_ref, and its
input noise sets most of the period jitter. It runs from VDD 0.9 V to 1.1 V on
low-threshold devices only, from a bias current that the oscillator's beta
multiplier supplies, about 25 nA at 27 C.

Design
------

A pfet_01v8_lvt input pair (``min1``, ``min2``) with a 125 nA tail drives two
nfet_01v8_lvt diodes (``a``, ``b``), so the first stage swings only a few tens
of millivolts. A push-pull gain stage turns the two branch currents into the
high-impedance node ``n2``: ``mna`` copies ``a`` three times and pulls ``n2``
down, and ``mcb`` copies ``b`` into the pfet mirror ``mpc``/``mpo``, which
pulls it up three times as hard. ``n2`` therefore rises with ``inp``, and only
its swing is rail to rail. A minimum inverter (``mxn``/``mxp``) and an output
inverter (``mon``/``mop``) drive ``out`` and the oscillator's load, and a
third inverter gives ``outb``.

The hysteresis is a current ΔI (``mhys``) that the switches ``msa`` and
``msb`` steer into ``a`` while ``out`` is low and into ``b`` while it is high,
so the pair must overcome ΔI before the output turns. In weak inversion the
hysteresis is h = 2 n U_T ΔI / I_side, which follows absolute temperature and
not the process. Because the two half periods of the oscillator together move
``vc`` by VDD plus h, the period does not depend on the comparator's offset or
threshold to first order, only the duty cycle does.

Every stage is biased from a constant current, not one that follows VDD. A
slewing node whose swing is fixed (``a``, ``b``) then moves at the same rate at
0.9 V and 1.1 V, and ``n2`` reaches VDD/2 at nearly the same time at both
supplies, because the ramp on ``inp`` and the distance to VDD/2 both grow with
VDD. The oscillator's reference must supply this current.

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
``cells/pauta_cmp.spice``. The sizing run will take them over from the device
tables. Three facts of the kit set them:

* The pair is at L 0.35 um. There the pfet_01v8_lvt threshold falls by about
  100 mV against L 1 um, which keeps the tail pfet out of triode at ss, -20 C
  and 0.9 V, where the input common mode is 0.45 V (Comparator input-stage
  study).
* A short pfet_01v8_lvt leaks at ff and 85 C: 262 nA per um of W at L 0.35 um,
  44 nA at L 0.5 um, 12 nA at L 0.7 um and 4.5 nA at L 1 um (V_GS 0, V_DS
  1.1 V). Every pfet that mirrors with unequal V_DS or must turn off is
  therefore at L 0.6 um or more.
* The bias mirror is at L 2 um, which keeps the tail current within about
  25 % of its ratio from 0.1 V to 0.45 V of V_DS.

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

The worst value of each row over its 12 points, on the extracted netlist
(report of ``signoff run signoff/pauta_osc.toml`` in ``bash .ci/run`` on a
fresh clone of commit 054d2d7) and on the schematic (``signoff sim
signoff/pauta_osc.toml cmp --schematic`` on the same design):

===================  ====================  =============  ============  ==========
row                  worst point           schematic      extracted     limit
===================  ====================  =============  ============  ==========
``cmp_delay_rise``   ss, -20 C, 0.9 V      39.4 ns        79.0 ns       40 ns
``cmp_delay_fall``   ss, -20 C, 0.9 V      41.3 ns        73.3 ns       40 ns
``cmp_ddelay_rise``  ss, -20 C             9.3 ns         16.5 ns       5 ns
``cmp_ddelay_fall``  ss, -20 C             8.6 ns         14.2 ns       5 ns
``cmp_hyst``         ff, 85 C              12.2 to 29.6   12.2 to 29.6  10 to 30 mV
``cmp_current``      ff, 85 C, 1.1 V       0.456 uA       0.484 uA      0.5 uA
``cmp_noise``        ff, 85 C              1.28 mV        1.37 mV       1.5 mV
===================  ====================  =============  ============  ==========

The hysteresis, current and noise rows are met at every point. The delay rows
miss at all 12 points (53.0 ns to 79.0 ns rising, 45.6 ns to 73.3 ns
falling), the rising delay change at all 6 (6.3 ns to 16.5 ns) and the
falling delay change at 3 of 6 (0.3 ns to 14.2 ns). They stand in
``signoff/pending`` with these figures.

Why the delay rows are out of reach
-----------------------------------

After ``inp`` crosses the trip point, the push-pull current into ``n2`` grows
as G_m s t, where s is the ramp's slope and G_m is set by the tail current and
the mirror ratio, so ``n2`` reaches VDD/2 after about t = sqrt(C_n2 VDD / (G_m
s)). Because s follows VDD, that time barely changes with the supply.
``design/review/dead_zone.sp`` (``tclsh design/review/run.tcl``, schematic)
splits the rising decision at ss, -20 C into 39.2 ns (0.9 V) and 31.1 ns
(1.1 V) for ``n2`` to reach VDD/2, and 17.6 ns and 8.3 ns from there to ``out``
at VDD/2. At tt, 27 C the second part is 10.7 ns and 5.4 ns, and at ff, 85 C
9.4 ns and 4.3 ns. The output buffer's dead zone alone therefore changes by
more than 5 ns at every corner: at VDD/2 the nfet_01v8_lvt carries about
9 nA per um at ss, -20 C and 0.9 V against 160 nA per um at 1.1 V, so ``n2``
must overshoot VDD/2 by 100 mV to 150 mV at 0.9 V before the buffer moves.

More current does not remove it. In the study with estimated wiring described
under Designs tried, four times the tail current (1.6 uA in all at ff, 85 C)
brought the rising delay at ss, -20 C to 31 ns but left its change at 8 ns, of
which 7.4 ns was the buffer. Halving the delay within the 0.5 uA row would
need four times today's G_m / C_n2. The extracted wiring, 2.8 fF to 5.7 fF on
nodes of 3.5 fF to 6.5 fF of device capacitance, roughly doubles every delay.

The next design must switch its buffer at VDD/2 with a drive that does not
depend on VDD minus the threshold, for example a level shift that follows
each device's own threshold and slews as fast as ``n2`` in both directions.
Attempt 2 below shows that a source-follower shift does the first but not the
second.

What the oscillator inherits
----------------------------

The dead time of one period is the rising and the falling delay together.
On the extracted netlist (same run as Results), as a share of a 1 us period,
with the hysteresis at each supply:

============  ========  ========  ==========  ==============
point         0.9 V     1.1 V     change      hysteresis
============  ========  ========  ==========  ==============
tt, -20 C     12.77 %   10.85 %   -1.92 %     16.7, 16.3 mV
tt, 85 C      11.90 %   10.97 %   -0.93 %     21.9, 21.6 mV
ss, -20 C     15.23 %   12.15 %   -3.08 %     13.0, 12.2 mV
ss, 85 C      13.22 %   11.60 %   -1.62 %     15.6, 15.4 mV
ff, -20 C     11.08 %   9.87 %    -1.21 %     21.6, 21.1 mV
ff, 85 C      10.96 %   10.29 %   -0.67 %     29.6, 28.5 mV
============  ========  ========  ==========  ==============

The bench prints the same shares as ``dead_pct`` and their change as
``ddead_pct``. The change of dead time alone moves the period by up to 3.1 %
at ss, -20 C, against the 5 % that the supply row allows for the whole
oscillator and the 2 % that the sizing run allows before layout.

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
locally (this design)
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

The design file names the high-impedance nodes with ``local a b c n2 x``. The
placement keeps their devices next to each other, and each is joined beside
its row and carried across the channel by one straight metal2 wire, under the
tracks, instead of a track of its own. Where the placement cannot line up a
net's terminals, the net goes on the channel and ``pauta layout`` says so.
Today ``a`` does, because other nets' stubs split its terminals in the nfet
row into two runs.

Wiring on each high-impedance node, as the sum of the extracted capacitors on
it (``signoff extract signoff/pauta_osc.toml pauta_cmp``), against the device
capacitance measured by an AC probe at 200 MHz on the extracted netlist with
its wiring capacitors taken out (tt, 27 C, 1.0 V, both inputs at VDD/2, out
held low; a scratch deck, not kept):

========  ================  ================  ==========
node      on the channel    wired locally     devices
========  ================  ================  ==========
``a``     6.05 fF           5.71 fF           6.5 fF
``b``     4.56 fF           3.90 fF           4.0 fF
``c``     3.90 fF           3.81 fF           4.9 fF
``n2``    3.93 fF           3.40 fF           3.5 fF
``x``     4.17 fF           2.75 fF           5.7 fF
========  ================  ================  ==========

The first column is attempt 1 and the second attempt 3 (Designs tried). Most
of what is left on ``a`` and ``b`` is the input pair's own metal: ``a`` couples
about 1 fF to ``tail`` through ``min1``'s 4 um fingers, and both lie over the
substrate. On the earlier design the same change took ``a``, ``b``, ``c`` and
``n2`` from 4.70, 5.70, 4.16 and 3.73 fF to 3.76, 4.20, 3.77 and 2.85 fF. The
joins within a row are metal2 on the via pads, because the 0.16 um between the
strips' tops and the gate bar leaves no room for a metal1 wire.

The cell is 45.58 um x 15.54 um (714 um2 as signoff measures it, with the
implants), clean in Magic's full DRC and the kit's KLayout deck, and matches
its schematic in LVS. Its extracted wiring is 86.9 fF, of which 43.6 fF lies
between ``vdd`` and ``vss``.
