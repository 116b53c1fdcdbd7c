.. ---------------------------------------------------------------------------
.. mos.rst      Multi-finger nMOS primitive datasheet
.. ---------------------------------------------------------------------------

=============================
Multi-finger nMOS primitive
=============================

1 Design
========

``shrubcell.primitives.mos.MultiFinger`` draws one row of ``nf`` gate fingers
with klayout.db on the kit's own layers, on SKY130 and IHP SG13G2 by the same
call. Each finger crosses ``islands`` diffusion islands of width
``wf / islands``, spaced at the minimum diffusion spacing. Source and drain
strips are contacted over the height of every island and strapped in metal 1;
drains join a metal 2 bus above the row, sources a metal 2 bus below it. Every active gate runs into a contacted poly bar above
the row (and a second one below it with ``gate_ends = "both"``), strapped in
metal 1. ``dummies`` gates sit at each end of the row, tied with their outer
strips to S. A closed p-tap ring, or a single p-tap strip below the row, ties
the body to B.

Only the kit table (``shrubcell/kits``) differs between the kits. Layer
numbers are read from the kit's KLayout layer file under ``$PDK_ROOT`` at run
time. The SKY130 rule distances are typed into the table with the name of
each rule in the kit's KLayout deck. The SG13G2 rules are read at run time
from the value file of the kit's main DRC deck (``sg13g2_tech_default.json``)
and, for the rules that only the extra-rule deck holds (Gat.c, Act.c, M2.c1),
from that deck's rule texts; each rule keeps the name and file it came from.
The stacks differ as shown in the following table. No kit PCell or cell is
instantiated. The pMOS form is described in section 8.

=========================== ===================================== =====================================
Part                        SKY130                                SG13G2
=========================== ===================================== =====================================
strip contact               licon, li, mcon to metal 1            Cont to Metal1
gate bar                    poly, npc, licon, li, mcon, metal 1   GatPoly, Cont, Metal1 1.09 µm tall
n implant                   nsdm over the row                     none (Activ outside pSD is n+)
tap                         tap, psdm                             Activ under pSD
strip lengths (µm)          0.28 inner, 0.29 at the row ends      0.38 and 0.34, the model's z2 and z1
gate contact above Activ    0.28 µm (licon on the bar)            0.26 µm, so that the bar's Metal1
                                                                  clears the strips' by M1.b
dummy tie                   li from the outer strip to the bar    Metal1; with both gate ends the top
                                                                  strap run passes above it
labels                      met1.label, met2.label                Metal1 8/25, Metal2 10/25
=========================== ===================================== =====================================

A narrow island may be drawn as a dog-bone (``dogbone = True``): Activ under
each gate keeps the island width, and each strip widens to the contacted width
0.07 µm (Gat.d) from the gate edges. The islands are then spaced by Act.b
between the widened strips, and the gate bars move out by the widening.

2 Parameters
============

The parameters, their ranges and the rule behind each refusal are listed in
the following table. Every refusal is raised before anything is drawn, and its
message names the rule and the numbers.

================ ============ ============================================= ======================================
Parameter        Default      Range on SKY130 (SG13G2 where it differs)     Refused with
================ ============ ============================================= ======================================
``kit``          (none)       ``sky130``, ``sg13g2``                        any other name (``KitError``)
``polarity``     (none)       ``"n"``, ``"p"`` (section 8)                  any other value
``wf``           (none)       > 0 µm, 5 nm grid                             x.1b off grid, non-number, ≤ 0
``nf``           (none)       whole, ≥ 1                                    ``nf < 1``, not whole
``l``            (none)       ≥ 0.15 µm (0.13 µm), 5 nm grid                poly.1a (Gat.a1), x.1b
``islands``      1            whole, ≥ 1, ``wf / islands`` ≥ 0.42 µm        difftap.2 (Act.a), the contacted
                              (≥ 0.30 µm, or ≥ 0.15 µm as a dog-bone)       width Cnt.a + 2 × Cnt.c, x.1b
``gate_ends``    ``"one"``    ``"one"``, ``"both"``                         any other value
``dummies``      2            whole, ≥ 0                                    negative, not whole
``guard_ring``   ``True``     ``True`` (ring), ``False`` (tap strip)        non-boolean
``dogbone``      ``False``    ``True`` widens strips of islands that        non-boolean
                              cannot hold a contact
