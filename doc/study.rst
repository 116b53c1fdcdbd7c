.. ---------------------------------------------------------------------------
.. study.rst      SKY130 layout-dependence study of multi-finger nMOS
.. ---------------------------------------------------------------------------

=====================================================
Layout-dependence study of multi-finger nMOS, SKY130
=====================================================

1 Design of the study
=====================

The study repeats the sweep of the reference paper (Narrow Width Effects on
High Frequency Performance and RF Noise of Sub-40nm Multi-finger nMOSFETs,
section III) on SKY130 ``nfet_01v8`` at L = 0.15 µm and 64 µm of total width.
Every cell is drawn by the multi-finger primitive, passes DRC and LVS, and is
extracted by Magic with resistance and capacitance (``parasitics = "rc"``).
Two benches of the ``mos_sky130`` sign-off configuration run on each extracted
netlist at the three corners of the locked table, and their figures are held
by the locked rows. The cells of the study are listed in the following table.

=========== ======= ===== ========= ============== ===================
Cell        WF (µm) NF    Islands   Island (µm)    Reference cell
=========== ======= ===== ========= ============== ===================
``w2n32``   2       32    1         2              W2N32
``w1n64``   1       64    1         1              W1N64
``w05n128`` 0.5     128   1         0.5            W05N128
``od2``     2       32    2         1              own twin
``od4``     2       32    4         0.5            OD4
=========== ======= ===== ========= ============== ===================

``od8`` and ``od16`` are not drawn (section 6). The six smaller cells of the
configuration (``w2n4_both``, ``w2n4_strip`` and four single fingers) run the
same benches under own rows and appear in section 2 only.

The two benches are described in the following table. Both are commands of
the ``shrubcell.study`` package and read ``$SIGNOFF_NETLIST``; the rf bench
also reads ``$SIGNOFF_HEADER`` for the models, temperature and supply.

============= ==============================================================================
Bench         Method
============= ==============================================================================
``rg_<cell>`` gate port grounded, equal currents into the gate terminal of every channel
              device, the resistor network solved with numpy; Rg is the mean terminal
              voltage over the total current. The source resistance ``rs_ext_ohm`` is
              found the same way on the S net.
``rf_<cell>`` VDS = 1.0 V; DC sweep of VGS from 0 to VDD in 10 mV steps and the gate biased
              at peak gm; gd0 from a ±10 mV drain sweep at VDS = 0; two AC runs from
              10 MHz to 1 THz at 20 points per decade, gate and drain driven in turn; one
              ngspice run, one thread
============= ==============================================================================

The figures of the rf bench follow the architecture's section 5: gm, Cgg, Cgd
and gds are read at 100 MHz, ``ft_eq1`` is equation (1) and ``ft_sim`` the
frequency at which \|Y21 / Y11\| = 1. fMAX is equation (2) with the layout gate
resistance of section 2 and the extracted source resistance. The model has
``rgatemod = 0``, ``trnqsmod = 0`` and ``acnqsmod = 0`` in every bin, so Ri is
taken as zero. Rn is equation (5). Its γ is the channel thermal noise of the
channel devices at the drain port at 10 MHz over 4kT·gd0, with flicker noise
and every extracted resistor left out. Flicker noise is most of the drain
noise at 10 MHz, which is why the thermal source is read apart.

All figures of this report come from the signoff run of commit 497b0bc on
2026-12-25 (``make study``, verdict SIGNOFF OPEN through the ``od8`` and
``od16`` rows only), unless a section names another run. The figures of every
corner are in ``doc/study/figures_sky130.csv``, written from that run by
``make plots``.

2 Gate resistance
=================

2.1 Estimate
------------

``shrubcell.rg`` builds the gate network from the drawn cell and the sheet and
contact resistances of the kit's Magic tech file (extract section, variant
``()`` at ``tt``, ``(hrhc)`` for high and ``(lrlc)`` for low resistance). The
values used at each corner are listed in the following table.

=========== ============== ================ ============= ============
Variant     Poly (Ω/sq)    Licon on poly    li (Ω/sq)     mcon
=========== ============== ================ ============= ============
``()``      48.2           152 Ω            12.8          9.3 Ω
``(hrhc)``  55.8           252 Ω            17.0          23.0 Ω
``(lrlc)``  42.2           52 Ω             10.5          1.6 Ω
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

2.3 Every drawn cell
--------------------

The gate figures of every cell of the configuration at ``tt`` are listed in the
following table. ``rg_error_pct`` is at most 20 % by the locked rows, and the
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
(design review, section 4).

3 RF figures
============

The figures of the five study cells at ``tt`` (1.8 V, 27 °C) are listed in the
following table, with the bias that the bench found.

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

4 Trends of the reference
=========================

