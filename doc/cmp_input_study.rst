Comparator input-stage study
============================

The comparator ``pauta_cmp`` compares the timing-capacitor voltage ``vc`` with
V_ref = VDD/2, so its first stage works at a common mode of 0.45 V at the
lowest supply of 0.9 V. At ss and -20 C an nfet_01v8_lvt diode (W 1 um,
L 0.5 um) needs 546 mV of V_GS at 200 nA, which leaves little for the tail
under an nfet_01v8_lvt pair. Four first stages were simulated at that common
mode, and only a native nfet_03v3_nvt pair at small W/L keeps all of its
devices saturated at the three points.

Testbench
---------

Every candidate is a first stage with the same output behind it: a current
mirror to single ended, then one inverter (nfet_01v8_lvt W 0.42 um and
pfet_01v8_lvt W 0.84 um, both L 0.35 um) loaded by 5 fF. A tail, where there
is one, is a 1:1 mirror of W 8 um and L 1 um fed by an ideal current of
100 nA or 200 nA. Every device has drain and source areas of W times 0.29 um.

Both inputs sit at VDD/2 for the operating point and the AC runs. For the
delay, ``inp`` ramps from 0 V to VDD in 1 us (VDD x 1 MHz), rests for 1 us and
returns to 0 V in 1 us, while ``inn`` stays at VDD/2.

=================  =========  ======================================  ======================================
deck               candidate  first stage                             mirror load
=================  =========  ======================================  ======================================
nfet_pair.spice    a          nfet_01v8_lvt pair with tail            pfet_01v8_lvt W 1 um, L 0.5 um
native_pair.spice  b          nfet_03v3_nvt pair with tail            pfet_01v8_lvt W 1 um or 8 um, L 0.5 um
pseudo_pair.spice  c          nfet_01v8_lvt pair, sources on ``vss``  pfet_01v8_lvt W 1 um, L 0.5 um
pfet_pair.spice    d          pfet_01v8_lvt pair with tail            nfet_01v8_lvt W 1 um, L 0.5 um
=================  =========  ======================================  ======================================

The decks are in ``design/study`` and carry no model line. The tail-less pair
is sized so that it draws 100 nA (W 0.42 um, L 5 um) or 200 nA (W 0.42 um,
L 2.2 um) at tt, 27 C and 1.0 V. All sizes are inside the model bins, and the
native device is used only at L 0.5 um and 0.9 um, where it is modelled.

Running the study
-----------------

Run the whole study from the repository root::

    tclsh design/study/run.tcl

Each case runs at ss, -20 C, 0.9 V, at tt, 27 C, 1.0 V and at ff, 85 C,
1.1 V, one ngspice process at a time through the project's ngspice runner
(``lib/pauta/spice.tcl``). The runner adds the kit library, ``.temp`` and the
parameters to a copy of the deck in ``build/study/CASE/POINT``, which also
holds ``ngspice.log``. The figures of every run are written to
``build/study/results.tsv``. An ngspice error line or a missing figure fails
the run, and the script exits with status 1. The 102 runs took 7 min 53 s
here. To run some cases only, give a glob, for example::

    tclsh design/study/run.tcl 'b_*'

Note that a partial run rewrites ``results.tsv`` with its own cases only. The
runner's tests are in ``tests/study.test`` and run with the other unit tests.

A case name gives the candidate, the input W and L in um, for the native pair
the load width (``ld1`` or ``ld8``), and the tail current.

==========  =============================================================
column      meaning
==========  =============================================================
V_tail      tail node against ``vss`` (mV)
margin      V_DS of the tail device minus 4 U_T (mV). 4 U_T is 87 mV at
            -20 C, 104 mV at 27 C and 124 mV at 85 C.
V_DS in     lower V_DS of the two input devices (mV)
V_DSsat in  ``vdsat`` of the input device as the model reports it (mV)
I           first-stage current (nA), the tail drain current or, for (c),
            the sum of both input devices
