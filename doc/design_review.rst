Design review
=============

The plan was reviewed before design work by reading and hand calculation, and
a second review of the plan added three cases (entries 9, 10 and 12). A review
of the plan's change after the first oscillator was measured added entries 13
to 17, which are taken up below. The table keeps each
finding with its failing case, its severity, the fix and what covers it now. A finding whose part is not built yet is covered by its row in
``signoff/pending``, which CI prints.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - A 5 ns comparator delay needs a tail of 1.3 uA to 1.6 uA, which breaks
       the 2 uA supply row.
     - high
     - The comparator runs at 0.2 uA to 0.5 uA and its delay, up to 40 ns, is
       budgeted as dead time in the predicted period and the phase map.
     - Rows ``cmp_current``, ``cmp_delay_rise``, ``cmp_delay_fall`` and
       ``cmp_ddelay_*`` of bench ``cmp``. After three recorded attempts the
       current row is met (0.484 uA) and the delay rows stay unmet after
       extraction, in ``signoff/pending`` with their figures (79.0 ns,
       73.3 ns, 16.5 ns, 14.2 ns); the finding holds, see Comparator
       pauta_cmp, Why the delay rows are out of reach. ``pauta size`` models
       the dead time 2 (t_d + t_p) from the comparator's bench run at the
       oscillator's V_ref, ramp rate and bias, and from a deck of the pulse
       generator (Sizing of pauta_osc); ``tests/osc_timing.test`` holds the
       prediction's t_d to the bench's delays at tt, 27 C. Row ``predict``
       holds the whole prediction on the schematic.
   * - 2
     - The planned bench times run 71 to 77 minutes on two cores before
       extraction and the level shifter.
     - high
     - Every bench, proof and fault has a budget in core-seconds, measured at
       each issue under ``taskset -c 0,1``.
     - The CI budget (CI budget, Measured runs).
   * - 3
     - A jitter bench with only the comparator's noise source shows the 0.3 %
       stretch row met while the circuit has about 0.35 %.
     - medium
     - ``pauta noise`` also sizes a trnoise current at ``vc`` from the charge
       mirrors' .noise.
     - Bench ``jitter`` carries both sources at ``vc`` at all 27 points
       (rows ``jitter`` and ``jitter_stretch``, held on the schematic until
       the layout exists). In ``tables/pauta_osc/noise.csv`` the charge
       currents give 40 % to 62 % of the predicted jitter's variance, so a
       bench with the comparator's source alone would read 0.6 to 0.8 times
       the jitter (Oscillator pauta_osc, Period jitter).
   * - 4
     - A resistor sized from 2 kohm per square runs 29 % slow, the tables were
       tied to 27 C, and ngspice drops the resistor's temperature
       coefficients.
     - high
     - Tables at -20 C, 27 C and 85 C, sizing with the kit's coefficients
       applied, and a row on the corrected frequency.
     - The tables hold every process corner at -20 C, 27 C and 85 C, and
       the passive tables show R flat over temperature beside
       ``r_tc_ohm_per_um``, which has the kit's body coefficients applied
       (Device tables, Passive tables). The kit's card gives tc1 =
       -1.47e-3 - 5e-7 x 2000 = -2.47e-3 per K, so R moves by +12.2 % at
       -20 C and -13.4 % at 85 C against 27 C, more than the plan's +7 % and
       -8 %. ``pauta tablecheck`` holds R at tt and 27 C to the plan's
       7.37 kohm per um. ``pauta size`` centres the corrected frequency
       over all 27 points (entry 16), ``pauta predict`` reads SIGNOFF_TEMP
       and interpolates between the tables that bracket it, failing only
       outside -20 C to 85 C (``tests/predict_temp.test``), and row
       ``freq_tc`` holds the corrected frequency on the schematic.
   * - 5
     - A native nfet_03v3_nvt diode sits at 2.4 mV to 6.4 mV and does not
       mirror.
     - high
     - The native device is kept out of diode positions, and V_x is regulated
       or cancelled by the swing.
     - ``pauta tablecheck`` reads the native diode at 200 nA from the tables
       as 2.45 mV (tt, 27 C), 1.45 mV (ff, 85 C) and 6.43 mV (ss, -20 C),
       against the plan's 2.4 mV, 1.5 mV and 6.4 mV. The oscillator uses no
       native device. Its reference is a pfet diode into the resistor, and the
       set pulse takes ``vc`` through a replica of that diode, so V_SG is
       cancelled by the swing (Oscillator pauta_osc, Supply sensitivity).
       ``pauta size`` predicts the supply change at every corner and
       temperature (Sizing of pauta_osc), and row ``supply`` holds it on the
       schematic.
   * - 6
     - Table lookups clamp at the edge, and a table cut short by a crash
       survives.
     - high
     - Sweeps stay in the model bins, a lookup outside a table is an error,
       and tables are written to a temporary file and renamed.
     - ``pauta tables`` sweeps the native from L 0.5 um to 0.9 um only, and
       a lookup refuses to interpolate across the step of its models at
       L 0.6 um. ``tests/tables.test`` holds a lookup just past each edge, a
       missing, garbled, truncated and miscounted table, a missing column
       and a grid with a hole, each of which fails, and a build whose
       ngspice run fails, which leaves no table.
   * - 7
     - The level shifter's static current measured on a toggling input reads
       about 22 nA with no leakage at all.
     - high
     - The static figure is taken with ``in`` held at 0 V and at VDD, on the
       shifter's own supplies.
     - ``pauta_ls:spec:static`` (not built yet); the rule is in the level
       shifter note.
   * - 8
     - A resistor divider for V_ref needs about 12 Mohm and most of the area
       and current left.
     - medium
     - A stacked-device divider of a few nanoamps, in both budgets.
     - V_ref is the tap of the reference resistor and draws no current of its
       own, because a device stack cannot give a few nanoamps over the corners
       (Oscillator pauta_osc, Reference divider). The resistor is in the
       sizing report's branch currents.
   * - 9
     - Transistors make no noise in an ngspice transient, so a level-shifter
       jitter bench without its own source reads about 0 % and passes.
     - high
     - The shifter's bench carries a trnoise source in series with its input,
       sized from the shifter's own .noise, and reports the rms of the
       edge-to-edge delay.
     - Shown by ``design/review/transient_noise.sp`` (ss, -20 C, 0.9 V):
       0.46 ps rms over 30 edges from a clean source against 19.6 ps and
       23.0 ps in two runs with a 2 mV trnoise source (``tclsh
       design/review/run.tcl``; trnoise does not repeat from run to run). ``pauta_ls:spec:jitter`` (not built yet); the rule
       is in the level shifter note.
   * - 10
     - Without hysteresis the oscillator has a DC rest point with ``vc`` at
       V_ref and the comparator output at mid level, and no bench starts from
       0 V.
     - high
     - The comparator has 10 mV to 30 mV of hysteresis, and a start-up bench
       ramps VDD from 0 V over 100 us.
     - Row ``cmp_hyst`` (met). ``design/review/rest_point.sp`` closes the loop
       that would rest at V_ref around ``pauta_cmp`` and ramps VDD over
       100 us with no initial condition: with the present comparator and
       its constant 25 nA bias, the tenth output period ends 1.45 us to
       1.70 us after the ramp at ss/-20 C, tt/27 C and ff/85 C (``tclsh
       design/review/run.tcl``). Row ``startup`` runs bench ``startup`` on
       the oscillator's schematic at tt, ss and ff, 0.9 V, -20 C and 85 C.
   * - 11
     - The noise check compares clipped or bandwidth-blind rms values, so a
       step off by a factor of 2 passes.
     - medium
     - The source is sized as NA^2 = S_n / (2 NT), and the check compares the
       density below 1/(4 NT) at the linear first-stage output.
     - Bench ``noisecheck`` holds the first stage's output ``n2`` at VDD/2,
       so the stage stays linear and its output is a current, and compares
       that current's density over the band from .noise and from a transient
       with the sized source, at tt, ss and ff on the extracted comparator
       (row ``noisecheck``). A source off by a factor of 2 in NA^2 reads
       50 % or 100 % (``tests/jitter.test`` holds the comparison just inside
       and just past 20 % on each side). With ``n2`` left free, as first
       built, the stage compressed the sized source by about 10 % between
       1 MHz and 4 MHz (Oscillator pauta_osc, Period jitter).
   * - 12
     - A level-shifter jitter bench that simulates the oscillator at every
       point adds 9,720 core-seconds.
     - medium
     - The level shifter's three rows come from one bench driven by a source
       shaped like the oscillator's output. The locked rows span 24 points,
       not 81.
     - The CI budget (CI budget, Planned runs).
   * - 13
     - Thirty fixed seeds cannot show the stopped-oscillator failure gone:
       a design that still stops in 2 % of samples passes 30 seeds more
       often than not.
     - high
     - A deterministic guard: ``vc`` held at 0 V and at V_s in DC at all
       27 points, every pair that carries the decision pushed against it
       by 3 sigma of the kit's mismatch model, and the output must stay
       right. The 30-seed row stays as confirmation, and review draws use
       seeds above any used before.
     - Bench ``decision`` (``pauta decision``, Comparator pauta_cmp,
       Decision check) and its row, at least 3 sigma: 3.63, 3.42 and 3.65
       sigma at tt, ss and ff in the clean-clone run of dafcdce, each at
       -20 C, 0.9 V with ``vc`` at 0 V. Row ``freq_mc_ff85``, 30 seeds at
       ff, 85 C, 0.9 V, runs 1.148 MHz to 1.370 MHz on the schematic
       (Oscillator pauta_osc, Figures) since the centring of entry 16, and
       is held there in
       ``signoff/pending``. Planted fault ``cmp_first`` puts the first
       comparator back and fails row ``decision``
       (``tests/faults/cmp_first.patch``); its twin ``cmp_first_mc``, on
       ``freq_mc_ff85``, could catch nothing while that row fails without
       it, and is out of the configuration until the extracted items exist. ``tests/decision.test`` fails the
       first comparator at ff, 85 C, 0.9 V (0.13 sigma). The wider draws of
       Oscillator pauta_osc, Mismatch draws, are outside CI.
   * - 14
     - A dead-time rule aims at the wrong quantity: the extracted comparator
       adds a fixed overdrive, in the ratio of 1 / V_g, which the ramp must
       cover, and the hysteresis is a term of the same kind that no budget
       held.
     - high
     - Every fixed voltage in the swing is summed into X, the ramps take
       R C (1 + X / V_g) / k, the sizing run predicts X and the delay at
       every point, and the supply change after extraction must be at most
       4 %.
     - ``pauta size`` splits each decision of the comparator's timing table
       into an overdrive and a delay and reports X and t_0 at every point
       (Sizing of pauta_osc, Fixed voltage and delay; ``tests/osc.test``
       holds the split to a hand case). ``make study-supply`` runs bench
       ``supply`` on the oscillator with the comparator's extracted
       netlist: 7.16 % at ss, -20 C and 5.01 % at tt, -20 C, over the 4 %
       and the row's 5 % (Oscillator pauta_osc, Comparator inside the
       oscillator). The finding is not closed; the row stays in
       ``signoff/pending`` with these figures.
   * - 15
     - The CI limit was read from the workplace (120 minutes) rather than
       from the specification (60 minutes). With the confirmation row, the
       new fault entry and the measured fault time, the plan's simulation
       reached about 6,000 core-seconds, 50 minutes on two cores, before
       extraction slows any bench.
     - high
     - 60 minutes on two cores stands. The budget table carries every bench,
       and each issue that adds a bench measures the whole run on two cores
       and wins time back where it is cheapest.
     - The CI budget note, with the clean-clone run on two cores
       (``taskset -c 0,1``) of the change that brought benches ``lock`` and
       ``lockedge``, each bench's core-seconds from that run, and what is
       left for the noise benches.
   * - 16
     - The resistor-corrected frequency runs out of margin at the cold end
       after extraction: centred at tt, 27 C, the corrected range was
       0.865 MHz to 1.274 MHz on the schematic, and the extracted comparator
       takes ss, -20 C, 0.9 V to about 0.73 MHz once corrected.
     - medium
     - The sizing run centres the corrected frequency between its worst
       points over all 27, with the extracted comparator's timing, and the
       correction scales every part of the period that a res_xhigh_po sets.
     - ``pauta size`` bisects the MIM side until the lowest and the highest
       corrected frequency have equal margins, with
       ``tables/pauta_cmp/timing_extracted.csv`` (Oscillator pauta_osc,
       Centre of the band): 0.735 MHz and 1.265 MHz in the model.
       ``tests/osc_centre.test`` holds the choice of the ends in both
       orders, the balance and the scaling of the pulse width and of t_0 to
       hand values. ``make study-tc`` holds the correction to bench ``freq``
       with the resistors scaled by the kit's coefficient, within 1.02 % at
       tt and ss, -20 C and at ff, 85 C, 0.9 V. The finding is not closed.
       With the extracted comparator the corrected frequency runs 0.728 MHz
       to 1.316 MHz (``make study-supply`` times the correction), over
       1.3 MHz at ff, 85 C, 0.9 V, because the model runs 3.9 % under the
       simulation there; at the cold end it runs 1.0 % over it. On the
       schematic, whose comparator is faster, ``freq_tc`` runs to 1.442 MHz
       and ``freq_mc_ff85`` to 1.370 MHz. Both rows are held on the
       schematic in ``signoff/pending`` with these figures.
   * - 17
     - The comparator's bias falls at the slowest corner (0.84 times its
       27 C value at -20 C) and has a zero-current state that the
       hysteresis does not remove, and the start-up row covers six points
       without mismatch.
     - medium
     - The comparator is sized at ss, -20 C and counted at ff, 85 C,
       1.1 V, the start-up device's leakage is in the current budget, and
       every mismatch draw starts from a supply ramp.
     - The comparator's rows are judged at ss, -20 C, 0.9 V for delay and
       at ff, 85 C, 1.1 V for current (row ``cmp_current``, 0.499 uA
       after extraction). Row ``current`` measures the whole oscillator,
       start-up device included (1.681 uA at ff, 85 C, 1.1 V). Bench
       ``freq`` ramps VDD from 0 V in 1 us, so each of the 30 samples of
       ``freq_mc`` and of ``freq_mc_ff85`` starts the bias from its
       zero-current state; row ``startup`` holds the six nominal points.
       At ss, -20 C the bias node takes about 9 us to settle, and some
       mismatch draws there start too late for bench ``freq`` to measure
       them (Oscillator pauta_osc, Mismatch draws).

