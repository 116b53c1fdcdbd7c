.. ---------------------------------------------------------------------------
.. study.rst      Layout-dependence study of multi-finger nMOS
.. ---------------------------------------------------------------------------

=============================================
Layout-dependence study of multi-finger nMOS
=============================================

1 Design of the study
=====================

The study repeats the sweep of the reference paper (Narrow Width Effects on
High Frequency Performance and RF Noise of Sub-40nm Multi-finger nMOSFETs,
section III) on two kits at 64 µm of total width: SKY130 ``nfet_01v8`` at
L = 0.15 µm and IHP SG13G2 ``sg13_lv_nmos`` at L = 0.13 µm. Every cell is
drawn by the multi-finger primitive, passes DRC and LVS, and is extracted by
Magic with resistance and capacitance (``parasitics = "rc"``). Two benches of
the kit's sign-off configuration (``mos_sky130``, ``mos_sg13g2``) run on each
extracted netlist at the three corners of the locked table, and their figures
are held by the locked rows. The cells of the study are listed in the
following table.

=========== ======= ===== ========= ============== =================== ==================
Cell        WF (µm) NF    Islands   Island (µm)    Reference cell      Kits
=========== ======= ===== ========= ============== =================== ==================
``w2n32``   2       32    1         2              W2N32               both
``w1n64``   1       64    1         1              W1N64               both
``w05n128`` 0.5     128   1         0.5            W05N128             both
``od2``     2       32    2         1              own twin            both
``od4``     2       32    4         0.5            OD4                 both
``od5``     2       32    5         0.4            own twin            SG13G2
``od8``     2       32    8         0.25           OD8                 SG13G2, dog-bone
=========== ======= ===== ========= ============== =================== ==================

``od16`` is drawn on neither kit, and ``od5`` and ``od8`` are not drawn on
SKY130 (section 6). The six smaller cells of each configuration (two 4-finger
option forms and four single fingers) run the same benches under own rows and
appear in section 2 only.

The two benches are described in the following table. Both are commands of
the ``shrubcell.study`` package, run unchanged on both kits with ``--kit``,
and read ``$SIGNOFF_NETLIST``; the rf bench also reads ``$SIGNOFF_HEADER`` for
the models, temperature and supply.

============= ==============================================================================
Bench         Method
============= ==============================================================================
``rg_<cell>`` gate port grounded, equal currents into the gate terminal of every channel
              device, the resistor network solved with numpy; Rg is the mean terminal
              voltage over the total current. The source resistance ``rs_ext_ohm`` is
              found the same way on the S net. The gate net is also extracted from the
              GDS by the own extraction (``rg_own_ohm``, section 2.4).
``rf_<cell>`` VDS = 1.0 V; DC sweep of VGS from 0 to VDD in 10 mV steps and the gate biased
              at peak gm; gd0 from a ±10 mV drain sweep at VDS = 0; two AC runs from
              10 MHz to 1 THz at 20 points per decade, gate and drain driven in turn; one
              ngspice run, one thread
============= ==============================================================================

The figures of the rf bench follow the architecture's section 5: gm, Cgg, Cgd
and gds are read at 100 MHz, ``ft_eq1`` is equation (1) and ``ft_sim`` the
frequency at which \|Y21 / Y11\| = 1. fMAX is equation (2) with the layout gate
resistance of section 2 and the extracted source resistance. Rn is equation
(5). Its γ is the channel thermal noise of the channel devices at the drain
port at 10 MHz over 4kT·gd0, with flicker noise and every extracted resistor
left out. Flicker noise is most of the drain noise at 10 MHz on both kits, which
is why the thermal source is read apart. The two models differ as shown in the
following table.

=========================== ========================================= ==========================================
Point                       SKY130 (BSIM4)                            SG13G2 (PSP 103 through OSDI)
=========================== ========================================= ==========================================
inner instance              ``m.xdut.<x>.msky130_fd_pr__nfet_01v8``   ``n.xdut.<x>.nsg13_lv_nmos``
channel thermal noise       ``onoise.<inner>.id``                     ``_idid`` and ``_igig``, powers added; PSP
                                                                      reports the part correlated with the
                                                                      induced gate noise apart
model gate resistance       none (``rgatemod = 0``)                   ``RINT / (W L)``, 1.5655 Ω for 64 µm,
                                                                      added to the layout Rg in fMAX and Rn and
                                                                      printed as ``rg_model_ohm``
Ri in equation (2)          0 (``trnqsmod = acnqsmod = 0``)           0 (``rfmode = 0``, quasi-static)
compiled models             none                                      ``psp103``, ``psp103_nqs``, ``r3_cmc`` and
                                                                      ``mosvar`` OSDI files in the run's
                                                                      ``.spiceinit``
