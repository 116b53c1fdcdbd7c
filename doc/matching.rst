.. ---------------------------------------------------------------------------
.. matching.rst      Matched pair, mirror and MIM array datasheet
.. ---------------------------------------------------------------------------

====================
Matched structures
====================

1 Design
========

Three matched structures are drawn on each kit from the project's own
primitives: a common-centroid differential pair, a current mirror of integer
ratio and a MIM capacitor array whose units are placed in common centroid.
Each has dummies on every edge and a closed tap ring of its body type. The
structures signed off on each kit are given in the following table. The pair
and the mirror take opposite polarities, as the amplifier of each kit does
(a pMOS pair over nMOS sinks on SKY130, an nMOS pair under pMOS top sources
on SG13G2), so that both kinds of ring are drawn and checked on both kits.

=========== ======================== ================================== ==================================
Cell        Pattern                  SKY130 unit                        SG13G2 unit
=========== ======================== ================================== ==================================
cc_pair     ABBA over BAAB           ``pfet_01v8``, 2 fingers of 4 / 1  ``sg13_lv_nmos``, 2 fingers of 2 / 1
cc_mirror   OOROO twice, 1 : 4       ``nfet_01v8``, 2 fingers of 2 / 2  ``sg13_lv_pmos``, 2 fingers of 2 / 2
mim_array   3 × 3 core, 1 : 8        ``cap_mim_m3_1``, 7 × 7            ``cap_cmim``, 8 × 8
=========== ======================== ================================== ==================================

Sizes are in µm. Every pair group holds four units (W = 32 µm on SKY130,
16 µm on SG13G2). The mirror's reference holds two units and its output
eight. The MIM array's core of nine units is ringed by sixteen dummy units,
so it is 5 × 5 units.

2 Ports
=======

The ports of the three cells are listed in the following table, in the order
of their SPICE subcircuits.

=========== ======================== ==================================================
Cell        Ports                    Description
=========== ======================== ==================================================
cc_pair     ``DA DB GA GB S B``      drains and gates of groups A and B, common source, body (tap ring)
cc_mirror   ``DR DO S B``            diode-connected reference drain, output drain, source, body
mim_array   ``TA TB BOT B``          top plates of groups A and B, shared bottom plate, substrate ring
=========== ======================== ==================================================

3 Layout
========

3.1 Pair and mirror
-------------------

Every unit is two gate fingers that share a drain strip, and neighbouring
units share a source strip, so each row is one diffusion. Each row ends in
two dummy gates on both sides, whose gates and diffusions are tied to S, so
that LVS drops them. Row 2 is the mirror image of row 1 in y. Source and
drain strips are strapped in metal 1 and taken by metal 2 to metal 3 busses.
The drain and source busses run between the rows and the gate busses outside
them, and each net's busses are joined in metal 2 at both ends. Row 2 takes
its bus order the other way round from row 1, so every stub, bus and join has
the same length for both groups, and the extracted capacitances of A and B
agree to every printed digit (DA to S and DB to S read 6.78 fF on SKY130 and
6.82 fF on SG13G2 in the extracted netlists of the match runs on commit
97e34f0, 2026-12-25).

The mirror's rows are palindromes of units, so each group's centroid lies at
the row's centre. With one reference unit per row, the reference sits in the
middle of the row, which the design review's case M4 records.

3.2 MIM array
-------------

The units share one bottom plate (BOT) and are placed in a point-symmetric
pattern, so that a unit and its image under a half turn belong to the same
group. A group of odd count takes the centre of an odd by odd core, and where
both counts are odd both are doubled. Every active unit carries one identical
stub from the centre of its top plate, A units upwards and B units
downwards. The dummy units' top plates are tied to BOT, and LVS drops them.
The TA and TB tracks are shielded by metal tied to B, so that each group's
wiring capacitance to BOT grows with its unit count (section 4.3).
A unit of 7 × 7 µm on SKY130 is 103.3 fF by hand from the kit's area and
perimeter values (102.6 fF in the model, which narrows W and L by 25 nm). A
unit of 8 × 8 µm on SG13G2 is 97.3 fF.

4 Results
=========

4.1 Own layout checks
---------------------

``make check-layout`` reads the GDS of the three cells of both kits. Its
results on commit 61be889 (2026-12-25) are given in the following table. Every centroid
error is the distance between the area centroids of the two groups'
channels (or top plates), and its limit is half the 5 nm grid.

=========== ======== ============================== ========================= =========================
Cell        Kit      Guard ring                     Dummies (left / right)    Centroid error dx, dy
=========== ======== ============================== ========================= =========================
cc_pair     SKY130   closed n-tap ring on B         2 / 2 in both rows        0.00 nm, 0.00 nm
cc_mirror   SKY130   closed p-tap ring on B         2 / 2 in both rows        0.00 nm, 0.00 nm
mim_array   SKY130   25 units in a p-tap ring on B  16 dummy units            0.00 nm, 0.00 nm
cc_pair     SG13G2   closed p-tap ring on B         2 / 2 in both rows        0.00 nm, 0.00 nm
cc_mirror   SG13G2   closed n-tap ring on B         2 / 2 in both rows        0.00 nm, 0.00 nm
mim_array   SG13G2   25 units in a p-tap ring on B  16 dummy units            0.00 nm, 0.00 nm
=========== ======== ============================== ========================= =========================

