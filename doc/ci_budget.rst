CI budget
=========

CI must end within 60 minutes on a machine of two cores. The sign-off
simulation is planned at about 3,600 core-seconds, which leaves room for
installing, building, DRC, LVS and the unit tests and 1.7 times for a slow
machine. Every ngspice process spends about 2.4 s loading the kit's models (a
deck of one transistor with ``libs.tech/combined/sky130.lib.spice``), so the
number of processes counts as well as their length.

Measured runs
-------------

Both runs below are ``CI=true HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run``
in a fresh clone with a copy of ``shared/`` beside it and the Debian packages
already installed, on one machine on the same day. The run of commit 79649ca
is the state before the faults were judged at three points, the decision
check bisected and benches ``freq`` and ``current`` set to their counts; the
run of commit 8060f31 is the state after. The run of 79649ca was made after that of 8060f31 with nothing else on the
machine; an earlier run of 79649ca the same day, beside other work on other
cores, took 1,265 s, and the unit tests of both runs of 79649ca took 85 s and
120 s, so the machine still varies by that much between runs. The
time of each bench run is the time between the first and the last file that
it writes in ``build/signoff/pauta_osc/spec`` (or in the fault's own copy), so
it holds the loading of the models.

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - core-seconds, 79649ca
     - core-seconds, 8060f31
   * - unit tests (``tclsh tests/all.tcl``, wall seconds)
     - 1
     - 120.3
     - 163.6
   * - bench ``freq`` with ``pauta predict``
     - 95, then 98
     - 706
     - 835
   * - bench ``current``
     - 27
     - 110
     - 294
   * - bench ``supply``
     - 9
     - 76
     - 79
   * - bench ``startup``
     - 6
     - 130
     - 151
   * - bench ``decision``, one process a corner
     - 3
     - 162
     - 38
   * - bench ``cmp`` on the extracted comparator
     - 6
     - 53
     - 76
   * - ``spec`` of ``signoff run signoff/pauta_osc.toml`` (wall seconds)
     -
     - 623
     - 742
   * - ``cap_halved``
     - 27, then 3
     - 399
     - 45
   * - ``mirror_units_doubled``
     - 27, then 3
     - 383
     - 42
   * - ``mirror_w_doubled``, which now builds one table in each run
     - 27, then 3
     - 346, no figures
     - 67
   * - ``tn_factor2``
     - 27, then 3
     - 342
     - 35
   * - ``cmp_first``, on bench ``decision``
     - 3
     - 223
     - 37
   * - ``faults`` of the same run (wall seconds)
     -
     - 498
     - 74
   * - the whole ``.ci/run`` (wall seconds)
     -
     - 1,303
     - 1,037

The three new runs of bench ``freq`` are those of the project corners that
``freq_three_points`` and ``predict_three_points`` share; every other bench
runs as often as before, and the report holds 39 items of ``spec`` against 35
(the two rows and their schematic items). Bench ``freq`` now runs 27.4 us of
transient with ``reltol=1e-4`` against 43.3 us with the default tolerances,
which costs 15 % more a run (8.5 s against 7.4 s), and bench ``current``
37.4 us against 26.7 us, which costs 2.7 times as much (10.9 s against
4.1 s a run). Oscillator pauta_osc, Bench lengths, gives the reasons. After
that run bench ``current`` was shortened to edges 4 to 12 (34.6 us), the window
that the study's own rule picks; the figures above are those of 8060f31.

``make timing``, which reruns the comparator's bench and the pulse
generator's deck at the oscillator's operating point (18 ngspice runs), is not
part of CI. It took 256 s on one core in the working tree of commit 1486277,
beside other runs. ``make study-supply``, ``make study-draws`` and ``make
study-counts`` are not part of CI either; the first two took 78 s and
1,523 s on three cores at commit 1486277, and the last took 92 s on one core
in the working tree of commit 8060f31. ``make -j2 tables``, which rebuilds
all tables, is not part of CI either.

Benches lock and lockedge
-------------------------

Bench ``lock`` (27 runs) and bench ``lockedge`` (one process a corner) came
with the phase map. The clean-clone run of commit 1cad140, on two cores with
nothing else on the machine, took 2,150 s of the 3,600 s: 163 s of unit tests,
1,864 s for ``spec`` and 67 s for the planted faults. Each bench's
core-seconds, from the same run:

===================================  ====  ============  =======
bench                                runs  core-seconds  planned
===================================  ====  ============  =======
``freq`` with ``pauta predict``      98    725           760
``current``                          27    217           162
``supply``                           9     61            99
``startup``                          6     132           168
``decision``, one process a corner   3     30            60
``cmp`` on the extracted comparator  6     68            78
``lock``                             27    1,678         675
``lockedge``, one process a corner   3     806           450
sum                                        3,717         2,452
===================================  ====  ============  =======

Bench ``lock`` costs 62 core-seconds a run against the 25 planned. Each run
simulates about 280 us: a free run of about 37 us and two injections of
100 us and 20 periods each, which the rows fix. The step is held to 10 ns,
because with 20 ns Newton settled on a false root of the kit's resistor model
at 5 of the 27 points, and ``reltol=1e-4`` keeps the locked period's scatter
at 0.3 ns where the default tolerance gave 4.2 ns, against a 0.1 % row that
the error over 20 periods must meet (Oscillator pauta_osc, Injection
locking). Bench ``lockedge`` costs 269 core-seconds a corner against 150: 16
probes of about 65 us each at the same step.

Both benches stay at these lengths, although their sum goes over the plan.
The rows fix bench ``lock``'s 100 us and 20 periods, and a longer step or a
looser tolerance gave wrong figures. A trial shortened both benches. It ran
bench ``lock``'s free run with the 10 ns step, and it let the probes of bench
``lockedge`` at m = 0.2 settle for 15 periods instead of 30, since the phase
converges at a rate in proportion to m. In a run of ``signoff run`` on six
cores it saved 64 core-seconds of bench ``lockedge`` and none that could be
measured of bench ``lock``. It also moved four of the twelve transient edges
inward by one bisection step (figures of 5.26 % where 1.64 % to 1.70 % had
stood), so it was not kept. The whole run stays well within the 60 minutes.

Benches jitter and noisecheck
-----------------------------

Bench ``jitter`` (27 runs), bench ``noisecheck`` (3 runs), the noise table
that ``make`` builds (``pauta noise``, nine ngspice runs of .noise, about 70 s
on one core) and four test files came with the noise sizing. The clean-clone
run of commit 31de34f, on two cores, took 4,420 s: 203 s of unit tests,
4,006 s for ``spec`` and 96 s for the planted faults. Other runs took cores 2
to 7 for about 25 of its 74 minutes, a study of six processes among them for
the last 13. The machine ran slower on that day than on the day of commit 1cad140:
the run of commit 2f7a219, which has the benches of 1cad140 and nothing more,
took 3,030 s on it that morning (beside other work), and bench ``lock`` took
2,500 core-seconds in the run of 31de34f against 1,678 in that of 1cad140.
Each bench's core-seconds, from the run of 31de34f:

===================================  ====  ============  ==============
bench                                runs  core-seconds  1cad140
===================================  ====  ============  ==============
``freq`` with ``pauta predict``      98    997           725
``current``                          27    352           217
``supply``                           9     97            61
``startup``                          6     207           132
``decision``, one process a corner   3     49            30
``cmp`` on the extracted comparator  6     104           68
``lock``                             27    2,500         1,678
``lockedge``, one process a corner   3     1,211         806
``jitter``                           27    2,432
``noisecheck`` on the extracted      3     about 40
comparator
sum                                        7,990         3,717
===================================  ====  ============  ==============

Bench ``jitter`` costs 90 core-seconds a run against the 15 planned. Each run
simulates about 250 us: the free run and the charge-current measurement of
bench ``lock`` (about 37 us) and 200 periods after a fresh supply ramp, which
the row fixes. The step is held to 10 ns and ``reltol=1e-4`` as in bench
``lock``. A trnoise source puts a breakpoint at every sample, and at a tenth
of a ramp (about 31 ns) that costs 40 % more simulation than the same
transient without it: a 60 us run of the oscillator took 19.1 s of analysis
without trnoise, 26.9 s with a 30 ns step, 20.8 s with 60 ns and 21.6 s with
120 ns (one core, tt, 27 C, 1.0 V). ``trtol=20`` saved 22 % but raised the
jitter of the same point from 0.204 % to 0.263 % (three runs each), so the
tolerance stays.

The whole run therefore goes over the 60 minutes on the machine as it ran
that day, by 14 minutes. Scaled by bench ``lock``'s ratio of the two days
(1.49), it comes to about 2,970 s, within the 60 minutes with about 18 % to
spare; that scaling is an estimate, since the benches did not all slow alike.
These would shorten it and were not taken: samples of the sources at vc at a
fifth of the shorter ramp (about 18 % of bench ``jitter``, at a cost of 4 %
of the jitter's variance, since a linearly interpolated sequence integrated
over T holds 1 - 0.37 NT / T of its white density's charge); running the
unit tests two files at a time (about 100 s); and ``pauta noise`` running two
ngspice processes at a time (about 35 s). A hold of 30 us instead of 100 us in
bench ``lock`` would halve that bench and met the row at 26 of 27 points, but
at ss, -20 C, 1.0 V the oscillator stopped in the injected transient, as with
the 20 ns step, so the bench stays as the lock rows fix it.

The level shifter's bench ``ls`` (24 runs, about 240 core-seconds) and the
extraction of both blocks (about 300 core-seconds) follow in later releases,
and the oscillator's extracted netlist will slow the long benches (``lock``,
``jitter``, ``lockedge``, ``startup``) by more than the short ones.