gm          one input device (uS)
gain        \|v(b)/v(inp)\| at 100 Hz, where ``b`` is the mirror output
C_in        imaginary part of the AC current into ``inp`` at 1 MHz, as a
            capacitance (fF)
V_b         rest level of the mirror output ``b`` (mV)
t_d rise    ``inp`` rising through VDD/2 to ``out`` falling through VDD/2
            (ns)
t_d fall    ``inp`` falling through VDD/2 to ``out`` rising through VDD/2
            (ns)
==========  =============================================================

A negative delay means that ``out`` switched before ``inp`` crossed VDD/2. A
dash marks a delay that was not run.

Results
-------

(a) nfet_01v8_lvt pair
~~~~~~~~~~~~~~~~~~~~~~

Made by ``tclsh design/study/run.tcl 'a_*'``.

================  =====  ======  ======  =======  ==========  ===  ====  ====  ====  ====  ========  ========
case              point  V_tail  margin  V_DS in  V_DSsat in  I    gm    gain  C_in  V_b   t_d rise  t_d fall
================  =====  ======  ======  =======  ==========  ===  ====  ====  ====  ====  ========  ========
a_w8_l0.5_100n    ss     45      -42     401      36          75   1.21  19    14    446   88        94
a_w8_l0.5_100n    tt     151     48      582      43          92   1.27  15    12    733   59        78
a_w8_l0.5_100n    ff     270     147     752      52          100  1.18  2.5   12    1022  23        113
a_w8_l0.5_200n    ss     31      -57     388      36          129  2.04  20    15    419   68        64
a_w8_l0.5_200n    tt     130     27      566      43          180  2.43  17    12    696   41        50
a_w8_l0.5_200n    ff     245     122     744      52          196  2.27  4.3   13    989   16        71
a_w25_l0.5_100n   ss     73      -14     369      36          82   1.35  20    41    442   144       166
a_w25_l0.5_100n   tt     185     82      547      43          93   1.32  15    39    732   99        142
a_w25_l0.5_100n   ff     310     186     712      52          101  1.22  2.6   37    1022  57        180
a_w25_l0.5_200n   ss     56      -31     353      36          156  2.54  21    42    409   106       103
a_w25_l0.5_200n   tt     164     61      530      43          183  2.56  17    39    695   72        87
a_w25_l0.5_200n   ff     286     162     703      52          198  2.37  4.5   39    988   41        106
a_w50_l0.5_100n   ss     90      2.6     351      36          84   1.41  20    81    441   205       271
a_w50_l0.5_100n   tt     205     102     526      43          94   1.35  16    78    731   136       232
a_w50_l0.5_100n   ff     333     210     688      52          102  1.25  2.7   73    1021  86        278
a_w50_l0.5_200n   ss     73      -14     334      36          163  2.69  21    83    407   149       157
a_w50_l0.5_200n   tt     185     81      510      43          185  2.63  18    79    694   102       133
a_w50_l0.5_200n   ff     310     186     678      52          200  2.42  4.5   76    988   66        152
a_w100_l0.5_100n  ss     107     19      333      36          85   1.44  20    156   440   294       507
a_w100_l0.5_100n  tt     225     122     506      43          95   1.38  16    151   731   179       448
a_w100_l0.5_100n  ff     357     233     664      52          103  1.27  2.7   144   1021  120       510
a_w100_l0.5_200n  ss     90      2.4     316      36          167  2.79  21    164   406   217       262
a_w100_l0.5_200n  tt     205     102     489      43          187  2.68  18    157   694   143       223
a_w100_l0.5_200n  ff     333     210     654      52          202  2.47  4.6   149   988   97        242
a_w16_l1_100n     ss     68      -19     374      34          81   1.36  21    46    442   117       131
a_w16_l1_100n     tt     170     67      562      41          93   1.34  16    43    732   85        114
a_w16_l1_100n     ff     284     161     738      51          100  1.24  2.7   41    1022  49        148
a_w16_l1_200n     ss     52      -36     359      34          154  2.50  22    47    410   89        83
a_w16_l1_200n     tt     150     47      545      41          182  2.56  18    43    696   62        71
a_w16_l1_200n     ff     261     137     728      51          197  2.38  4.5   43    989   36        90
a_w100_l1_100n    ss     111     24      328      34          86   1.50  22    267   440   268       521
a_w100_l1_100n    tt     222     118     509      42          95   1.43  17    256   731   171       489
a_w100_l1_100n    ff     345     222     676      52          102  1.31  2.8   242   1021  120       546
a_w100_l1_200n    ss     95      7.7     311      34          168  2.90  24    281   406   206       274
a_w100_l1_200n    tt     203     99      491      42          186  2.77  19    267   694   142       238
a_w100_l1_200n    ff     322     199     665      52          201  2.55  4.8   251   988   102       256
a_w200_l1_100n    ss     127     40      312      34          87   1.54  22    500   439   385       973
a_w200_l1_100n    tt     241     137     490      42          96   1.45  17    481   730   203       1054
a_w200_l1_100n    ff     368     244     653      52          103  1.33  2.9   464   1021  149       1089
a_w200_l1_200n    ss     111     24      294      34          170  2.99  24    535   405   294       489
a_w200_l1_200n    tt     222     118     472      42          188  2.83  19    513   694   180       471
a_w200_l1_200n    ff     345     222     642      52          202  2.60  4.9   489   987   133       490
================  =====  ======  ======  =======  ==========  ===  ====  ====  ====  ====  ========  ========