``name``         ``"mos"``    cell and subcircuit name                      (none)
================ ============ ============================================= ======================================

Examples that the tests refuse: on SKY130 ``od5``, ``od8`` and ``od16`` at
2 µm per finger (0.4 µm, 0.25 µm and 0.125 µm islands against difftap.2),
three islands of 2 µm (0.667 µm, off the 5 nm grid), ``nf = 0``, a garbled
parameter and the kit ``nokit``. On SG13G2 the tests refuse an island of
0.295 µm without ``dogbone`` (Cnt.a + 2 × Cnt.c is 0.30 µm), ``od8`` without
``dogbone``, 0.145 µm and ``od16`` even as a dog-bone (Act.a), L = 0.125 µm
(Gat.a1) and an off-grid width, and draw each limit itself.

The layout database holds 32-bit coordinates at 1 nm, so no shape may lie
more than 2 147 483 647 nm from the cell's origin. The row's length and
height are counted from the parameters before drawing, 2.5 µm are added on
every side for the busses, gate bars, strap, ring and implants, and a cell
that would reach past that limit is refused with both numbers in the message
(``wf = 1e9`` is one such case). A test holds every drawn cell of a set of
option forms inside that counted extent.

3 Ports
=======

The top cell carries one text label per port, on metal, as listed in the
following table.

====== ==================== ================================================
Port   Layer                Place
====== ==================== ================================================
D      met2 (Metal2 10/25)  drain bus above the row
G      met1 (Metal1 8/25)   gate strap on the upper poly bar
S      met2 (Metal2 10/25)  source bus below the row; dummies tie here
B      met1 (Metal1 8/25)   p-tap ring, or the tap strip with no ring
====== ==================== ================================================

The SG13G2 labels are on the text purpose (x/25), the only one that the
kit's own KLayout LVS deck reads.

4 Netlist
=========

The SPICE view is a subcircuit ``NAME D G S B``. On SKY130 it holds one line
on the kit's device, at the island width and one finger, with the count of
finger islands as ``m``::

    XM0 D G S B sky130_fd_pr__nfet_01v8 W=<wf/islands> L=<l> nf=1 m=<nf*islands>

ngspice 45 picks the SKY130 model bin by the total ``W``, so a line with the
row width and ``nf`` would select the wrong bin (design review, finding R1).
The SG13G2 model (PSP, no bins) takes the group's total width with the kit's
finger parameter ``ng``, one line per island row, called with ``X`` because
``sg13_lv_nmos`` is a subcircuit in the kit's ngspice models::

    XM<i> D G S B sg13_lv_nmos w=<wf/islands × nf>u l=<l>u ng=<nf>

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

The same test on SG13G2 (``test_r1_drain_current``, the kit's ``mos_tt``
section, VGS = VDS = 1.0 V, run on commit b1dbc42, 2026-12-25) gives the
figures in the following table; ``od4`` checks the island rows against
128 fingers of 0.5 µm.

===================== ================ ================
Case                  ``w2n32``        ``od4``
===================== ================ ================
one finger            486.8784 µA      107.2327 µA
cell                  15.58011 mA      13.72578 mA
ratio                 32.000           128.000
===================== ================ ================

5 Cells
=======

The SKY130 sweep keeps 64 µm of active gate width at L = 0.15 µm, with two
dummies a side and a guard ring. Two 4-finger cells check the option forms,
and four single fingers of the least legal width and of 2 µm, with one and
both gate ends, serve the gate resistance comparison. The following table
gives each cell, with area and wiring capacitance from the signoff run of
``signoff/mos_sky130.toml`` in CI on commit a31d34d, 2026-12-25
(``parasitics = "rc"``). DRC, LVS and pex passed for all eleven cells in that
run; antenna rules were not run, and density rules run only on cells marked
for density. The first seven cells read the same figures as in the run on
commit 15a7d0a, 2026-12-24.

