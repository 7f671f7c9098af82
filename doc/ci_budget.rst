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
clone of commit fbe19ee with a copy of ``shared/`` beside it and the Debian
packages already installed. ``make all`` and ``signoff run
signoff/pauta_osc.toml`` were timed apart in the same clone, under
``taskset -c 0,1``, after removing ``build/``. The per-run times of bench
``cmp`` are from the run of commit 5817904, whose comparator and bench are
unchanged.

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - wall seconds
     - core-seconds
   * - unit tests (``tclsh tests/all.tcl``)
     - 1
     - 20.5
     - 20.5
   * - of which ``tests/tables.test``, with one ngspice run of ``pauta tablecheck``
     - 1
     - 5.8
     - 5.8
   * - ``make all`` (netlist and Magic layout of ``pauta_cmp``, four tables)
     - 1
     - 23.8
     - 23.0
   * - of which the four tables that ``rebuilt`` compares
     - 4
     - 15.5
     - 15.5
   * - ``signoff run signoff/pauta_osc.toml``, whole
     - 1
     - 28
     -
   * - of which bench ``cmp`` on the extracted netlist
     - 6
     - 25
     - 47.5
   * - ``signoff run signoff/pauta_ls.toml``, whole
     - 1
     - under 1
     -
   * - the whole ``.ci/run``
     - 1
     - 78
     -

``make -j2 tables``, which rebuilds all 36 tables, is not part of CI. It took
72 s and 137 core-seconds under ``taskset -c 0,1``.

Planned runs
------------

The plan's table, with the runs that exist so far. The level shifter's bench
``ls`` is driven by a source shaped like the oscillator's output, and its
locked rows span 24 points (3 corners x 2 temperatures x 2 VDD x 2 VDDH).

========================================  ====  =====================  ============  ===========
item                                      runs  core-seconds a run     planned       measured
========================================  ====  =====================  ============  ===========
``cmp``                                   6     7.1 to 9.4             not planned   47.5
``freq`` with ``pauta predict``           65    12                     780           not built
``supply``                                9     15                     135           not built
``current``                               27    11                     297           not built
``lock``                                  27    32                     864           not built
``jitter``                                27    30                     810           not built
``startup``                               6     20                     120           not built
``lockedge``                              3     200                    600           not built
``noisecheck``                            3     15                     45            not built
planted faults                            81    12                     972           not built
``ls``                                    24    12                     288           not built
extraction of both blocks                 2     150                    300           not built
sum                                                                    5,211
========================================  ====  =====================  ============  ===========