=========================== ========================================= ==========================================

All figures of this report come from the signoff runs of commit b1dbc42 on
2026-12-25 (``make study KIT=sg13g2`` and ``make study KIT=sky130``, both with
verdict SIGNOFF OPEN through pending rows only), unless a section names
another run. The SKY130 figures of that run equal those of the run of commit
497b0bc on 2026-12-25, which the earlier issue of this report cited. The
figures of every corner are in ``doc/study/figures_sky130.csv`` and
``doc/study/figures_sg13g2.csv``, written from those runs by ``make plots``.

2 Gate resistance
=================

2.1 Estimate
------------

``shrubcell.rg`` builds the gate network from the drawn cell and the sheet and
contact resistances of the kit's Magic tech file (extract section, variant
``()`` at ``tt``, ``(hrhc)`` for high and ``(lrlc)`` for low resistance). The
SKY130 values used at each corner are listed in the following table.

=========== ============== ================ ============= ============
Variant     Poly (Ω/sq)    Licon on poly    li (Ω/sq)     mcon
=========== ============== ================ ============= ============
``()``      48.2           152 Ω            12.8          9.3 Ω
``(hrhc)``  55.8           252 Ω            17.0          23.0 Ω
``(lrlc)``  42.2           52 Ω             10.5          1.6 Ω
=========== ============== ================ ============= ============

SG13G2 has no local interconnect, so its bar is Metal1 on Cont on GatPoly.
Its Magic extract section gives metal and cut values by corner but no GatPoly
resistance, so the gate poly is read from the rsil resistor's sheet in the
kit's resistor corner library (sections ``res_typ``, ``res_wcs`` and
``res_bcs``), which is the salicided GatPoly of the interconnect stack file
(7.0 Ω/sq there). The SG13G2 values are listed in the following table.

=========== ============== ================ ============= ============
Corner      GatPoly (Ω/sq) Cont on GatPoly  Metal1 (Ω/sq) Via1
=========== ============== ================ ============= ============
``typ``     7.00           15 Ω             0.110         9 Ω
``wcs``     7.98           20 Ω             0.135         20 Ω
``bcs``     6.02           8 Ω              0.085         5 Ω
=========== ============== ================ ============= ============

Two figures are given for every cell. ``rg_est_ohm`` is the network that Magic
extracts: metal 1 and li along each gate bar, mcons and licons at their drawn
places, bar poly, the poly from the bar to the channel, and each channel
lumped at its centre, with the poly across every island gap. A bar longer than
it is tall is taken as a lateral conductor that the fingers join at its edge,
as Magic does. ``rg_layout_ohm`` is the access network up to the contacted
channel edges, plus ``Rsh × wf / (k × L)`` and the weighted gaps of one finger
divided by ``nf`` (k = 3 for one end, 12 for two, gap weights
``((N − j) / N)²`` and ``((N / 2 − j) / N)²``). This distributed value is the
one used in fMAX and Rn.

The same netlist was extracted at all three corners of one probe run (equal
MD5 sums at ``tt``, ``ss_hot`` and ``ff_cold``), so Magic's resistances do not
follow the corner. ``rg_est_ohm`` therefore always uses variant ``()``, and
``rg_layout_ohm`` uses the variant of the corner.

2.2 Single fingers
------------------

Single fingers of 1, 2, 4 and 8 µm at L = 0.15 µm were extracted with
``signoff extract`` on commit 497b0bc on 2026-12-25, as
``test_r13_single_finger_within_5pct`` does. The results are listed in the
following table.

=========== =============== ================ ===============
Width (µm)  Extracted (Ω)   Estimate (Ω)     Layout (Ω)
=========== =============== ================ ===============
1           413.66          413.66           360.10
2           574.32          574.33           467.21
4           895.66          895.66           681.44
8           1538.32         1538.33          1109.88
=========== =============== ================ ===============

A straight-line fit gives 160.67 Ω per µm of width and 253.0 Ω at zero width.
The slope equals ``Rsh / (2 L)`` = 48.2 / 0.30 = 160.67 Ω/µm, which shows that
Magic attaches the gate at the channel centre. The intercept is the access
part: one licon of 152 Ω, one mcon of 9.3 Ω, 64.3 Ω of finger poly from the
bar to the channel and 27.4 Ω of bar poly from the licon row to the finger.
The distributed value grows by ``Rsh / (3 L)`` = 107.1 Ω/µm.

2.3 Every drawn cell, SKY130
----------------------------

The gate figures of every SKY130 cell of the configuration at ``tt`` are listed
in the following table. ``rg_error_pct`` is at most 20 % by the locked rows, and the
extracted figures are equal at the three corners.