The four trends of the reference's section III are compared with SKY130 in the
following table, at all three corners unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 26 16 58

   * - Trend of the reference
     - SKY130
     - Reason or figures
   * - fT falls with narrower WF
     - shown
     - 48.5, 45.2 and 35.0 GHz at ``tt``; gm falls 14 % and Cgg rises 20 % from ``w2n32`` to
       ``w05n128``
   * - fMAX rises with more fingers, highest at W05N128
     - not shown in full
     - 66.4, 89.3 and 81.4 GHz at ``tt``, the same shape at the extremes. Against ``w1n64``,
       ``w05n128`` has 32 % less layout Rg but 23 % less fT and 55 % more source resistance
       (4.49 against 2.89 Ω), so ``w1n64`` is highest
   * - Rg falls about 50 % from W2N32 to W05N128
     - shown, larger fall
     - extracted 17.08 to 4.17 Ω (76 %), layout 13.46 to 3.90 Ω (71 %); the channel part
       scales with WF / NF, 16 times lower, and the access part falls from 6.77 to 3.49 Ω
   * - fT and fMAX fall and Rg rises with more islands
     - fT and fMAX shown; Rg on the layout value only
     - fT 48.5, 48.6 and 42.8 GHz and fMAX 66.4, 64.7 and 56.4 GHz for 1, 2 and 4 islands at
       ``tt``; layout Rg 13.46, 14.14 and 15.84 Ω; extracted Rg 17.08, 15.25 and 16.31 Ω
       (section 5)

The compact model has no stress or STI-rounding terms of the kind that the
reference measures, so gm changes with island width only through the model's
width bins. ``od4`` and ``w05n128`` have the same 0.5 µm channels and nearly
the same gm (24.13 and 23.27 mS), which is that width dependence and not a
layout effect. ``od2`` keeps the fT of ``w2n32``, because its 1 µm channels
have the gm of ``w1n64`` (27.30 against 26.99 mS) while its Cgg stays near that
of ``w2n32`` (91.5 against 90.8 fF).

The trends are plotted below, each at the three corners.

.. image:: study/sky130_ft_wf.png
   :alt: fT against finger width

.. image:: study/sky130_fmax_nf.png
   :alt: fMAX against finger count

.. image:: study/sky130_rg_wf.png
   :alt: gate resistance against finger width

.. image:: study/sky130_islands.png
   :alt: fT, fMAX and Rg against island count

The plots are drawn by ``doc/study/plots.py`` from the figures file
(``make plots DATE=...`` after ``make study`` on a committed tree), which
needs matplotlib.

5 Rg orderings
==============

The two orderings of the locked goals are given in the following table.

============================= ======================== ========== ===========
Goal                          Value                    Bound      Status
============================= ======================== ========== ===========
``rg_order_wf`` (extracted)   1.602                    ≥ 1.01     met
``rg_order_od`` (layout)      1.050                    ≥ 1.01     met
``rg_order_od_extracted``     0.893                    recorded   recorded
============================= ======================== ========== ===========

The two island orderings differ because Magic lumps each channel's gate at its
centre. One 2 µm island then carries 321.3 Ω of channel poly per finger, where
the distributed value is 214.2 Ω, so the extracted figure overstates a wide
island by ``Rsh × w / (6 L)``. Split into two or four islands, the lumped
channel and gap poly together fall to 263 Ω and 297 Ω per finger, so extracted
``od2`` reads 11 % and ``od4`` 4.5 % below ``w2n32``. On
the distributed value the gaps add 21.7 Ω (``od2``) and 75.9 Ω (``od4``) to the
214.2 Ω of one finger, and Rg rises as the reference reports.

6 Cells that are not drawn
==========================

``od8`` and ``od16`` need islands of 0.25 µm and 0.125 µm, below the 0.42 µm
least transistor width of difftap.2. Three attempts for each are recorded in
Multi-finger nMOS primitive, section 6. Their ``ft_error`` and ``rg_error``
rows stay open in the pending list, and their stretch rows are not measured.
The reference's OD8 and OD16 trends (gm rising again through the ΔW effect,
20 % to 25 % higher Rg) cannot be shown on SKY130.

7 Limits of the method
======================

The points in the following table bear on how far the figures can be read.

========================================= ==================================================================
Point                                     Effect
========================================= ==================================================================
γ is 0.58 to 0.71, not above 1            the model's channel noise at this bias. γ and gd0 are read at
                                          the device ports, so γ includes the source degeneration of the
                                          extracted netlist; the product γ·gd0/gm² of equation (5) agrees
                                          within 4.2 % with the drawn netlist's noise (``rfcase``, 351 Ω
                                          against 366 Ω in ``test_channel_noise_term_by_second_simulation``
                                          on commit 497b0bc, 2026-12-25)
gm peak is flat                           the cells are biased between 1.56 V and 1.65 V at ``tt``
gate at VDD at ``ss_hot``                 ``w1n64``, ``od2`` and both 0.42 µm fingers are biased at the supply
Rs does not follow the corner             Magic's resistances are the same at every corner; the model's own
                                          diffusion resistance is not counted in equation (2)
fT from equation (2)                      fMAX uses the fT of equation (1)
========================================= ==================================================================