(b) Native nfet_03v3_nvt pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Made by ``tclsh design/study/run.tcl 'b_*'``. At W/L 16 the gain is under 2
at every point, so the delay was not run.

=====================  =====  ======  ======  =======  ==========  ===  ====  =====  ====  ====  ========  ========
case                   point  V_tail  margin  V_DS in  V_DSsat in  I    gm    gain   C_in  V_b   t_d rise  t_d fall
=====================  =====  ======  ======  =======  ==========  ===  ====  =====  ====  ====  ========  ========
b_w8_l0.5_ld1_100n     ss     432     344     0.30     60          101  1.03  0.006  11    432   -         -
b_w8_l0.5_ld1_100n     tt     709     606     12       46          113  1.45  0.33   8.3   722   -         -
b_w8_l0.5_ld1_100n     ff     946     822     68       53          122  1.37  1.3    6.2   1013  -         -
b_w8_l0.5_ld1_200n     ss     397     310     0.29     78          196  1.60  0.005  12    397   -         -
b_w8_l0.5_ld1_200n     tt     675     572     9.1      48          221  2.70  0.23   9.0   684   -         -
b_w8_l0.5_ld1_200n     ff     916     792     63       53          238  2.61  1.5    6.3   978   -         -
b_w8_l0.5_ld8_100n     ss     466     379     0.70     49          102  1.24  0.016  11    467   -         -
b_w8_l0.5_ld8_100n     tt     730     626     24       46          114  1.49  0.79   7.2   754   -         -
b_w8_l0.5_ld8_100n     ff     953     829     90       53          122  1.37  1.1    6.1   1042  -         -
b_w8_l0.5_ld8_200n     ss     439     352     0.70     57          200  2.15  0.015  11    440   -         -
b_w8_l0.5_ld8_200n     tt     702     599     22       46          223  2.84  0.67   7.8   724   -         -
b_w8_l0.5_ld8_200n     ff     925     801     91       53          239  2.64  1.6    6.0   1016  -         -
b_w4_l0.9_ld8_100n     ss     402     314     66       44          99   1.59  5.3    4.0   468   56        62
b_w4_l0.9_ld8_100n     tt     529     426     227      51          107  1.57  8.0    3.8   757   3.7       76
b_w4_l0.9_ld8_100n     ff     665     542     380      61          113  1.47  1.7    4.3   1045  -58       137
b_w4_l0.9_ld8_200n     ss     382     294     59       45          195  2.91  4.3    4.4   441   52        32
b_w4_l0.9_ld8_200n     tt     509     405     219      52          209  2.92  7.9    3.8   727   1.5       49
b_w4_l0.9_ld8_200n     ff     642     518     378      62          221  2.75  3.0    4.4   1019  -46       87
b_w1_l0.9_ld8_100n     ss     360     273     108      47          98   1.37  6.7    1.0   468   52        55
b_w1_l0.9_ld8_100n     tt     488     385     269      54          105  1.37  7.5    1.00  757   6.0       70
b_w1_l0.9_ld8_100n     ff     624     500     422      64          112  1.31  1.6    1.1   1045  -53       129
b_w1_l0.9_ld8_200n     ss     338     251     103      51          192  2.49  6.3    1.1   442   46        30
b_w1_l0.9_ld8_200n     tt     465     361     263      57          206  2.49  7.3    1.0   728   1.9       46
b_w1_l0.9_ld8_200n     ff     598     474     422      67          219  2.40  2.6    1.2   1020  -44       86
b_w0.42_l0.9_ld8_100n  ss     271     184     199      52          94   1.23  8.0    0.47  470   56        59
b_w0.42_l0.9_ld8_100n  tt     415     312     343      59          102  1.23  7.5    0.47  758   13        71
b_w0.42_l0.9_ld8_100n  ff     566     442     480      68          110  1.21  1.5    0.52  1046  -46       130
b_w0.42_l0.9_ld8_200n  ss     249     162     194      60          184  2.26  8.0    0.48  443   46        33
b_w0.42_l0.9_ld8_200n  tt     390     287     339      66          201  2.19  7.3    0.47  729   6.2       48
b_w0.42_l0.9_ld8_200n  ff     539     416     482      74          215  2.15  2.4    0.52  1021  -40       88
b_w0.42_l0.9_ld1_100n  ss     269     182     167      53          94   1.23  8.1    0.47  436   41        26
b_w0.42_l0.9_ld1_100n  tt     414     310     313      59          102  1.23  8.1    0.46  727   5.8       42
b_w0.42_l0.9_ld1_100n  ff     565     441     453      68          110  1.21  2.3    0.52  1018  -39       85
b_w0.42_l0.9_ld1_200n  ss     246     159     155      61          184  2.26  8.1    0.48  401   38        12
b_w0.42_l0.9_ld1_200n  tt     388     285     302      67          201  2.19  8.3    0.46  690   4.0       28
b_w0.42_l0.9_ld1_200n  ff     537     414     447      75          215  2.14  3.3    0.53  984   -32       62
=====================  =====  ======  ======  =======  ==========  ===  ====  =====  ====  ====  ========  ========

