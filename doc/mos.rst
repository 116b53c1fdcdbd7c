.. ---------------------------------------------------------------------------
.. mos.rst      Multi-finger nMOS primitive datasheet
.. ---------------------------------------------------------------------------

=============================
Multi-finger nMOS primitive
=============================

1 Design
========

``shrubcell.primitives.mos.MultiFinger`` draws one row of ``nf`` gate fingers
with klayout.db on the kit's own layers. Each finger crosses ``islands``
diffusion islands of width ``wf / islands``, spaced at the minimum diffusion
spacing. Source and drain strips are contacted over the height of every island
and strapped in metal 1; drains join a metal 2 bus above the row, sources a
metal 2 bus below it. Every active gate runs into a contacted poly bar above
the row (and a second one below it with ``gate_ends = "both"``), strapped in
metal 1. ``dummies`` gates sit at each end of the row, tied with their outer
strips to S. A closed p-tap ring, or a single p-tap strip below the row, ties
the body to B.

Layer numbers are read from the kit's KLayout layer file under ``$PDK_ROOT``
at run time. Rule distances sit in one kit table, ``shrubcell/kits``, each with
the name of its rule in the kit's KLayout deck. No kit PCell or cell is
instantiated. Only SKY130 is drawn so far; SG13G2 and the pMOS form are
refused with "not built yet" and "not drawn yet".

2 Parameters
============

The parameters, their ranges and the rule behind each refusal are listed in
the following table. Every refusal is raised before anything is drawn, and its
message names the rule and the numbers.

================ ============ ============================================= ======================================
Parameter        Default      Range on SKY130                               Refused with
================ ============ ============================================= ======================================
``kit``          (none)       ``sky130``                                    any other name (``KitError``)
``polarity``     (none)       ``"n"``                                       ``"p"``: not drawn yet
``wf``           (none)       > 0 µm, 5 nm grid                             x.1b off grid, non-number, ≤ 0
``nf``           (none)       whole, ≥ 1                                    ``nf < 1``, not whole
``l``            (none)       ≥ 0.15 µm, 5 nm grid                          poly.1a, x.1b
``islands``      1            whole, ≥ 1, ``wf / islands`` ≥ 0.42 µm        difftap.2, x.1b for the island width
``gate_ends``    ``"one"``    ``"one"``, ``"both"``                         any other value
``dummies``      2            whole, ≥ 0                                    negative, not whole
``guard_ring``   ``True``     ``True`` (ring), ``False`` (tap strip)        non-boolean
``name``         ``"mos"``    cell and subcircuit name                      (none)
================ ============ ============================================= ======================================

Examples that the tests refuse: ``od5``, ``od8`` and ``od16`` at 2 µm per
finger (0.4 µm, 0.25 µm and 0.125 µm islands against difftap.2), three islands
of 2 µm (0.667 µm, off the 5 nm grid), ``nf = 0``, a garbled parameter and the
kit ``nokit``.

3 Ports
=======

The top cell carries one text label per port, on metal, as listed in the
following table.

====== ========= ================================================
Port   Layer     Place
====== ========= ================================================
D      met2      drain bus above the row
G      met1      gate strap on the upper poly bar
S      met2      source bus below the row; dummies tie here
B      met1      p-tap ring, or the tap strip with no ring
====== ========= ================================================

4 Netlist
=========

The SPICE view is a subcircuit ``NAME D G S B`` with one line on the kit's
device, at the island width and one finger, with the count of finger islands
as ``m``::

    XM0 D G S B sky130_fd_pr__nfet_01v8 W=<wf/islands> L=<l> nf=1 m=<nf*islands>

ngspice 45 picks the SKY130 model bin by the total ``W``, so a line with the
row width and ``nf`` would select the wrong bin (design review, finding R1).
No ``m=`` is put on an own subcircuit. GDS and SPICE are written to temporary
names and renamed, so a refused or crashed build leaves the earlier cell in
place.

The R1 test compares the drain current of ``w2n32`` with that of one 2 µm
finger at VGS = VDS = 1.0 V, tt corner, as shown in the following table
(the deck of that test, run on commit 15a7d0a, 2026-12-24).

===================== ================
Case                  Drain current
===================== ================
one 2 µm finger       157.5743 µA
``w2n32``             5.042378 mA
ratio                 32.000 (test bound 32 ± 1 %)
===================== ================