=============== =========== ========== =========== ========== ========= ============
Cell            Extracted   Estimate   Error (%)   Layout     Access    Rs extracted
=============== =========== ========== =========== ========== ========= ============
``w2n32``       17.08       16.81      1.58        13.46      6.77      2.66
``w1n64``       6.69        6.58       1.66        5.74       4.07      2.89
``w05n128``     4.17        4.11       1.45        3.90       3.49      4.49
``od2``         15.25       14.98      1.77        14.14      6.77      2.62
``od4``         16.31       16.05      1.65        15.84      6.77      3.54
``w2n4_both``   70.83       69.23      2.26        42.46      29.07     13.51
``w2n4_strip``  140.24      136.97     2.33        110.19     56.64     13.51
``w042n1``      320.47      320.47     0.00        297.98     252.99    156.42
``w042n1_both`` 160.65      160.68     0.02        138.19     126.94    156.42
``w2n1``        574.32      574.33     0.00        467.21     252.99    29.64
``w2n1_both``   287.74      287.77     0.01        180.66     127.11    29.64
=============== =========== ========== =========== ========== ========= ============

All resistances are in ohm. The largest error is 2.33 % (``w2n4_strip``). Off
the sweep, a split of two 0.5 µm gates under one 1.28 µm bar reads 5.4 % low
(design review, section 4). The own extraction of section 2.4 reads 17.23,
6.72, 4.18, 15.40 and 16.46 Ω on the five study cells, within 1 % of Magic.

2.4 Every drawn cell, SG13G2
----------------------------

Magic's rc extraction of SG13G2, as signoff runs it, gives GatPoly no
resistance, because the kit's extract section has no resist line for it. The
gate net of a cell then holds only its Cont cuts and Metal1: every 2 µm-finger
cell reads 0.46 Ω, and a single 2 µm finger reads its one Cont (15.00 Ω).
``test_magic_gives_sg13g2_gate_poly_no_resistance`` holds that a finger of
twice the width reads the same. The locked ``rg_error`` rows of SG13G2
are stretch rows and print that gap (83 % to 550 %).

The own extraction stands in. ``shrubcell.extract.gate`` finds the gate net in
the GDS with klayout.db's netlist extractor (GatPoly, Cont and Metal1 joined,
the G label on Metal1), gives it to KLayout's R extractor (``klayout.pex``,
square counting) with the kit's sheet and cut values, puts a port at the
centre of every channel as Magic does, and solves the network as the rg bench
does. On SKY130 it reads within 1 % of Magic on the sweep cells
(``test_own_against_magic_on_sky130``); on 4-finger cells it reads 7 to 8 %
above Magic, a listed miss. The estimate is held against it by own rows at the
locked 20 %. The gate figures of every SG13G2 cell at ``tt`` are listed in the
following table.

=============== ======== =========== ========== =========== ========== ========= ============
Cell            Magic    Own         Estimate   Error (%)   Layout     Access    Rs extracted
=============== ======== =========== ========== =========== ========== ========= ============
``w2n32``       0.46     2.53        2.48       2.12        1.92       0.80      0.56
``w1n64``       0.41     1.04        1.02       1.94        0.88       0.60      0.81
``w05n128``     0.45     0.82        0.82       1.02        0.78       0.71      1.37
``od2``         0.46     2.20        2.15       2.44        2.01       0.80      0.57
``od4``         0.46     2.32        2.26       2.31        2.23       0.80      0.64
``od5``         0.46     2.42        2.36       2.22        2.34       0.80      0.58
``od8``         0.45     2.97        2.90       2.35        2.89       0.81      0.53
``w2n4_both``   1.96     11.19       10.15      9.36        5.69       3.45      1.67
``w2n4_strip``  3.02     20.99       19.16      8.69        14.67      5.70      1.67
``w03n1``       15.00    33.31       36.81      10.51       34.12      28.73     13.24
``w03n1_both``  7.95     17.19       18.80      9.37        16.12      14.77     13.24
``w2n1``        15.00    79.08       82.58      4.43        64.63      28.73     2.83
``w2n1_both``   8.08     40.23       41.84      4.00        23.89      14.92     2.83
=============== ======== =========== ========== =========== ========== ========= ============

All resistances are in ohm, and the error is the estimate against the own
extraction. The largest is 10.51 % (``w03n1``). SG13G2's salicided GatPoly
has 7 Ω/sq against SKY130's 48.2 Ω/sq, so a gate bar of minimum Metal1
would hold most of a long row's gate resistance: with a 0.26 µm bar the
estimate read 2.91, 1.88 and 2.52 Ω for ``w2n32``, ``w1n64`` and ``w05n128``
(the build table of a working tree before the change, which was never
committed).
The bar's Metal1 is therefore 1.09 µm tall on SG13G2 and runs under the drain
bus, which brings the three to 2.48, 1.02 and 0.82 Ω.