(c) Tail-less nfet_01v8_lvt pair
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Made by ``tclsh design/study/run.tcl 'c_*'``. The sources are on ``vss``, so
there is no tail figure.

=================  =====  =======  ==========  ====  =====  ====  ====  ===  ========  ========
case               point  V_DS in  V_DSsat in  I     gm     gain  C_in  V_b  t_d rise  t_d fall
=================  =====  =======  ==========  ====  =====  ====  ====  ===  ========  ========
c_w0.42_l5_100n    ss     549      36          7.0   0.097  16    8.4   549  148       440
c_w0.42_l5_100n    tt     727      80          102   0.94   12    9.4   727  44        57
c_w0.42_l5_100n    ff     934      165         488   2.57   3.6   10.0  934  -4.5      52
c_w0.42_l2.2_200n  ss     524      36          13    0.18   16    3.8   524  109       212
c_w0.42_l2.2_200n  tt     688      77          206   1.93   14    4.3   688  25        33
c_w0.42_l2.2_200n  ff     873      162         1080  5.81   5.9   4.5   873  -4.3      30
=================  =====  =======  ==========  ====  =====  ====  ====  ===  ========  ========

(d) pfet_01v8_lvt pair
~~~~~~~~~~~~~~~~~~~~~~

Made by ``tclsh design/study/run.tcl 'd_*'``. V_tail is taken against
``vss``, and the tail V_DS is VDD minus V_tail. The cases at L 0.35 um were
added later and made by ``tclsh design/study/run.tcl 'd_*l0.35*'``.

