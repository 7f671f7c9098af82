Comparator delay, folded attempt 1
==================================

The input pair was folded into two nfet_01v8_lvt sinks, as in the present design, with a
single-ended output and cascodes whose gates sit on a long diode of their own. The copy into the
gain node ``n2`` was 1:1. This was the first folded design in which the fold nodes stay out of
triode.

It was measured on the schematic in scratch runs of ``signoff sim signoff/pauta_osc.toml cmp
--schematic`` and ``pauta decision`` at tt, ss and ff, on the oscillator's committed cells of the
time, while the work of commit 1486277 was under way. Its netlist was not kept, so it was not
laid out, and the change of delay over supply was not recorded.

=====================  ================  =======
figure                 worst, schematic  limit
=====================  ================  =======
``cmp.delay_rise_ns``  68 ns             40 ns
``cmp.delay_fall_ns``  64 ns             40 ns
``cmp.noise_mv``       1.12 mV           1.5 mV
``cmp.idd_ua``         0.449 uA          0.5 uA
``decision``           2.35 sigma        3 sigma
=====================  ================  =======

Both delays missed their rows on the schematic, before extraction, which added 72 % and 81 % to
the rising and falling delays of the present design (attempt 3).