Two risks were named without a failing case. The comparator's input headroom
at ss, -20 C and 0.9 V is covered by the input-stage study (Comparator
input-stage study) and by bench ``cmp``, which runs at that crossing. The
leakage of the level shifter's pull-downs at ff, 85 C and 1.98 V is covered by
``pauta_ls:spec:static`` (not built yet).

Found in the work
-----------------

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - failing case
     - fix, and what covers it
   * - After a late start, bench ``supply`` read 1.0 V periods into its
       0.9 V figure: 3.35 % for 7.16 % (ss, -20 C, extracted comparator).
     - The first level allows a 15 us start; a window past its level fails
       (``tests/bench_supply.test``).

Planted faults
--------------

Each entry of ``[[fault]]`` in ``signoff/pauta_osc.toml`` applies one patch of
``tests/faults`` to a copy of the project and must fail the named row. The
entries on the frequency and the prediction are judged on the rows
``freq_three_points`` and ``predict_three_points``, which hold those rows at
tt, 27 C, 1.0 V, ss, -20 C, 0.9 V and ff, 85 C, 0.9 V, so that each reruns
three runs of bench ``freq`` rather than 27. The table gives the results of a
``signoff run signoff/pauta_osc.toml`` on the files of that change (Oscillator
pauta_osc, Figures, gives the figures of each point). Two entries could catch
nothing, because their rows fail on the schematic without the fault since the
centring of entry 16, so they are out of the configuration until the
oscillator's extracted items exist, and the rows ``freq_tc/schematic`` and
``freq_mc_ff85/schematic`` of ``signoff/pending`` name them.