5 Cells
=======

The SKY130 sweep keeps 64 µm of active gate width at L = 0.15 µm, with two
dummies a side and a guard ring; two 4-finger cells check the option forms.
The following table gives each cell, with area and wiring capacitance from
the signoff run of ``signoff/mos_sky130.toml`` on commit 15a7d0a, 2026-12-24
(``parasitics = "rc"``). DRC, LVS and pex passed for all seven cells in that
run; antenna rules were not run, and density rules run only on cells marked
for density.

============== ====== ===== ======== ========== =========== ========= ======= ===== ===== =====
Cell           WF µm  NF    Islands  Island µm  Area µm²    Wiring fF Devices DRC   LVS   pex
============== ====== ===== ======== ========== =========== ========= ======= ===== ===== =====
``w2n32``      2      32    1        2          112.233     32.80     32      pass  pass  pass
``w1n64``      1      64    1        1          166.848     42.92     64      pass  pass  pass
``w05n128``    0.5    128   1        0.5        282.289     55.99     128     pass  pass  pass
``od2``        2      32    2        1          117.066     36.12     64      pass  pass  pass
``od4``        2      32    4        0.5        126.732     41.21     128     pass  pass  pass
``w2n4_both``  2      4     1        2          38.717      6.98      4       pass  pass  pass
``w2n4_strip`` 2      4     1        2          22.620      5.33      4       pass  pass  pass
============== ====== ===== ======== ========== =========== ========= ======= ===== ===== =====

``w2n4_both`` has ``gate_ends = "both"``; ``w2n4_strip`` has
``guard_ring = False``. The device count is the count of finger islands, the
``m`` of the netlist line. The spec rows (Rg and fT error) and the ordering
goals of this run stay open until the Rg and RF benches are written; the
pending list names each.

6 Cells that cannot be drawn
============================

The reference cells ``od8`` and ``od16`` need islands of 0.25 µm and
0.125 µm. SKY130 allows no transistor narrower than 0.42 µm (difftap.2), and
the primitive refuses both. Three attempts were made for each, from
``make attempts`` (``benches/sky130/od_attempts.py``,
``benches/sky130/od_models.py`` and a scratch sign-off configuration with
``--only drc,lvs``), run on commit 15a7d0a, 2026-12-24. The following table
gives each attempt and its outcome.

===== ================================ =================================================================== ==========
Cell  Attempt                          Outcome                                                              Area µm²
===== ================================ =================================================================== ==========
od8   1 straight islands of 0.25 µm,   drawn; LVS pass; DRC fail: Magic diff/tap.2 at 612 places, and li.3  146.06
      difftap.2 lifted in a copied     (KLayout 41, Magic 140), seen in no signed-off sweep cell
      kit table
od8   2 dog-bone islands: contacted    drawn; LVS pass; DRC fail: Magic diff/tap.2 at 576 places, poly.4     170.41
      0.42 µm islands, narrowed to     at 1152, KLayout difftap.3 at 576
      0.25 µm under each gate
od8   3 the kit's models at 0.25 µm    no figure: ngspice stops with "could not find a valid modelname"     (none)
                                       (also at 0.36 µm); 0.42 µm gives 26.42 µA, 0.5 µm 31.36 µA
od16  1 straight islands of 0.125 µm   not drawable: no licon cut of 170 nm fits in 170 × 45 nm              (none)
od16  2 dog-bone islands: 0.42 µm,     drawn; LVS pass; DRC fail: KLayout difftap.1_a at 576, difftap.3 at   269.22
      narrowed to 0.125 µm             1152; Magic diff/tap.1 at 576, diff/tap.2 at 1188, poly.4 at 6912
od16  3 the kit's models at 0.125 µm   no figure: "could not find a valid modelname"                        (none)
===== ================================ =================================================================== ==========

The drain currents of attempt 3 are for one finger of L = 0.15 µm at
VGS = VDS = 1.0 V, tt corner. The SKY130 model library has no bin below
0.42 µm, so neither cell can be simulated even where it could be drawn. The
kit's KLayout deck holds no rule on transistor width; only Magic's
diff/tap.2 catches a narrowed gate. Both cells stay as unmet rows on the
pending list, which cites this section.