================  =====  ======  ======  =======  ==========  ===  ====  ====  ====  ===  ========  ========
case              point  V_tail  margin  V_DS in  V_DSsat in  I    gm    gain  C_in  V_b  t_d rise  t_d fall
================  =====  ======  ======  =======  ==========  ===  ====  ====  ====  ===  ========  ========
d_w8_l0.5_100n    ss     865     -52     397      37          48   0.64  16    8.2   468  142       86
d_w8_l0.5_100n    tt     781     115     364      45          93   1.07  14    7.5   417  94        24
d_w8_l0.5_100n    ff     667     310     322      56          116  1.19  13    7.0   344  97        -34
d_w8_l0.5_200n    ss     877     -64     395      37          71   0.91  15    8.2   482  109       71
d_w8_l0.5_200n    tt     806     91      361      46          180  1.95  14    7.5   444  61        15
d_w8_l0.5_200n    ff     694     283     319      58          221  2.14  12    7.0   375  67        -28
d_w50_l0.5_100n   ss     823     -10.0   343      36          68   1.00  17    51    480  300       138
d_w50_l0.5_100n   tt     724     173     305      44          96   1.24  15    47    419  231       48
d_w50_l0.5_100n   ff     602     375     256      54          119  1.34  12    44    346  230       -63
d_w50_l0.5_200n   ss     840     -27     338      36          124  1.76  16    51    501  183       108
d_w50_l0.5_200n   tt     745     151     300      44          187  2.34  14    47    446  135       35
d_w50_l0.5_200n   ff     626     351     250      54          226  2.47  12    44    376  138       -52
d_w100_l0.5_100n  ss     806     6.6     324      36          72   1.09  17    102   482  514       173
d_w100_l0.5_100n  tt     703     193     284      44          97   1.29  14    94    419  400       61
d_w100_l0.5_100n  ff     578     398     232      54          120  1.39  12    88    346  404       -73
d_w100_l0.5_200n  ss     823     -11     319      36          135  1.98  16    102   504  285       138
d_w100_l0.5_200n  tt     724     172     278      44          190  2.45  14    94    446  218       48
d_w100_l0.5_200n  ff     602     375     225      54          228  2.57  11    88    376  222       -62
d_w8_l0.35_100n   ss     801     12      319      37          73   0.98  11    5.7   482  93        57
d_w8_l0.35_100n   tt     693     204     274      45          98   1.2   9.0   5.2   419  86        -0.33
d_w8_l0.35_100n   ff     565     412     218      56          121  1.3   7.0   4.9   346  139       -119
d_w8_l0.35_200n   ss     821     -8.2    316      38          136  1.7   10    5.7   504  58        44
d_w8_l0.35_200n   tt     717     179     271      46          190  2.2   8.5   5.2   446  55        -3.2
d_w8_l0.35_200n   ff     592     385     215      57          229  2.3   6.6   4.9   377  111       -99
d_w16_l0.35_100n  ss     781     31      298      37          75   1.1   11    11    484  124       70
d_w16_l0.35_100n  tt     671     226     251      45          99   1.2   8.8   10    420  112       1.6
d_w16_l0.35_100n  ff     540     436     194      55          122  1.3   6.6   9.8   347  167       -140
d_w16_l0.35_200n  ss     801     12      294      37          145  2.0   10    11    507  75        53
d_w16_l0.35_200n  tt     694     202     247      45          192  2.3   8.4   10    447  69        -1.3
d_w16_l0.35_200n  ff     566     410     189      56          231  2.4   6.3   9.8   377  135       -119
================  =====  ======  ======  =======  ==========  ===  ====  ====  ====  ===  ========  ========

