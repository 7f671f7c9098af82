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
clone of commit 054d2d7 with a copy of ``shared/`` beside it and the Debian
packages already installed. The layout of ``pauta_cmp`` and the four tables
were timed in earlier clones under ``taskset -c 0,1``: the tables at commit
fbe19ee, the layout at 054d2d7 (``make build/gds/pauta_cmp.gds`` after a
change of the design file).

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - wall seconds
     - core-seconds
   * - unit tests (``tclsh tests/all.tcl``)
     - 1
     - 32.9
     - 32.9
   * - of which ``tests/layout.test``, with two Magic builds
     - 1
     - 15.9
     - 15.9
   * - of which ``tests/tables.test``, with one ngspice run of ``pauta tablecheck``
     - 1
     - 5.4
     - 5.4
   * - Magic layout of ``pauta_cmp``, with its local nets placed and routed
     - 1
     - 18.8
     - 18.6
   * - the four tables that ``rebuilt`` compares
     - 4
     - 15.5
     - 15.5
   * - ``signoff run signoff/pauta_osc.toml``, of which bench ``cmp`` on the
       extracted netlist
     - 6
     - 29
     - about 55
   * - the whole ``.ci/run``
     - 1
     - 100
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
``cmp``                                   6     about 9               not planned   about 55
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
