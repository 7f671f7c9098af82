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
clone of commit 1486277 with a copy of ``shared/`` beside them and the Debian
packages already installed, unless a line names another commit. The time of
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
     - 110.3
     - 110.3
   * - of which ``tests/decision.test``, with eight runs of the decision
       check at one point and one plain deck
     - 1
     - 43.4
     - 43.4
   * - of which ``tests/layout_plan.test``, with four device probes and
       plans (one of them the comparator's, against its committed Magic
       script) and two Magic builds
     - 1
     - 24.5
     - 24.5
   * - of which ``tests/osc_timing.test``, with one ngspice run of the
       comparator's bench
     - 1
     - 16.4
     - 16.4
   * - Magic layout of ``pauta_cmp``, with its local nets placed and routed
       (054d2d7)
     - 1
     - 18.8
     - 18.6
   * - the four tables that ``rebuilt`` compares (fbe19ee)
     - 4
     - 15.5
     - 15.5
   * - ``signoff run signoff/pauta_osc.toml``, whole; spec took 829 s and
       faults 755 s of it
     - 1
     - about 1,600
     - about 3,150
   * - of which bench ``cmp`` on the extracted netlist
     - 6
     -
     - 78
   * - of which bench ``freq`` with ``pauta predict`` (27 points, 30 seeds
       at tt, 30 seeds at ff, 85 C, 0.9 V, 8 passive-corner points)
     - 95
     -
     - 883
   * - of which bench ``supply``
     - 9
     -
     - 94
   * - of which bench ``current``
     - 27
     -
     - 161
   * - of which bench ``startup``
     - 6
     -
     - 165
   * - of which bench ``decision``, one ngspice process a corner for its
       18 ends
     - 3
     -
     - 262
   * - of which the six planted faults: four of 27 runs of ``freq``, one of
       3 runs of ``decision`` and one of 30 runs of ``freq``
     - 141
     - 755
     - about 1,500
   * - the whole ``.ci/run``
     - 1
     - 1,732
     -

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
``cmp``                                   6     about 10              not planned   78
``decision``                              3     about 90              not planned   262
``freq`` with ``pauta predict``           95    12                     780           883
``supply``                                9     15                     135           94
``current``                               27    11                     297           161
``lock``                                  27    32                     864           not built
``jitter``                                27    30                     810           not built
``startup``                               6     20                     120           165
``lockedge``                              3     200                    600           not built
``noisecheck``                            3     15                     45            not built
planted faults                            141   12                     972           about 1,500
``ls``                                    24    12                     288           not built
extraction of both blocks                 2     150                    300           not built
sum                                                                    5,211
========================================  ====  =====================  ============  ===========