================ ====== ==== ======== ========== ========= ========== ======== ===== ===== =====
Cell             WF µm  NF   Islands  Island µm  Area µm²  Wiring fF  Devices  DRC   LVS   pex
================ ====== ==== ======== ========== ========= ========== ======== ===== ===== =====
``w2n32``        2      32   1        2          112.233   32.80      32       pass  pass  pass
``w1n64``        1      64   1        1          166.848   42.92      64       pass  pass  pass
``w05n128``      0.5    128  1        0.5        282.289   55.99      128      pass  pass  pass
``od2``          2      32   2        1          117.066   36.12      64       pass  pass  pass
``od4``          2      32   4        0.5        126.732   41.21      128      pass  pass  pass
``w2n4_both``    2      4    1        2          38.717    6.98       4        pass  pass  pass
``w2n4_strip``   2      4    1        2          22.620    5.33       4        pass  pass  pass
``w042n1``       0.42   1    1        0.42       24.107    1.94       1        pass  pass  pass
``w042n1_both``  0.42   1    1        0.42       25.584    2.63       1        pass  pass  pass
``w2n1``         2      1    1        2          32.228    3.39       1        pass  pass  pass
``w2n1_both``    2      1    1        2          34.203    4.37       1        pass  pass  pass
================ ====== ==== ======== ========== ========= ========== ======== ===== ===== =====

``w2n4_both`` and the ``_both`` single fingers have ``gate_ends = "both"``;
``w2n4_strip`` has ``guard_ring = False``. A single finger's gate bar is
widened to 0.29 µm, the least that holds an mcon with the metal 1 end
enclosure of m1.5 on both sides. The device count is the count of finger
islands, the ``m`` of the netlist line.

The SG13G2 sweep keeps 64 µm at L = 0.13 µm and adds ``od5`` (0.4 µm islands,
the narrowest that holds a contact in five) and the dog-bone ``od8``. Its
option cells are the SKY130 ones with single fingers of 0.3 µm, the least
contacted width. The following table gives each cell from the signoff run of
``signoff/mos_sg13g2.toml`` on commit b1dbc42, 2026-12-25 (``make study
KIT=sg13g2``). DRC, LVS and pex passed for all thirteen cells; antenna rules
were not run, and density rules run only on cells marked for density.

================ ====== ==== ======== ========== ========= ========== ======== ===== ===== =====
Cell             WF µm  NF   Islands  Island µm  Area µm²  Wiring fF  Devices  DRC   LVS   pex
================ ====== ==== ======== ========== ========= ========== ======== ===== ===== =====
``w2n32``        2      32   1        2          125.701   31.10      32       pass  pass  pass
``w1n64``        1      64   1        1          189.899   41.27      64       pass  pass  pass
``w05n128``      0.5    128  1        0.5        324.324   62.03      128      pass  pass  pass
``od2``          2      32   2        1          129.973   33.59      64       pass  pass  pass
``od4``          2      32   4        0.5        138.515   38.57      128      pass  pass  pass
``od5``          2      32   5        0.4        142.787   41.06      160      pass  pass  pass
``od8``          2      32   8        0.25       180.563   48.46      256      pass  pass  pass
``w2n4_both``    2      4    1        2          40.789    7.02       4        pass  pass  pass
``w2n4_strip``   2      4    1        2          23.710    4.82       4        pass  pass  pass
``w03n1``        0.3    1    1        0.3        22.579    1.85       1        pass  pass  pass
``w03n1_both``   0.3    1    1        0.3        25.282    2.88       1        pass  pass  pass
``w2n1``         2      1    1        2          31.147    3.11       1        pass  pass  pass
``w2n1_both``    2      1    1        2          34.383    4.53       1        pass  pass  pass
================ ====== ==== ======== ========== ========= ========== ======== ===== ===== =====

The devices column counts finger islands; the netlist has one line per island
row. Magic extracts every finger island of ``od8`` as its own device of
w = 0.25 µm, and LVS matches them after merging. A single finger's gate bar is
0.30 µm long, the least that holds a Cont with the GatPoly enclosure of Cnt.d,
and a strip's Metal1 is widened where it would fall below the 0.09 µm² of
M1.d. The gate resistance and RF rows of every cell and the ordering goals of
both kits are reported in Layout-dependence study of multi-finger nMOS,
sections 2 to 5.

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

On SG13G2 an island of 0.25 µm is a legal gate (Act.a is 0.15 µm) but cannot
hold a Cont, which needs 0.30 µm (Cnt.a + 2 × Cnt.c). The attempts were made
with ``make attempts KIT=sg13g2`` (``benches/sg13g2/od_attempts.py``,
``benches/sg13g2/od_models.py`` and a scratch configuration with
``--only drc,lvs,pex``), run in a worktree of commit b1dbc42 on 2026-12-25,
except ``od8`` attempt 2, which is the sweep cell of the sign-off run of that
commit. The
following table gives each attempt and its outcome.

