CI budget
=========

CI must end within 60 minutes on a machine of two cores. The sign-off
simulation is planned at 5,400 core-seconds, which leaves about 15 minutes for
installing, building, DRC, LVS and the unit tests. Every ngspice process
spends about 4 s to 8 s loading the kit's models, so the number of processes
counts as much as their length.

Measured runs
-------------

The figures below come from ``CI=true taskset -c 0,1 bash .ci/run`` in a fresh
clone of commit dafcdce with a copy of ``shared/`` beside them and the Debian
packages already installed, unless a line names another commit. The same
files ran 1.3 to 1.9 times slower than in the run of commit 1486277
(``tests/decision.test`` 54.1 s against 43.4 s, ``tests/layout_plan.test``
46.9 s against 24.5 s), so the machine, not the design, accounts for most of
the growth. The time of
each bench run is the time between its deck or header and its last output in
``build/signoff/pauta_osc/spec``, so it holds the 8 s or so that every ngspice
process spends loading the kit's models. The layout of ``pauta_cmp`` and the
four tables were timed in earlier clones under ``taskset -c 0,1``: the tables
at commit fbe19ee, the layout at 054d2d7 (``make build/gds/pauta_cmp.gds``
after a change of the design file).

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - wall seconds
     - core-seconds
   * - unit tests (``tclsh tests/all.tcl``)
     - 1
     - 175.7
     - 175.7
   * - of which ``tests/decision.test``, with eight runs of the decision
       check at one point and one plain deck
     - 1
     - 54.1
     - 54.1
   * - of which ``tests/layout_plan.test``, with four device probes and
       plans (one of them the comparator's, against its committed Magic
       script) and two Magic builds
     - 1
     - 46.9
     - 46.9
   * - of which ``tests/osc_timing.test``, with one ngspice run of the
       comparator's bench
     - 1
     - 22.8
     - 22.8
   * - Magic layout of ``pauta_cmp``, with its local nets placed and routed
       (054d2d7)
     - 1
     - 18.8
     - 18.6
   * - the four tables that ``rebuilt`` compared at commit fbe19ee; five now
     - 4
     - 15.5
     - 15.5
   * - ``signoff run signoff/pauta_osc.toml``, whole; spec took 1,372 s and
       faults 1,601 s of it
     - 1
     - about 2,980
     - about 5,900
   * - of which bench ``cmp`` on the extracted netlist
     - 6
     -
     - 138
   * - of which bench ``freq`` with ``pauta predict`` (27 points, 30 seeds
       at tt, 30 seeds at ff, 85 C, 0.9 V, 8 passive-corner points)
     - 95
     -
     - 1,503
   * - of which bench ``supply``
     - 9
     -
     - 153
   * - of which bench ``current``
     - 27
     -
     - 246
   * - of which bench ``startup``
     - 6
     -
     - 299
   * - of which bench ``decision``, one ngspice process a corner for its
       18 ends
     - 3
     -
     - 792
   * - of which the seven planted faults: five of 27 runs of ``freq``, one of
       3 runs of ``decision`` and one of 30 runs of ``freq``
     - 168
     - 1,601
     - about 3,200
   * - the whole ``.ci/run``
     - 1
     - 3,251
     -

At 3,251 s that run left only 6 minutes of the 60. Two of its fault entries,
``mirror_w_doubled_tc`` and ``cmp_first_mc``, could catch nothing, because
their rows fail on the schematic without the fault, and they took 57 of the
168 fault runs, about 540 s. They were taken out of the configuration until
the oscillator's extracted items exist, and the rows of ``signoff/pending``
for ``freq_tc/schematic`` and ``freq_mc_ff85/schematic`` name them. The next
clean-clone run, of commit 230d35c, took 2,931 s (spec 1,396 s, faults
1,244 s with five entries), and the run of commit 43b417c, the same benches
and faults, took 3,387 s (unit tests 207 s, spec 1,675 s, faults 1,402 s) and
ended green. The same files thus varied by 15 % between two runs on this
machine, and the last left under 4 minutes of the 60. The lock benches of the
next release cannot be added to CI before time is won back.

``make timing``, which reruns the comparator's bench and the pulse
generator's deck at the oscillator's operating point (18 ngspice runs), is not
part of CI. It took 256 s on one core in the working tree of commit 1486277,
beside other runs, against 170 s for the first comparator's bench.
``make study-supply`` and ``make study-draws`` are not part of CI either; they
took 78 s on three cores and 1,523 s on three cores (about 480 runs of
``freq``). ``make -j2 tables``, which rebuilds all
36 tables, is not part of CI either. It took 72 s and 137 core-seconds under
``taskset -c 0,1``.

Planned runs
------------

The plan's table, with the runs that exist so far. The level shifter's bench
``ls`` is driven by a source shaped like the oscillator's output, and its
locked rows span 24 points (3 corners x 2 temperatures x 2 VDD x 2 VDDH).

========================================  ====  =====================  ============  ===========
item                                      runs  core-seconds a run     planned       measured
========================================  ====  =====================  ============  ===========
``cmp``                                   6     about 10               not planned   138
``decision``                              3     about 90               not planned   792
``freq`` with ``pauta predict``           95    12                     780           1,503
``supply``                                9     15                     135           153
``current``                               27    11                     297           246
``lock``                                  27    32                     864           not built
``jitter``                                27    30                     810           not built
``startup``                               6     20                     120           299
``lockedge``                              3     200                    600           not built
``noisecheck``                            3     15                     45            not built
planted faults                            111   12                     972           about 2,480
``ls``                                    24    12                     288           not built
extraction of both blocks                 2     150                    300           not built
sum                                                                    5,211
========================================  ====  =====================  ============  ===========