.. list-table::
   :header-rows: 1

   * - entry
     - the patch
     - must fail
     - result
   * - ``cap_halved``
     - draws the timing MIM at half its area
     - ``freq_three_points``
     - caught at all three points: 1.361 MHz to 1.897 MHz
   * - ``mirror_units_doubled``
     - draws the charge mirror's output as eight units of W 4 um, so the
       mirror is 1:2
     - ``freq_three_points``
     - caught at tt and ff: 1.345 MHz and 1.507 MHz
   * - ``mirror_w_doubled``
     - draws each unit of the charge mirror's output at W 8 um
     - ``freq_three_points``
     - caught at ff, 85 C, 0.9 V: 1.353 MHz; ``pauta predict`` builds the
       table at W 8 um, which no design file draws, in the run's folder
   * - ``mirror_w_doubled_tc``
     - the same
     - ``freq_tc``
     - taken out and listed: ``freq_tc`` fails on the schematic without
       the fault
   * - ``tn_factor2``
     - drops the factor 2 from T_n in the model's period
     - ``predict_three_points``
     - caught at all three points: 47.4 % to 52.8 %
   * - ``cmp_first``
     - puts the first comparator back
     - ``decision``
     - caught: 0.13 sigma at ff
   * - ``cmp_first_mc``
     - the same
     - ``freq_mc_ff85``
     - taken out and listed: ``freq_mc_ff85`` fails on the schematic
       without the fault

W 8 um lies in another model bin than W 4 um, so the W-doubled mirror raises
the charge current by 17 % to 21 %, not twice (147 nA to 171 nA and 178 nA at
tt, 27 C, 1.0 V, on the design of commit ff12c81). In this kit a mirror is
doubled by drawing twice the units at the unit width, as
``mirror_units_doubled`` does.