===== ================================ =================================================================== ==========
Cell  Attempt                          Outcome                                                              Area µm²
===== ================================ =================================================================== ==========
od8   1 dog-bone islands of 0.25 µm,   drawn; LVS and pex pass; DRC fail: Act.b at 1267 places, as the      172.69
      strips widened to 0.30 µm,       widened strips of neighbouring islands stand 0.16 µm apart
      islands 0.21 µm apart (Act.b)
od8   2 the same, islands 0.26 µm      drawn; DRC, LVS and pex pass in sign-off; Magic extracts 256 active  180.56
      apart so that the widened        devices of w = 0.25 µm, and every row of ``od8`` is measured
      strips keep Act.b
od16  1 straight islands of 0.125 µm,  not drawable: no Cont of 160 nm fits a 0.125 µm island              (none)
      Act.a and the contact width
      lifted in a copied kit table
od16  2 dog-bone islands of 0.125 µm,  drawn; LVS and pex pass; DRC fail: Act.a at 576 places, the         272.70
      Act.a lifted                     0.125 µm Activ under every gate
od16  3 the kit's models at 0.125 µm   a figure but out of the model's range: 52.68 µA, more than the       (none)
                                       51.60 µA of 0.15 µm; 0.25 µm gives 57.43 µA and 0.4 µm 85.56 µA
===== ================================ =================================================================== ==========

The drain currents are for one finger of L = 0.13 µm at VGS = VDS = 1.0 V,
``mos_tt``. The subcircuit's ``wmin`` is 0.15 µm, and a 0.125 µm finger
carrying more current than a 0.15 µm one is outside what the model was
fitted to. ``od8`` is therefore drawn and signed off on SG13G2, and ``od16``
stays as an unmet row on the pending list, which cites this section.

7 Build command
===============

