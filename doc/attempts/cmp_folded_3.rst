Comparator delay, folded attempt 3
==================================

Attempt 2 with a 1:2 copy into the gain node ``n2`` (``mta``, ``mtb``, W 0.84 um, L 1.5 um), which
brought the decision margin over 3 sigma. This is the design in ``design/pauta_cmp.tcl``.

The extracted figures come from ``signoff run signoff/pauta_osc.toml`` in ``bash .ci/run`` on a
fresh clone of commit 79649ca (``build/signoff/pauta_osc/spec/values.csv``), the schematic ones
from ``signoff sim signoff/pauta_osc.toml cmp --schematic`` on the same design. Each is the worst
of the row's 12 points.

=======================  =====================  ==========  =========  =======
figure                   worst point            schematic   extracted  limit
=======================  =====================  ==========  =========  =======
``cmp.delay_rise_ns``    tt, -20 C              90.5 ns     155.5 ns   40 ns
``cmp.delay_fall_ns``    ss, -20 C              67.2 ns     121.5 ns   40 ns
``cmp.ddelay_rise_ns``   tt, -20 C              3.78 ns     6.81 ns    5 ns
``cmp.ddelay_fall_ns``   ss, -20 C; ff, 85 C    4.62 ns     10.0 ns    5 ns
=======================  =====================  ==========  =========  =======

The delay-change rows are met on the schematic and missed after extraction. The worst
extracted change of the falling delay is at ff, 85 C and the worst on the schematic at ss,
-20 C. Comparator pauta_cmp, Why the delay rows are out of reach, gives the analysis.
