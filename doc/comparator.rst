Comparator pauta_cmp
====================

``pauta_cmp`` decides when the timing-capacitor voltage ``vc`` crosses
V_ref = VDD/2. Its delay adds dead time to every half period, its hysteresis
removes the rest point at V_ref, and its input noise sets most of the period
jitter. It runs from VDD 0.9 V to 1.1 V on low-threshold devices only, from a
bias current that the VDD-proportional reference will supply.

Design
------

A pfet_01v8_lvt input pair (``min1``, ``min2``) drives two nfet_01v8_lvt
diodes (``a``, ``b``). A push-pull gain stage copies the two branch currents
into the high-impedance node ``n2``: ``mnb`` copies ``b`` and pulls ``n2``
down, and ``mca`` copies ``a`` into the pfet mirror ``mpc``/``mpo``, which
pulls it up. An inverter gives ``out``, high when ``inp`` is above ``inn``, and
a second inverter gives its complement ``outb``.

The hysteresis is a current ΔI (``mhys``) that the switches ``msa`` and
``msb`` steer into ``a`` while ``out`` is low and into ``b`` while it is high,
so the pair must overcome ΔI before the output turns. In weak inversion the
hysteresis is h = 2 n U_T ΔI / I_side, which follows absolute temperature and
not the process. Because the two half periods of the oscillator together move
``vc`` by VDD plus h, the period does not depend on the comparator's offset or
threshold to first order, only the duty cycle does.

=========  =========  ==================================================
port       direction  meaning
=========  =========  ==================================================
``vdd``    supply     0.9 V to 1.1 V
``vss``    ground
``inp``    input      timing-capacitor voltage ``vc``
``inn``    input      V_ref = VDD/2
``ibias``  bias       drain of a pfet diode; the reference sinks 50 nA x
                      VDD/1 V from it
``out``    output     high when ``inp`` is above ``inn``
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
  therefore at L 0.6 um or more. With a pfet mirror at L 0.5 um the mirror's
  gain error gave 60 mV to 100 mV of false hysteresis at ff and 85 C.
* The bias mirror is at L 2 um, which keeps the tail current within about
  25 % of its ratio from 0.1 V to 0.45 V of V_DS.

Testbench
---------

``benches/cmp.sp`` measures two copies side by side, one at 0.9 VDD and one at
1.1 VDD (0.9 V and 1.1 V at the corners' 1.0 V), so that the change of delay
over supply comes from one run. Each figure is printed once for each supply.

=================  ======================================================
figure             how it is measured
=================  ======================================================
``hyst_mv``        Distance between the two static trip points. For each
                   trip point the output is held by a source, which opens
                   the hysteresis loop, and a slow servo moves ``inp`` until
                   ``n2`` sits at VDD/2.
``offset_mv``      Centre of the two trip points against VDD/2.
``delay_rise_ns``  ``inp`` ramps at VDD x 1 MHz (about 1 V/us) from 100 mV
                   below VDD/2 to 100 mV above it and back. Each delay runs
                   from the ramp crossing its static trip point to ``out``
                   crossing VDD/2.
``delay_fall_ns``  As ``delay_rise_ns``, for the falling output.
``ddelay_*_ns``    Change of each delay from 0.9 V to 1.1 V.
``idd_ua``         Mean supply current with the bias, over the whole
                   transient (one rising and one falling decision).
``noise_mv``       Input-referred rms noise from 10 kHz to 10 MHz, by
                   .noise at ``n2`` with the output held low and ``inp`` at
                   the rising trip point.
=================  ======================================================

The noise band reaches down to 10 kHz so that the flicker noise is counted,
and up to 10 MHz, a few times the comparator's bandwidth at a 40 ns decision.
The bench's measurements are tested on a behavioural stand-in with known trip
points, edge delays, current and resistor noise (``tests/bench_cmp.test``).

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

The worst value of each row over its 12 points, from ``bash .ci/run`` in a
fresh clone of commit 5817904 (extracted netlist, capacitance only) and from
``signoff sim signoff/pauta_osc.toml cmp --schematic`` on the same sizes:

===================  ====================  =============  ============  ==========
row                  worst point           schematic      extracted     limit
===================  ====================  =============  ============  ==========
``cmp_delay_rise``   ss, -20 C, 0.9 V      46.3 ns        94.8 ns       40 ns
``cmp_delay_fall``   ss, -20 C, 0.9 V      39.5 ns        81.0 ns       40 ns
``cmp_ddelay_rise``  ss, -20 C             11.7 ns        23.9 ns       5 ns
``cmp_ddelay_fall``  ss, -20 C             9.7 ns         20.2 ns       5 ns
``cmp_hyst``         ff, 85 C              12.3 to 28.8   12.3 to 28.8  10 to 30 mV
``cmp_current``      ff, 85 C, 1.1 V       0.493 uA       0.530 uA      0.5 uA
``cmp_noise``        ff, 85 C              1.39 mV        1.48 mV       1.5 mV
===================  ====================  =============  ============  ==========

The hysteresis and noise rows are met. The delay, delay-change and current
rows are not, and they stand in ``signoff/pending`` with these figures.

The delay is set by the gain node ``n2``. When ``inp`` crosses the trip point,
``n2`` is still near its rail, and the current that moves it grows with the
ramp's overdrive at about 1.8 uS. At ss and -20 C the nfet_01v8_lvt and
pfet_01v8_lvt thresholds (about 0.62 V and 0.56 V) add up to more than the
0.9 V supply, so both devices of the output inverter are below threshold at
mid level, and ``n2`` must travel on to about 0.28 V or 0.6 V before ``out``
moves. That dead zone costs 16 ns to 18 ns at 0.9 V against 8 ns to 11 ns at
1.1 V, which is most of the change of delay over supply. The extracted
layout adds 3.7 fF to 5.7 fF of wiring to ``a``, ``b``, ``c`` and ``n2``, each of
which is only a few fF of device capacitance, and so about doubles every
delay. The slower extracted edges also lengthen the output inverter's crowbar
current, which takes the mean current at ff, 85 C and 1.1 V over 0.5 uA.

Designs tried
-------------

Each line gives the worst figures on the schematic over the points it was run
at, from the comparator's testbench or its earlier form with a slow ramp for
the trip points.

* Allstot first stage (nfet_01v8_lvt pair, pfet cross-coupled loads, L 1 um):
  275 ns at tt. The latched side collapses to a rail and must recover.
* pfet pair with a single-ended mirror and two inverters, hysteresis steered
  by the output: 20 ns at tt, 41 ns at ss, -20 C, 0.9 V, and no switching at
  ff, 85 C, where the short pair's low output resistance leaves a gain of
  about 8 and the mirror output cannot reach the inverter's threshold.
* the same with a common-source second stage: falling output 70 ns to 83 ns,
  limited by its 50 nA pull-up.
* pfet pair into diodes with a push-pull gain stage (this design): with a pfet
  mirror at L 0.5 um, 60 mV to 125 mV of false hysteresis at ff, 85 C; at L
  1 um it works, and its sizings gave 40 ns to 62 ns at ss, -20 C against 0.43
  uA to 0.81 uA at ff, 85 C, with a delay change of 10 ns to 14 ns whatever
  the sizing.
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
-noconsole`` into ``build/``. The cell is 43.96 um x 13.25 um (588 um2 as
signoff measures it, with the implants), clean in Magic's full DRC and the
kit's KLayout deck, and matches its schematic in LVS. Its extracted wiring is
82.4 fF, of which 42 fF lies between ``vdd`` and ``vss``.
