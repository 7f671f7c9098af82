Comparator delay, folded attempt 2
==================================

Attempt 1 with every bias mirror (``mbias``, ``mtail``, ``mhys``, ``mrs``, ``mrc``) at W 2 um and
L 4 um a unit, so that the tail, the sinks and the hysteresis current keep their ratios in every
mismatch sample.

It was measured in the same scratch runs as attempt 1 (``signoff sim signoff/pauta_osc.toml cmp
--schematic`` and ``pauta decision`` at tt, ss and ff), during the work of commit 1486277. Its
netlist was not kept, so it was not laid out, and the change of delay over supply was not
recorded.

=====================  ================  =======
figure                 worst, schematic  limit
=====================  ================  =======
``cmp.delay_rise_ns``  68 ns             40 ns
``cmp.delay_fall_ns``  63 ns             40 ns
``cmp.noise_mv``       1.10 mV           1.5 mV
``cmp.idd_ua``         0.432 uA          0.5 uA
``decision``           2.75 sigma        3 sigma
=====================  ================  =======

Both delays missed their rows on the schematic, before extraction.