3 RF figures
============

3.1 SKY130
----------

The figures of the five SKY130 study cells at ``tt`` (1.8 V, 27 °C) are listed
in the following table, with the bias that the bench found.

=========== ====== ====== ====== ====== ======= ====== ====== ====== ====== ====== =====
Cell        VGS    VGT    Id     gm     Cgg     Cgd    gds    fT     fT     fMAX   Rn
            (V)    (V)    (mA)   (mS)   (fF)    (fF)   (mS)   eq.1   sim    (GHz)  (Ω)
=========== ====== ====== ====== ====== ======= ====== ====== ====== ====== ====== =====
``w2n32``   1.58   0.83   19.67  27.05  90.8    19.4   3.34   48.5   53.4   66.4   56.9
``w1n64``   1.65   0.87   20.50  26.99  97.5    21.5   3.35   45.2   48.7   89.3   47.9
``w05n128`` 1.56   0.77   15.89  23.27  108.8   24.9   2.95   35.0   37.0   81.4   47.8
``od2``     1.65   0.87   20.71  27.30  91.5    19.6   3.37   48.6   53.3   64.7   56.4
``od4``     1.57   0.79   16.65  24.13  91.9    19.9   3.07   42.8   46.5   56.4   59.6
=========== ====== ====== ====== ====== ======= ====== ====== ====== ====== ====== =====

The figures at the two extremes are listed in the following table. At
``ss_hot`` (1.62 V, 125 °C) gm of ``w1n64`` and ``od2`` still rises at the
supply, so their gate sits at VDD (``vgs_at_vdd = 1``).

=========== ========================================== ==========================================
Cell        ``ss_hot``: gm, Cgg, fT, fMAX, Rn, γ        ``ff_cold``: gm, Cgg, fT, fMAX, Rn, γ
=========== ========================================== ==========================================
``w2n32``   21.07, 90.1, 38.0, 52.3, 74.3, 0.65        31.70, 91.5, 56.5, 83.0, 48.0, 0.62
``w1n64``   20.97, 96.9, 35.2, 71.4, 62.3, 0.66        31.75, 98.0, 52.9, 112.2, 40.4, 0.61
``w05n128`` 17.63, 108.6, 26.5, 65.6, 69.8, 0.71       27.89, 109.2, 41.9, 90.8, 35.5, 0.58
``od2``     21.16, 90.9, 37.9, 51.6, 73.1, 0.66        32.16, 92.0, 57.0, 80.6, 47.2, 0.62
``od4``     18.14, 91.5, 32.2, 44.2, 84.9, 0.71        29.14, 92.3, 51.6, 66.0, 44.3, 0.58
=========== ========================================== ==========================================

Units are mS, fF, GHz, GHz and Ω, and fT is equation (1). ``ft_error_pct`` is
at most 9.44 % (``w2n32`` at ``ff_cold``) against the locked 10 %. The
simulated fT lies above equation (1) in every cell, because the Cgg seen at
the gate port falls at high frequency behind the extracted gate resistance.

3.2 SG13G2
----------

The figures of the seven SG13G2 study cells at ``tt`` (1.2 V, 27 °C) are
listed in the following table. gm still rises at the supply in every cell, so
the bench biases the gate at VDD (``vgs_at_vdd = 1``).

=========== ====== ====== ====== ====== ======= ====== ====== ====== ====== ====== =====
Cell        VGS    VGT    Id     gm     Cgg     Cgd    gds    fT     fT     fMAX   Rn
            (V)    (V)    (mA)   (mS)   (fF)    (fF)   (mS)   eq.1   sim    (GHz)  (Ω)
=========== ====== ====== ====== ====== ======= ====== ====== ====== ====== ====== =====
``w2n32``   1.20   0.75   25.35  53.69  96.4    35.0   3.93   95.1   101.0  159.7  22.8
``w1n64``   1.20   0.74   23.55  50.70  103.8   37.4   4.00   83.3   88.2   168.8  22.2
``w05n128`` 1.20   0.74   21.64  46.63  118.8   42.1   4.23   66.8   70.2   139.7  22.8
``od2``     1.20   0.74   23.92  51.69  97.0    35.3   4.06   91.0   96.5   152.7  23.3
``od4``     1.20   0.74   22.65  49.33  98.2    35.9   4.43   85.9   90.8   140.7  24.2
``od5``     1.20   0.74   22.65  49.19  99.0    36.2   4.67   85.0   89.9   136.8  24.4
``od8``     1.20   0.75   23.94  50.22  102.8   37.2   5.39   83.5   87.8   123.7  25.0
=========== ====== ====== ====== ====== ======= ====== ====== ====== ====== ====== =====