4.2 Sign-off
------------

The figures below come from ``signoff run signoff/match_KIT.toml`` on commit
61be889 (2026-12-25), and both runs end in ``SIGNOFF PASS``. DRC, LVS and
extraction (Magic, parasitics ``c``) pass for all three cells of both kits.
The architecture names the project's own R and C counter for the SG13G2
structures, which is not built yet and stands in the pending list, so
Magic's extraction is used on both kits.
Neither SKY130 deck checks psd.5a, the p implant's enclosure of p diffusion,
so a ``tool:`` row stays in the pending list for it and the primitives hold
it themselves (design review, case M3). The matching rows are sigmas over 30 fixed-seed
mismatch samples at ``tt`` on the extracted netlists, and they are printed
without a limit.

========================= ============ ============ ========
Row                       SKY130       SG13G2       Unit
========================= ============ ============ ========
pair_offset_sigma         1.339        1.431        mV
mirror_ratio_sigma        1.433        0.443        %
cap_ratio_sigma           0.065        0.151        %
========================= ============ ============ ========

The pair offset comes from a DC sweep of the differential input with a
10 µA tail, at which both drain currents are equal. The mirror ratio error is
the output current against four times the 10 µA reference, with the output
drain held at the reference drain's voltage. The capacitance ratio drives the
shared bottom plate and holds both top plates at a virtual ground, as the
amplifier's X node holds them. Each deck recovers a planted offset of 1 mV, a
planted ratio of 17 / 16 and a planted 1 % of capacitance in both senses
(``test_match_benches.py``).

The same decks on the schematic views, run with ``signoff sim --schematic
--samples 30`` on the same commit, give the following sigmas. They differ from
the extracted ones by no more than the scatter of a sigma over 30 samples
(about 13 % at one sigma) on SKY130, and by 30 % for the SG13G2 pair.

========================= ============ ============ ========
Deck on the schematic     SKY130       SG13G2       Unit
========================= ============ ============ ========
pair offset sigma         1.48         1.10         mV
mirror ratio sigma        1.39         0.452        %
========================= ============ ============ ========

4.3 Capacitance ratio as drawn
------------------------------

The project's own row ``cap_ratio_error`` holds the extracted ratio without
mismatch to 0.5 % at every corner. Its figures on the same commit are given
in the following table, with the extracted capacitance of group A (one unit
and its wiring).

=========== ============ ============ ==================
Corner      SKY130       SG13G2       C(TA), SKY130 / SG13G2
=========== ============ ============ ==================
tt          +0.111 %     −0.217 %     107.4 fF / 98.6 fF
ss_hot      +0.097 %     −0.198 %     122.2 fF / 108.2 fF
ff_cold     +0.127 %     −0.240 %     93.8 fF / 89.0 fF
=========== ============ ============ ==================

The first drawing read −2.25 % (SKY130) and −4.29 % (SG13G2) at ``tt``. Its
TA and TB tracks were drawn alike, and they coupled sideways to metal at the
BOT potential, so each group gained the same capacitance whatever its unit
count (design review, case M1). The following table records the attempts,
each measured with ``signoff sim signoff/match_KIT.toml caps --samples 0`` at
the three corners on 2026-12-25: attempt 0 on commit d652b37, attempt 1 on an
uncommitted work tree between them, attempt 2 on commit 2fd845f.

========= ================================================ ===================== =====================
Attempt   Drawn                                            SKY130, worst corner  SG13G2, worst corner
========= ================================================ ===================== =====================
0         tracks drawn alike, 1 µm bottom plate spines     −2.57 %               −4.73 %
1         tracks shielded by metal on B, 0.4 µm spines     +0.127 %              −0.533 %
2         attempt 1 with a wider SG13G2 bay at the ends    +0.127 %              −0.240 %
========= ================================================ ===================== =====================

The shield raises each top plate's capacitance to B about fivefold (case M7),
and the capacitance between TA and TB is 2.82 fF on SKY130 and 1.46 fF on
SG13G2 (case M6), both read from the extracted netlists of the match runs on
commit 97e34f0. The caps deck holds both top plates at a virtual ground
and sees neither.

5 Faults
========

Two faults are planted by both ``match_*`` runs, each as a patch that
``signoff`` applies to a copy of the project before it rebuilds that kit's
structures and runs ``make check-layout``. Both are caught on both kits.

=========================== ===================================== ==============================================
Fault                       Patch                                 Printed
=========================== ===================================== ==============================================
guard_ring_deleted          the pair's and mirror's ring undrawn  ``VIOLATION guard_ring KIT cc_pair: ...``
dummy_deleted               one dummy left out at each row end    ``VIOLATION dummies KIT cc_pair: ...``
=========================== ===================================== ==============================================

Because the ring also draws the pMOS n-well, the ring fault leaves the
pMOS rows without a well, and the check then reads them as nMOS rows in no
p-tap ring.