Conclusion
----------

Only the native pair at small W/L keeps every device saturated at VDD/2 at
the three points. At W 0.42 um and L 0.9 um its tail sits at 246 mV to 271 mV
at ss, -20 C and 0.9 V, which is 159 mV to 184 mV over 4 U_T, and the pair
keeps 155 mV to 199 mV of V_DS, above both 4 U_T and the model's V_DSsat of
52 mV to 61 mV, with a gain of 8 and an input capacitance of 0.5 fF. At W 1 um
the pair keeps 103 mV to 108 mV (16 mV to 21 mV over 4 U_T), and at W 4 um
only 59 mV to 66 mV, under 4 U_T. At W/L 16 the native sources rise to 397 mV
to 466 mV at ss, so the drains sit only 0.3 mV to 0.7 mV above them under
either pfet_01v8_lvt load, the pair is in triode and its gain is under 0.02.
The nfet_01v8_lvt pair keeps its tail over 4 U_T at ss only from W/L 100
upwards (by 2 mV to 40 mV, and not at W 50 um and L 0.5 um with 200 nA). There
its input capacitance is 81 fF to 535 fF, close to or above the 150 fF to
200 fF timing capacitor, and its delay at ss is 205 ns to 973 ns. At W/L 16
and 50 its tail is 14 mV to 57 mV short of 4 U_T. The tail-less pair does not
hold its bias. Sized for 100 nA at tt it draws 7 nA at ss and 488 nA at ff
(13 nA and 1080 nA when sized for 200 nA), and its delay at ss is 109 ns to
440 ns. The pfet_01v8_lvt pair leaves 23 mV to 94 mV of V_DS for its tail at
ss (-64 mV to +7 mV against 4 U_T) at L 0.5 um, so its current falls to 48 nA
to 72 nA of the 100 nA set and to 71 nA to 135 nA of the 200 nA set. At L
0.35 um the short-channel fall of the pfet_01v8_lvt threshold lowers the pair's
V_GS by about 20 mV to 40 mV, and the tail keeps 12 mV to 31 mV over 4 U_T at
100 nA (W 8 um and 16 um), with the stage current at 73 nA to 75 nA. That
margin is small, but the pair's input capacitance stays at 6 fF to 11 fF.

The comparator uses this last stage, a pfet_01v8_lvt pair at L 0.35 um, with
two changes that this study's output does not have: each input device drives
an nfet_01v8_lvt diode, so that the short pair's low output resistance at ff
and 85 C does not set the gain, and the tail is a long (L 2 um) mirror. The
native pair was not taken, because its gain of 8 and its thick-oxide layout
buy little once the pair drives diodes. The comparator note (Comparator pauta_cmp,
Design) gives the whole circuit.

Limits of the study
-------------------

None of the stages meets the 40 ns delay budget (PAUTA architecture, Budgets)
at all three points with the simple output used here. The case with the
smallest worst delay, the native pair of W 0.42 um with the 1 um load at 200 nA, gives 38 ns and 12 ns at
ss, 4 ns and 28 ns at tt, and -32 ns and 62 ns at ff. The spread follows the
rest level of the mirror output. For the nfet_01v8_lvt pairs and the native
pairs of W 4 um and less it is 401 mV to 470 mV at ss and 984 mV to 1046 mV at
ff (VDD 1.1 V), so the inverter switches at a different input level at each
point. At ff the mirror's output device keeps only 54 mV to 116 mV of
V_SD, and the gain of the nfet_01v8_lvt pairs and of the native pairs of W 4 um
and less falls to 1.5 to 4.9. The output stage and the hysteresis therefore
need their own study.

The study does not cover input offset from mismatch, noise, hysteresis,
extracted parasitics, the layout area of the native device or a pair with its
bulk tied to its sources. All figures come from the kit's corner models.