The figures at the two extremes are listed in the following table. At
``ss_hot`` (1.08 V, 125 °C) every gate sits at VDD; at ``ff_cold`` (1.32 V,
−40 °C) ``w1n64``, ``od2`` and ``od4`` do.

=========== ========================================== ==========================================
Cell        ``ss_hot``: gm, Cgg, fT, fMAX, Rn, γ        ``ff_cold``: gm, Cgg, fT, fMAX, Rn, γ
=========== ========================================== ==========================================
``w2n32``   35.65, 92.5, 65.8, 131.8, 32.8, 0.62       69.69, 100.0, 119.3, 177.7, 18.1, 0.69
``w1n64``   33.86, 99.9, 57.8, 141.6, 32.2, 0.62       65.48, 107.7, 104.0, 182.0, 18.0, 0.69
``w05n128`` 31.69, 114.7, 47.0, 118.7, 32.6, 0.63      59.25, 122.7, 82.4, 149.1, 18.4, 0.67
``od2``     34.30, 93.0, 63.0, 126.1, 33.5, 0.62       67.25, 100.9, 114.2, 168.7, 18.9, 0.69
``od4``     32.92, 94.0, 59.8, 117.0, 34.2, 0.63       63.97, 102.4, 107.2, 154.7, 19.8, 0.68
``od5``     32.90, 94.6, 59.4, 114.1, 34.2, 0.63       63.76, 103.1, 106.1, 151.0, 20.0, 0.68
``od8``     34.22, 98.0, 59.6, 104.4, 33.5, 0.62       64.23, 106.6, 103.1, 137.9, 20.4, 0.66
=========== ========================================== ==========================================

Units are mS, fF, GHz, GHz and Ω, and fT is equation (1). ``ft_error_pct`` is
at most 5.99 % (``w2n32`` at ``ff_cold``) against the locked 10 %. fMAX and Rn
carry the model's own gate resistance of 1.5655 Ω beside the layout value,
which is of the same size on SG13G2 (1.92 Ω for ``w2n32`` at ``tt``).

3.3 SG13G2 schematic against extracted
--------------------------------------

The kit's ``sg13_lv_nmos`` takes an instance parameter ``pre_layout``, which
is 1 by default and then adds a layout allowance to the device (9 nm more
overlap length and 20 nm more charge length in the kit's MOS parameter
library). Magic writes ``pre_layout=0`` on the extracted devices. The setting
behind each SG13G2 figure of this report is listed in the following table.

=============================================== ================================= ===============
Figures                                         Netlist                           ``pre_layout``
=============================================== ================================= ===============
RF figures and trends (sections 3.2, 4 and 7)   extracted by Magic                0
narrow-finger currents (section 4)              one device line of                1 (kit default)
                                                ``benches/sg13g2/od_models.py``
noise check of ``rf13case`` (section 7)         drawn netlist of the primitive    1 (kit default)
schematic rows of this section                  ``view`` and ``fingers``          as listed
=============================================== ================================= ===============

A schematic figure therefore uses the kit default of 1 unless its netlist sets
the parameter, and the SPICE view that the primitive writes does not set it.
The setting leaves gm unchanged in all rows below, as it moves only the
overlap and charge lengths, and it is not expected to change the DC currents
of section 4.

``benches/sg13g2/prelayout.py`` runs the rf bench of section 1 on two
schematic forms of ``w2n32`` at both settings and reads the extracted
``w2n32`` from the bench log of a signoff run. ``view`` is the primitive's
SPICE view, one line of ``ng=32``. ``fingers`` is 32 devices of ``ng=1``, the
form in which Magic writes the extracted netlist. Each header holds the kit's
MOS corner library, the temperature and the supply of its corner. Because
the schematic forms have no source resistance, their fMAX and Rn are not
used.

The kit divides the outer fringe capacitance CFRW of ``sg13_lv_nmos``
(2e-16 F/m at ``rfmode = 0``) by ``ng``. The ``ng=32`` line thus keeps the
fringe of a single 2 µm finger, 0.4 fF a side, where 32 single-finger devices
carry 12.8 fF a side. This accounts for the 24.7 fF of Cgg between the two
forms at either setting at ``tt``, before any layout is drawn, and
``test_forms_differ_by_the_outer_fringe`` holds it on four fingers. The
extracted netlist has the form of ``fingers``, so only ``fingers`` at
``pre_layout=0`` compares like for like with it.

