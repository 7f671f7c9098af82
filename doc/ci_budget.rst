CI budget
=========

CI must end within 60 minutes on a machine of two cores. The sign-off
simulation is planned at 5,400 core-seconds, which leaves about 15 minutes for
installing, building, DRC, LVS and the unit tests. Every ngspice process
spends about 4 s to 8 s loading the kit's models, so the number of processes
counts as much as their length.

Measured runs
-------------

The figures below come from ``taskset -c 0,1 bash .ci/run`` with ``CI=true`` in
a fresh clone of commit 5817904, with the Debian packages already installed.
``make all`` was timed apart, with ``taskset -c 0,1 make all`` after removing
its outputs. The per-run times
of a bench are the spans between the timestamps of its run folders under
``build/signoff/pauta_osc/spec``, with two runs side by side.

.. list-table::
   :header-rows: 1

   * - item
     - runs
     - wall seconds
     - core-seconds
   * - unit tests (``tclsh tests/all.tcl``)
     - 1
     - 14.7
     - 14.7
   * - ``make all`` (netlist and Magic layout of ``pauta_cmp``)
     - 1
     - 8.1
     - 8.1
   * - ``signoff run signoff/pauta_osc.toml``, whole
     - 1
     - 31
     -
   * - of which bench ``cmp`` on the extracted netlist
     - 6
     - 25
     - 47.5
   * - of which DRC, LVS and extraction of ``pauta_cmp``
     - 1
     - 5.3
     -
   * - ``signoff run signoff/pauta_ls.toml``, whole
     - 1
     - under 1
     -
   * - the whole ``.ci/run``
     - 1
     - 52
     -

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
