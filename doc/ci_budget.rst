CI budget
=========

CI must end within 60 minutes on a machine of two cores. The sign-off
simulation is planned at 5,400 core-seconds, which leaves about 15 minutes for
installing, building, DRC, LVS and the unit tests. Every ngspice process
spends about 4 s to 8 s loading the kit's models, so the number of processes
counts as much as their length.

Measured runs
-------------

The figures below come from ``CI=true taskset -c 0,1 bash .ci/run`` in fresh
clones with a copy of ``shared/`` beside them and the Debian packages already
installed. The unit tests and the whole run were timed at commit 9ca2e89, which
splits the layout generator and the unit tests by step and reads the limits
files through python3. The bench rows were timed at commit 088f271, whose
cells and benches are the same (the spec and faults checks of both runs gave
the same figures, compared item by item in ``report.json``). The time of each
bench run is the time between its deck and its last output in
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
     - 65.7
     - 65.7
   * - of which ``tests/layout_plan.test``, with four device probes and
       plans (one of them the comparator's, against its committed Magic
       script) and two Magic builds
     - 1
     - 27.1
     - 27.1
   * - of which ``tests/layout_magic.test``, with two Magic builds
     - 1
     - 4.3
     - 4.3
   * - of which ``tests/osc_timing.test``, with one ngspice run of the
       comparator's bench
     - 1
     - 13.5
     - 13.5
   * - Magic layout of ``pauta_cmp``, with its local nets placed and routed
     - 1
     - 18.8
     - 18.6
   * - the four tables that ``rebuilt`` compares
     - 4
     - 15.5
     - 15.5
   * - ``pauta size``, which ``make`` runs for ``rebuilt`` (timed in the
       working tree)
     - 1
     - 1.3
     - 1.3
   * - ``signoff run signoff/pauta_osc.toml``, whole; spec took 534 s and
       faults 567 s of it (9ca2e89)
     - 1
     - about 1,110
     - about 2,250
   * - of which bench ``cmp`` on the extracted netlist
     - 6
     -
     - 59
   * - of which bench ``freq`` with ``pauta predict`` (27 points, 30 seeds,
       8 passive-corner points)
     - 65
     -
     - 644
   * - of which bench ``supply``
     - 9
     -
     - 86
   * - of which bench ``current``
     - 27
     -
     - 171
   * - of which bench ``startup``
     - 6
     -
     - 160
   * - of which the four planted faults, each 27 runs of ``freq``
     - 108
     - 556
     - about 1,100
   * - the whole ``.ci/run`` (9ca2e89)
     - 1
     - 1,205
     -

``make timing``, which reruns the comparator's bench and the pulse
generator's deck at the oscillator's operating point (18 ngspice runs), is not
part of CI. It took 170 s on one core. ``make -j2 tables``, which rebuilds all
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
``cmp``                                   6     about 10              not planned   59
``freq`` with ``pauta predict``           65    12                     780           644
``supply``                                9     15                     135           86
``current``                               27    11                     297           171
``lock``                                  27    32                     864           not built
``jitter``                                27    30                     810           not built
``startup``                               6     20                     120           160
``lockedge``                              3     200                    600           not built
``noisecheck``                            3     15                     45            not built
planted faults                            108   12                     972           about 1,100
``ls``                                    24    12                     288           not built
extraction of both blocks                 2     150                    300           not built
sum                                                                    5,211
========================================  ====  =====================  ============  ===========