The figures at ``tt`` (1.2 V, 27 °C) are listed in the following table. All
netlists are biased at VDD.

=============== =============== ======== ======== ======= ======= =======
Netlist         ``pre_layout``  fT eq.1  fT sim   Cgg     Cgd     gm
                                (GHz)    (GHz)    (fF)    (fF)    (mS)
=============== =============== ======== ======== ======= ======= =======
``view``        1 (kit default) 101.5    109.0    92.9    28.6    56.35
``view``        0               149.7    160.4    63.1    19.9    56.35
``fingers``     1 (kit default) 81.4     86.6     117.5   40.9    56.35
``fingers``     0               109.8    116.1    87.8    32.2    56.35
extracted       0               95.1     101.0    96.4    35.0    53.69
=============== =============== ======== ======== ======= ======= =======

The figures at the two extremes are listed in the following table. All
netlists are biased at VDD at ``ss_hot``. At ``ff_cold`` the schematic forms
are biased at their gm peak at 1.31 V and the extracted cell at 1.30 V.

=============== =============== ================================= =================================
Netlist         ``pre_layout``  ``ss_hot``: fT eq.1, fT sim, Cgg, ``ff_cold``: fT eq.1, fT sim,
                                gm                                Cgg, gm
=============== =============== ================================= =================================
``view``        1 (kit default) 70.8, 76.1, 86.8, 36.80           127.1, 136.3, 98.5, 74.57
``view``        0               104.4, 111.8, 59.0, 36.80         187.5, 200.5, 67.0, 74.57
``fingers``     1 (kit default) 56.0, 59.6, 111.4, 36.80          103.1, 109.4, 123.2, 74.57
``fingers``     0               75.2, 79.4, 83.7, 36.80           139.6, 147.4, 91.6, 74.57
extracted       0               65.8, 69.5, 92.5, 35.65           119.3, 126.9, 100.0, 69.69
=============== =============== ================================= =================================

Units are GHz, GHz, fF and mS. The extracted fT is compared with each
schematic in the following table, in per cent of the schematic figure, by
equation (1) first and by simulation second.

================================ ============== ============== ==============
Schematic                        ``tt``         ``ss_hot``     ``ff_cold``
================================ ============== ============== ==============
``fingers``, 0 (like for like)   −13.4, −13.0   −12.6, −12.5   −14.5, −13.9
``view``, 0                      −36.4, −37.0   −37.0, −37.9   −36.4, −36.7
``view``, 1 (kit default)        −6.3, −7.4     −7.2, −8.7     −6.1, −6.9
``fingers``, 1 (kit default)     +16.9, +16.7   +17.4, +16.7   +15.8, +16.0
================================ ============== ============== ==============

Like for like, the layout costs ``w2n32`` 13.4 % of fT by equation (1) at
``tt`` (109.8 to 95.1 GHz) and 13.0 % of the simulated fT (116.1 to
101.0 GHz), and 12.5 % to 14.5 % over the three corners. The extracted wiring
adds 8.6 fF of Cgg (87.8 to 96.4 fF), 2.8 fF of it between gate and drain,
and gm falls 4.7 % (56.35 to 53.69 mS) behind the extracted wiring
resistance. Against ``view`` at ``pre_layout=0`` the extracted cell reads
36.4 % lower by equation (1), but 24.7 fF of that gap in Cgg is the fringe
that the kit divides by ``ng`` and not the layout.

The kit default adds 29.7 fF of Cgg to either form at ``tt`` and leaves gm
unchanged. That is about 3.5 times what the layout adds, so ``fingers`` at the
default reads 14.4 % below the extracted fT by equation (1) (81.4 against
95.1 GHz) and 14.3 % below it in simulation (86.6 against 101.0 GHz). The
primitive's ``view`` at the default reads 6.7 % and 8.0 % above it (101.5 and
109.0 GHz), because the fringe that it lacks offsets most of the allowance.
The default thus puts a schematic fT below the extracted figure in one form
and above it in the other, and a schematic fT of SG13G2 must name both its
form and its setting.

The figures of this section come from ``benches/sg13g2/prelayout.py`` run on
commit 50f619a on 2026-12-25, against the signoff run of ``mos_sg13g2`` made
on the same commit and date (``signoff run signoff/mos_sg13g2.toml``, verdict
SIGNOFF OPEN through pending rows only). The extracted figures of that run
equal those of section 3.2.

4 Trends of the reference
=========================