``python3 -m shrubcell.build`` builds the sweep cells of a kit, or those named
on its command line, into ``build/KIT/gds`` and ``build/KIT/spice`` and prints
their table. Beside each cell it writes ``build/KIT/figures/NAME.txt``, which
holds the table's figures as ``name = value`` with both gate resistance
figures of ``shrubcell.rg`` (the lumped estimate and the distributed layout
value, from the kit's Magic tech file). A name that is not a sweep cell is
refused. Given ``--wf`` and
``--nf``, it builds one split of the user's own instead, with the options in
the following table, which pass to the primitive unchanged, so a split is
refused exactly as the primitive refuses it.

================= ================================= =========================
Option            Parameter                         Default
================= ================================= =========================
``--wf``          ``wf``, µm                        (needed)
``--nf``          ``nf``                            (needed)
``--l``           ``l``, µm                         the kit's least length
``--islands``     ``islands``                       1
``--gate-ends``   ``gate_ends``                     ``one``
``--dummies``     ``dummies``                       2
``--no-ring``     ``guard_ring = False``            ring
``--dogbone``     ``dogbone = True``                straight islands
``--kit``         kit of the split                  ``sky130``
``--name``        cell and subcircuit name          from the parameters
================= ================================= =========================

The default name holds the width, the finger count and the gate length, and a
suffix for each other option that differs from its default (``w0p5n8_l0p15``,
``w2n1_od4_l0p15_both``, ``w1p5n6_od6_l0p13_bone``). Because no sweep cell's
name carries the length, a default name is never a sweep cell's, and a given
name may not be one either. ``--dogbone`` is refused on SKY130, which draws no
dog-bone islands, and on an SG13G2 island wide enough for a contact. A split
goes to ``build/KIT/split`` with its parameters (``params/NAME.json``) and a
scratch configuration, ``NAME.toml``, that takes the kit's corners from the
locked sweep limits and the study rows of ``w2n32`` renamed to the split.

``make split WF=3 NF=20`` (with ``KIT=sg13g2`` and ``DOGBONE=yes`` where
wanted) builds the split and runs ``signoff run`` on that configuration with
``--only drc,lvs,pex,spec``, which adds the ``rg`` and ``rf`` benches at the
kit's three corners. It prints the study's table for the split and then runs
``signoff extract``, which writes ``build/KIT/split/extracted/NAME.spice``.
Its verdict is ``SIGNOFF PARTIAL`` where every row holds and ``SIGNOFF FAIL``
where one does not, and a split is never signed off. ``make split`` is run
outside CI. The build command's splits and refusals are tested in
``test_build_split.py``, and ``make split`` itself in ``test_split_make.py``.

8 pMOS form
===========

``polarity = "p"`` draws the same row on the kit's pMOS device
(``sky130_fd_pr__pfet_01v8``, ``sg13_lv_pmos``). Parameters, options, ports
and refusals are those of sections 2 and 3, with an n-tap ring or strip in
place of the p-tap one. The row differs from the nMOS form as shown in the
following table.

=========================== ===================================== =====================================
Part                        SKY130                                SG13G2
=========================== ===================================== =====================================
p implant                   psdm 0.125 µm round the diffusion     pSD 0.18 µm past the row's ends
                            (psd.5a)                              (pSD.c), 0.30 µm past the gate ends
                                                                  (pSD.i)
body tie                    tap under nsdm                        Activ without pSD
n-well with a ring          0.18 µm round the ring (difftap.10)   0.24 µm round the ring (NW.e)
n-well with a strip         one box 0.18 µm round row and strip   one box 0.31 µm round row and strip
                            (difftap.8, difftap.10)               (NW.c)
gate contact above Activ    0.28 µm; Magic asks 0.235 µm          0.26 µm, as for the nMOS
                            (licon.9 + psd.5a)
=========================== ===================================== =====================================

The netlist follows section 4 with the pMOS device::

    XM0 D G S B sky130_fd_pr__pfet_01v8 W=<wf/islands> L=<l> nf=1 m=<nf*islands>
    XM<i> D G S B sg13_lv_pmos w=<wf/islands × nf>u l=<l>u ng=<nf>

A tap strip ties the row from below only, so the top edge of the row is the
part farthest from it. That distance is counted before drawing, and a strip
row is refused past the latch-up rule of the kit. On SKY130 Magic grows the
n-tap contacts by 14.915 µm for LU.3, which allows a single island of
13.195 µm; on SG13G2 the deck grows the tap by 20 µm for LU.a, which allows
18.4 µm. Probes 5 nm on either side of both limits passed and failed DRC
as counted. The ring form is not held to these rules, and a probe ring of
34 × 36 µm (SKY130) or 48 × 50 µm (SG13G2) fails DRC at the centre of the
row; ``test_large_ring_refused_for_latchup`` records this as an expected
failure.

The decks that signoff runs do not hold every rule of the pMOS. Probes with
one enclosure 5 nm short gave the results in the following table.

===================================== ================================= ==========================
Rule                                  SKY130 (sky130A_mr.drc, Magic)    SG13G2 (KLayout decks)
===================================== ================================= ==========================
n-well round p diffusion (difftap.8,  Magic only                        caught
NW.c)
n-well round n-tap (difftap.10, NW.e) Magic only                        caught
p implant round diffusion (psd.5a,    not caught by either deck         caught
pSD.c)
p implant past gate ends (pSD.i)      (no such rule)                    caught
===================================== ================================= ==========================

psd.5a is therefore held by the primitive alone, and ``test_mos_pmos.py``
measures every implant and well enclosure from the GDS.

The drain current test of section 4 applies VSG = VSD = 1.0 V (source and
body at ground, gate and drain at −1.0 V) at the tt corner and gives the
figures in the following table (``test_drain_current_of_the_row``, commit
4a43b13).

===================== ================ ================ ================
Case                  SKY130 ``w2n32`` SG13G2 ``w2n32`` SG13G2 ``od4``
===================== ================ ================ ================
one finger            40.598 µA        241.354 µA       59.847 µA
cell                  1.299125 mA      7.72333 mA       7.660381 mA
ratio                 32.000           32.000           128.000
===================== ================ ================ ================

A scratch configuration (tt corner, ``parasitics = "c"``) ran signoff's drc,
lvs and pex on seven SKY130 and eight SG13G2 pMOS cells at commit 4a43b13,
and all passed. The cells were 4 and 32 fingers of 2 µm in a ring, 3 fingers
with both gate ends, a strip row, the least island (0.42 µm and 0.30 µm),
two islands, and a row without dummies, with a dog-bone row of eight
0.25 µm islands on SG13G2. The pMOS cells are not part of the sweep.
