Device tables
=============

The sizing run reads every device figure from tables that ``pauta tables``
builds in ngspice from the kit's ``sky130.lib.spice``. There is a table for
each of nfet_01v8_lvt, pfet_01v8_lvt and nfet_03v3_nvt at tt, ss and ff, each
at -20 C, 27 C and 85 C, which are the processes and temperatures that the
specification's rows span, and at each unit width that the design files draw.
A passive table at the same nine points holds res_xhigh_po_0p35 and
cap_mim_m3_1. The tables are generated files and are committed in
``tables/DEVICE/wW/PROCESS_TEMP.csv`` (for example
``tables/pfet_01v8_lvt/w4/ss_m20.csv``, with W 0.42 um written ``w0p42``) and
``tables/passives/PROCESS_TEMP.csv``.

Unit widths
-----------

The kit's models are binned in W as well as in L, and a device's current per
um of width changes from one width to the next, most across a bin edge. At L
2 um, V_SD 0.4 V and V_SG 0.3625 V, tt, 27 C, pfet_01v8_lvt carries
13.6 nA per um at W 1 um, 11.6 at 2 um and 9.15 at 4 um. So each device has its
own tables at every unit width drawn in ``design/pauta_cmp.tcl`` and
``design/pauta_osc.tcl``, and at W 1 um for the table checks. ``bin/pauta
tables -names`` reads the design files to list them:

==============  ==================================  ==================================
device          unit widths (um)                    the kit's bin edges in W (um)
==============  ==================================  ==================================
nfet_01v8_lvt   0.42, 0.84, 1, 2                    0.42, 1, 3, 5, 7
pfet_01v8_lvt   0.42, 0.84, 0.9, 1, 2, 4            0.42, 0.55, 1, 3, 5, 7
nfet_03v3_nvt   1                                   0.42, 0.7, 1, 4
==============  ==================================  ==================================

The bin edges are the ``wmin`` and ``wmax`` of the model cards in the kit's
``models_fet.spice``. A design that draws a new width needs its tables before
the sizing run can read it (``make tables``), and a lookup at a width without a
table is an error that names the widths there are. Draw a wider device as
more units at a tabled width, not as one unit of a new width.

Building the tables
-------------------

From the repository root::

    make -j2 tables

This builds all 108 tables (99 device tables and 9 passive ones) in
``build/tables/`` and copies them into ``tables/``. Each table is one ngspice
process with one thread, so ``make -j`` runs them side by side. With
``make -j6 tables`` the whole set took 65 s, 368 core-seconds. A table takes
about 4 s, most of it spent loading the kit's models. To build one table
somewhere else, name it::

    bin/pauta tables -dir build/tables pfet_01v8_lvt/w4/ss_m20

``bin/pauta tables -names`` lists every name. A table is written to a
temporary file and renamed, so a run that is cut short or fails leaves no
table behind. ``make`` builds five of them (``nfet_01v8_lvt/w0p42/ss_m20``,
``pfet_01v8_lvt/w4/ff_85``, ``pfet_01v8_lvt/w4/tt_27``,
``nfet_03v3_nvt/w1/tt_27`` and ``passives/tt_27``), and signoff's ``rebuilt``
check compares them with the committed copies.

What a device table holds
-------------------------