The four trends of the reference's section III are compared with both kits in
the following table, at all three corners unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 20 12 34 34

   * - Trend of the reference
     - Shown
     - SKY130
     - SG13G2
   * - fT falls with narrower WF
     - both
     - 48.5, 45.2 and 35.0 GHz at ``tt``; gm falls 14 % and Cgg rises 20 % from ``w2n32`` to
       ``w05n128``
     - 95.1, 83.3 and 66.8 GHz at ``tt``; gm falls 13 % and Cgg rises 23 %
   * - fMAX rises with more fingers, highest at W05N128
     - neither in full
     - 66.4, 89.3 and 81.4 GHz at ``tt``, the same shape at the extremes. Against ``w1n64``,
       ``w05n128`` has 32 % less layout Rg but 23 % less fT and 55 % more source resistance
       (4.49 against 2.89 Ω), so ``w1n64`` is highest
     - 159.7, 168.8 and 139.7 GHz at ``tt``, the same shape at the extremes. The layout Rg
       falls only from 0.88 to 0.78 Ω, and the model's own 1.57 Ω does not fall at all,
       while fT falls 20 %, so ``w1n64`` is highest
   * - Rg falls about 50 % from W2N32 to W05N128
     - both, larger fall
     - extracted 17.08 to 4.17 Ω (76 %), layout 13.46 to 3.90 Ω (71 %); the channel part
       scales with WF / NF, 16 times lower, and the access part falls from 6.77 to 3.49 Ω
     - own extraction 2.53 to 0.82 Ω (68 %), layout 1.92 to 0.78 Ω (59 %); Magic's figures
       hold no GatPoly and stay near 0.45 Ω (section 2.4)
   * - fT and fMAX fall and Rg rises with more islands
     - fT and fMAX on both; Rg on the layout value only
     - fT 48.5, 48.6 and 42.8 GHz and fMAX 66.4, 64.7 and 56.4 GHz for 1, 2 and 4 islands at
       ``tt``; layout Rg 13.46, 14.14 and 15.84 Ω; extracted Rg 17.08, 15.25 and 16.31 Ω
       (section 5)
     - fT 95.1, 91.0, 85.9, 85.0 and 83.5 GHz and fMAX 159.7, 152.7, 140.7, 136.8 and
       123.7 GHz for 1, 2, 4, 5 and 8 islands at ``tt``; layout Rg 1.92, 2.01, 2.23, 2.34
       and 2.89 Ω; own extraction 2.53, 2.20, 2.32, 2.42 and 2.97 Ω

Neither compact model has stress or STI-rounding terms of the kind that the
reference measures, so gm changes with island width only through the models'
width dependence. On SKY130 that is the model's width bins. ``od4`` and ``w05n128`` have the same 0.5 µm channels and nearly
the same gm (24.13 and 23.27 mS), which is that width dependence and not a
layout effect. ``od2`` keeps the fT of ``w2n32``, because its 1 µm channels
have the gm of ``w1n64`` (27.30 against 26.99 mS) while its Cgg stays near that
of ``w2n32`` (91.5 against 90.8 fF).

On SG13G2 the PSP model carries a narrow-width term. One finger carries
213.9 µA/µm at 0.4 µm, 229.7 µA/µm at 0.25 µm and 344.0 µA/µm at 0.15 µm
(VGS = VDS = 1.0 V, ``benches/sg13g2/od_models.py``, run on commit b1dbc42 on
2026-12-25), so gm rises again from ``od5`` to ``od8`` (49.19 to 50.22 mS at
``tt``), as the reference reports for OD8 through the ΔW effect. gds rises
with it (4.67 to 5.39 mS), and fMAX still falls, because the dog-bone ``od8``
has 24 % more layout Rg than ``od5`` and 4 % more Cgg.

The trends are plotted below, each at the three corners, SKY130 first.

.. image:: study/sky130_ft_wf.png
   :alt: fT against finger width

.. image:: study/sky130_fmax_nf.png
   :alt: fMAX against finger count

.. image:: study/sky130_rg_wf.png
   :alt: gate resistance against finger width

.. image:: study/sky130_islands.png
   :alt: fT, fMAX and Rg against island count

.. image:: study/sg13g2_ft_wf.png
   :alt: fT against finger width, SG13G2

.. image:: study/sg13g2_fmax_nf.png
   :alt: fMAX against finger count, SG13G2

.. image:: study/sg13g2_rg_wf.png
   :alt: gate resistance against finger width, SG13G2

.. image:: study/sg13g2_islands.png
   :alt: fT, fMAX and Rg against island count, SG13G2

The plots are drawn by ``doc/study/plots.py`` from the figures file
(``make plots KIT=... DATE=...`` after ``make study`` on a committed tree),
which needs matplotlib.

5 Rg orderings
==============

The orderings of the locked goals, and the project's own goals on SG13G2,
are given in the following table.

================================= ======== ======== ========== =============================
Goal                              SKY130   SG13G2   Bound      Status
================================= ======== ======== ========== =============================
``rg_order_wf`` (Magic)           1.602    0.914    ≥ 1.01     SKY130 met; SG13G2 open
                                                               (``tool:`` row)
``rg_order_od`` (layout)          1.050    1.046    ≥ 1.01     met on both
``rg_order_od_extracted`` (Magic) 0.893    1.000    recorded   recorded
``rg_order_wf_own`` (own)         (none)   1.265    ≥ 1.01     met
``rg_order_od8`` (layout)         (none)   1.234    ≥ 1.01     met
``rg_order_od_own_extracted``     (none)   0.869    recorded   recorded
================================= ======== ======== ========== =============================

On SG13G2 the locked ``rg_order_wf`` reads Magic's figures, which hold only
Cont and Metal1 (0.463, 0.408 and 0.446 Ω), so it fails for a reason of the
tool, not of the layout. It stays on the pending list with a ``tool:`` reason,
and the own goal ``rg_order_wf_own`` holds the same bound on the own
extraction. ``rg_order_od8`` continues the island series to the dog-bone
``od8`` on the layout value.

The two island orderings differ because Magic lumps each channel's gate at its
centre, and the own extraction does the same. One 2 µm SKY130 island then
carries 321.3 Ω of channel poly per finger, where the distributed value is
214.2 Ω, so the extracted figure overstates a wide island by
``Rsh × w / (6 L)``. Split into two or four islands, the lumped channel and
gap poly together fall to 263 Ω and 297 Ω per finger, so extracted ``od2``
reads 11 % and ``od4`` 4.5 % below ``w2n32``. On the distributed value the
gaps add 21.7 Ω (``od2``) and 75.9 Ω (``od4``) to the 214.2 Ω of one finger,
and Rg rises as the reference reports. SG13G2 shows the same shape on the own
extraction: ``od2`` reads 13 % below ``w2n32``, and the series rises from
``od2`` to ``od8``.

6 Cells that are not drawn
==========================

On SKY130, ``od8`` and ``od16`` need islands of 0.25 µm and 0.125 µm, below
the 0.42 µm least transistor width of difftap.2, and ``od5`` (0.4 µm) is
below it too. Three attempts for each of the reference's cells are recorded in
Multi-finger nMOS primitive, section 6. Their ``ft_error`` and ``rg_error``
rows stay open in the pending list, and their stretch rows are not measured.

On SG13G2, ``od8`` is drawn with dog-bone islands and passes DRC, LVS and pex
in the sign-off run, so all its rows are measured. ``od16`` needs 0.125 µm of
Activ under the gate, below the 0.15 µm of Act.a; its binding ``ft_error`` row
stays open, and its attempts are recorded in the same section. The
reference's OD16 trend (gm rising again, 20 % to 25 % higher Rg) cannot be
shown on either kit.

7 Limits of the method
======================

The points in the following table bear on how far the figures can be read.

========================================= ==================================================================
Point                                     Effect
========================================= ==================================================================
γ is 0.58 to 0.71, not above 1            the models' channel noise at this bias. γ and gd0 are read at
                                          the device ports, so γ includes the source degeneration of the
                                          extracted netlist; the product γ·gd0/gm² of equation (5) agrees
                                          within 4.2 % with the drawn netlist's noise on SKY130
                                          (``rfcase``, 351 Ω against 366 Ω in
                                          ``test_channel_noise_term_by_second_simulation`` on commit
                                          497b0bc, 2026-12-25) and within 0.6 % on SG13G2 with the model's
                                          gate resistance added (``rf13case``, 166.9 Ω against 167.8 Ω at
                                          10 GHz in ``test_channel_noise_by_second_simulation``, run on
                                          commit b1dbc42, 2026-12-25)
gm peak is flat or past the supply        SKY130 cells are biased between 1.56 V and 1.65 V at ``tt``; every
                                          SG13G2 cell is biased at VDD at ``tt`` and ``ss_hot``, so its
                                          figures are those of the supply, not of a gm peak
gate at VDD at ``ss_hot``                 SKY130: ``w1n64``, ``od2`` and both 0.42 µm fingers
Rs does not follow the corner             Magic's resistances are the same at every corner; the model's own
                                          diffusion resistance is not counted in equation (2)
no GatPoly in Magic's SG13G2 extraction   the extracted netlists that the rf bench simulates carry no gate
                                          poly resistance, so the simulated fT of SG13G2 sees only the
                                          model's own gate resistance; the own extraction stands in for Rg
                                          (section 2.4)
fT from equation (2)                      fMAX uses the fT of equation (1)
========================================= ==================================================================