Each device is swept with its bulk on its source at its unit width, at a set
of lengths and drain voltages, against V_GS. A note line after the title
states the width (``# W 4 um, ...``), and a table whose width is missing or is
not the one asked for is refused. For the pfet every voltage and
current is a magnitude (V_SG, V_SD, and the current out of its drain).

==============  ======================================  ================================
device          L (um)                                  V_GS (V), in steps of 25 mV
==============  ======================================  ================================
nfet_01v8_lvt   0.35, 0.5, 0.7, 1, 1.4, 2, 4, 8          0 to 1.2
pfet_01v8_lvt   0.35, 0.5, 0.7, 1, 1.4, 2, 4, 8          0 to 2.0
nfet_03v3_nvt   0.5, 0.55, 0.59, 0.6, 0.7, 0.8, 0.9      -0.4 to 1.2
==============  ======================================  ================================

The drain voltages are 0.05 V, 0.1 V, 0.2 V, 0.4 V, 1 V and 2 V. Each length
also has a diode sweep, with drain on gate, at forced currents of 1e-4 uA/um
to 10 uA/um in ten steps a decade. Its rows carry the word ``vgs`` in the
``vds_v`` column, and their V_GS is the result.

====================  =======  ==================================================
column                unit     meaning
====================  =======  ==================================================
``l_um``              um       drawn length
``vds_v``             V        drain voltage, or ``vgs`` on a diode row
``vgs_v``             V        gate voltage
``id_w_ua_per_um``    uA/um    drain current per width; at V_GS = 0 the off current
``gm_id_per_v``       1/V      gm/ID
``gds_id_per_v``      1/V      gds/ID
``cgg_w_ff_per_um``   fF/um    gate capacitance per width
====================  =======  ==================================================

The first line names the device, the corner, the generator and the kit
section, and the last line counts the rows (``# end: N rows``). A table whose
last line is missing or counts other rows is truncated and is refused.

The native nfet_03v3_nvt is modelled only for L from 0.5 um to 0.908 um, in
two bins that do not join. At tt, 27 C, V_DS 0.4 V and V_GS 0.1 V its table
gives 9.29 uA/um at L 0.59 um and 3.71 uA/um at 0.6 um. The table has 0.59 um
and 0.6 um on either side of the step, and a lookup between them is an error.

Looking up a figure
-------------------

``pauta lookup`` prints one figure, interpolated from the table of a device,
process, temperature and unit width. You give the width, the length and the
drain voltage and one of V_GS, gm/ID or I_D/W, or the width, length and I_D/W
of a diode::

    $ bin/pauta lookup nfet_01v8_lvt tt 27 vgs -w 1 -l 1 -vds 0.4 -gm_id 20
    vgs = 0.51362
    $ bin/pauta lookup nfet_01v8_lvt tt 27 id_w -w 1 -l 1 -vds 0.4 -gm_id 20
    id_w = 0.41158
    $ bin/pauta lookup nfet_01v8_lvt ff 85 id_w -w 1 -l 0.5 -vds 1.98 -vgs 0
    id_w = 3.5517e-05
    $ bin/pauta lookup nfet_03v3_nvt tt 27 vgs -w 1 -l 0.5 -diode -id_w 0.2
    vgs = 0.0024477

So an nfet_01v8_lvt of L 1 um at gm/ID 20 needs 0.41 uA per um of width and
sits at 514 mV, and a native diode of W 1 um and L 0.5 um carrying 200 nA sits
at 2.4 mV, deep in triode, which is why it cannot be a mirror diode. In Tcl
the same lookups are ``::pauta::tables::lookup DEVICE PROCESS TEMP FIGURE
-w W -l L -vds V -gm_id X`` and so on, and ``::pauta::tables::peak`` returns the
largest value of a figure over V_GS with the V_GS where it lies.

The lookup interpolates in ln L across lengths. Across drain voltages, ln I_D
is a cubic whose slopes at the two grid voltages are gds/ID, and gds/ID is
read from its slope, because gds bends sharply where the device saturates and
a straight line misses that by tens of percent. Along V_GS, I_D/W is
interpolated in its logarithm and every other figure linearly. A lookup by
gm/ID uses the part of the curve above the peak gm/ID, where gm/ID falls as
V_GS rises.

Between the tables' temperatures, a lookup reads the two tables that bracket
the temperature and interpolates linearly in temperature, I_D/W in its
logarithm. A table built at exactly that temperature is read instead when the
folder holds one. Each figure is interpolated on its own, so two figures that
the design sets against each other, such as a mirror's V_GS and its output
current, carry errors that do not cancel. The oscillator's prediction
therefore interpolates its result, not its lookups (Oscillator pauta_osc,
Prediction between temperatures). Outside -20 C to 85 C and at a process other
than tt, ss and ff a lookup fails.

A lookup outside a table is an error, never the edge value. So are a missing
table, a width without a table, a garbled line, a missing column, a grid with
a hole, a truncated table, a gm/ID above the curve's peak and a kit other than
sky130 (paths are printed in full, and shortened here)::

    $ bin/pauta lookup nfet_01v8_lvt tt 27 gm_id -w 1 -l 1 -vds 0.4 -vgs 1.3
    pauta: V_GS 1.3 V is outside table tables/nfet_01v8_lvt/w1/tt_27.csv (0 to 1.2 V)
    $ bin/pauta lookup pfet_01v8_lvt tt 27 id_w -w 3 -l 2 -vds 0.4 -vgs 0.362
    pauta: no table of pfet_01v8_lvt at W 3 um in tables; it holds W 0.42, 0.84, 0.9, 1, 2, 4 um, and pauta tables builds every width that the design files draw

One exception is made for ``pauta predict``, the post step of bench ``freq``.
Under signoff it builds the table of a width that the committed tables lack
in the run's own folder (``$SIGNOFF_DIR/tables``), says so on its error
output, and looks it up there, so a netlist drawn at another width, as the
planted fault ``mirror_w_doubled`` draws it, still gets its prediction. A
width that the kit has no model for fails with ngspice's error. Outside a
sign-off run the lookup fails as above (``tests/osc.test``).

Accuracy
--------

``bin/pauta tablecheck`` compares the committed tables with a second ngspice
run and with hand calculation, and fails when a figure is outside its limit.
The figures below are from that command on the committed tables.

=====================================================  =============  =============  ======
check                                                  worst error    limit          result
=====================================================  =============  =============  ======
operating point between gate steps, at a grid L and    0.41 %         1 %            met
V_DS, each figure of each device (tt, 27 C)
operating point between the steps of L, V_DS and       2.40 %         10 %           met
V_GS, each figure of each device (tt, 27 C)
operating point at the mirrors' unit widths,           0.39 %         1 %            met
pfet_01v8_lvt W 4 um, L 2 um and nfet_01v8_lvt W 2
um, L 4 um, each figure (tt, 27 C)
peak gm/ID of nfet_01v8_lvt (L 1 um, V_DS 0.4 V, tt,   0.36 %         10 %           met
27 C) against 1/(n U_T)
diode V_GS at 200 nA against the plan's figures        3.19 %         5 %            met
R of res_xhigh_po_0p35 (tt, 27 C) against 7.37 kohm    0.08 %         1 %            met
per um
=====================================================  =============  =============  ======

At W 4 um the pfet's table gives 9.24 nA per um at V_SG 0.3625 V against 9.25
from ngspice, where its table at W 1 um would give 13.7, so a lookup that read
the wrong width fails this check by far.

The peak gm/ID is 29.12 per V, at V_GS 0.175 V. The subthreshold slope of the
same table's drain current over the 100 mV around that point gives n = 1.332,
so 1/(n U_T) is 29.02 per V at 27 C. The two come from different columns (the
model's gm and the drain current), so a factor of 2 or a swapped axis in
either fails the check. The diode figures are read at W 1 um and L 0.5 um:

=============  ========  ========  ======
device         corner    table     plan
=============  ========  ========  ======
nfet_03v3_nvt  tt 27 C   2.45 mV   2.4 mV
nfet_03v3_nvt  ff 85 C   1.45 mV   1.5 mV
nfet_03v3_nvt  ss -20 C  6.43 mV   6.4 mV
nfet_01v8_lvt  tt 27 C   478.1 mV  478 mV
nfet_01v8_lvt  ff 85 C   403.3 mV  403 mV
nfet_01v8_lvt  ss -20 C  546.2 mV  546 mV
=============  ========  ========  ======

Between grid lengths the interpolation is weaker than along V_GS. The worst
figure at L 0.6 um, between the grid's 0.5 um and 0.7 um, is 2.4 % off. Size
at a grid length where a figure matters to a few percent.

Passive tables
--------------

``tables/passives/PROCESS_TEMP.csv`` holds one row:

=====================  =======  ========================================================
column                 unit     meaning
=====================  =======  ========================================================
``r_ohm_per_um``       ohm/um   res_xhigh_po_0p35 body, as ngspice simulates it
``r_ends_ohm``         ohm      R at zero drawn length, so R = r_ends + r L
``r_tc_ohm_per_um``    ohm/um   the body with the kit's temperature coefficients applied
``c_ff_per_um2``       fF/um2   cap_mim_m3_1, with C = c (W + dw) (L + dw)
``c_dw_um``            um       dw of the same
=====================  =======  ========================================================

R comes from two resistors of 50 um and 250 um at 1 mV per um, and C from two
squares of 10 um and 20 um in an AC run at 1 MHz. ``r_ends_ohm`` is negative
(about -213 ohm), because the kit's effective length is 0.059 um shorter than
the drawn one, which takes off 437 ohm, while its two heads add about 224 ohm.

ngspice drops the kit's temperature coefficients of the res_xhigh_po body,
because the body's resistance is an expression of its own voltage. The tables
therefore show 7,375.9 ohm per um at every corner and temperature, while
``r_ends_ohm`` moves a little, because the heads are plain resistors whose
coefficients ngspice does apply. ``r_tc_ohm_per_um`` is the body multiplied
by the factor of a plain resistor that carries the kit's own body model card,
read from the kit's model file at build time:

============  ================  ===================
temperature   r_tc_ohm_per_um   against 27 C
============  ================  ===================
-20 C         8,236.1           +12.2 %
27 C          7,339.6
85 C          6,354.5           -13.4 %
============  ================  ===================

The kit's card gives tc1 = -1.47e-3 - 5e-7 x 2000 = -2.47e-3 per K (the sheet
resistance of 2,000 ohm enters the coefficient) and tc2 = 2.7e-6 per K2, about
tnom = 25 C. This moves R further over temperature than the +7 % and -8 % of
the plan, which took tc1 as -1.47e-3 per K. A resistor-defined current moves
the other way, so the frequency corrected by these coefficients falls by
about 11 % at -20 C and rises by about 15 % at 85 C against 27 C.

The capacitor has no temperature coefficient in the kit, and tt, ss and ff use
the nominal resistor and capacitor, so every passive table holds the same R per
um and C per um2. The resistor and capacitor ends (sections ``hh`` and ``ll``
of the library) are not tabled yet.
