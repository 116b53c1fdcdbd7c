.. ---------------------------------------------------------------------------
.. ccia.rst      SKY130 chopper instrumentation amplifier datasheet
.. ---------------------------------------------------------------------------

===================================================
Chopper instrumentation amplifier, SKY130 (ccia)
===================================================

1 Design
========

``ccia`` is a fully differential, capacitively coupled chopper
instrumentation amplifier with a closed-loop gain of 100 (40 dB). It is drawn
as xschem schematics of the kit's devices under ``design/sky130`` and netlisted
by ``make schematics`` (part of ``make all``) with xschem in batch. No ideal
element is used inside ``ccia``. The input chopper CH1 modulates the input at
``fchop``. Each input capacitor Cin of 100 units couples it to the virtual
ground X of its side. Each feedback capacitor Cf of one unit returns the
output to X through the feedback chopper CH3, which runs in phase with CH1.
The OTA is a two-stage Miller amplifier. Its first stage is a pMOS input pair
folded into nMOS sinks, with nMOS and pMOS cascodes and pMOS top sources. The
output chopper CH2 sits at the folded cascode's output, between the cascode
drains and the second stage, so that every device of the first stage (pair,
sinks, common-mode trims, cascodes and top sources) is chopped.

The blocks and their cells are listed in the following table.

============ =============== ================================================================
Cell         Instance        Function
============ =============== ================================================================
ccia         top             CH1, 2 × 100 Cin units, 2 Cf units, CH3, pseudo-resistors, RST switches
ota          ``xota``        input pair, folding sinks and trims, cascodes, CH2, second stage, Cc and Rz
cmfb         ``xcmfb``       differential-difference pair sensing both outputs, drives the trims
bias         ``xbias``       every bias from the 1 µA sunk at IREF, and the common-mode reference
clockgen     ``xclk``        chopper phases PH1 = CLK or RST and PH2 = not PH1
ch_in        ``xch1``        CH1, four ``nfet_01v8_lvt`` 8 / 0.15
ch_out       ``xota.xch2``   CH2, four ``pfet_01v8_lvt`` 2 / 0.35 near 1.2 V
ch_fb        ``xch3``        CH3, four ``nfet_01v8`` 1 / 0.15 at the outputs
pseudo_res   ``xpr1/2``      two ``pfet_01v8_lvt`` 0.42 / 20, each with gate and body on its outer end
============ =============== ================================================================

A pseudo-resistor across each Cf gives X a DC path to the output common
mode, so that ``.op`` converges with the clock held and ``.noise`` runs on
the unchopped amplifier. While ``RST`` is high, ``clockgen`` holds PH1 and an
``nfet_01v8`` 2 / 0.15 across each Cf shorts it, which closes the OTA at unity
feedback so that its offset is stored on Cin before chopping starts. The body
of each ``RST`` switch is tied to its X node (an isolated p-well in the
layout), so that no junction at X leaks to a rail, though its junction from
the feedback node to X conducts hot under signal (section 7). With the body
on VSS the junction leakage of 10 fA was larger than the pseudo-resistor's
current at 27 °C and pulled X to 0.31 V in ``.op`` (the SPICE sketch that
preceded the schematics, 2026-12-25, outside signoff).

The pseudo-resistor is a compromise over temperature. The figures below come
from an ngspice ``.op`` of the devices alone with the kit's corner models on
2026-12-25, outside signoff. With 10 mV across it, the pair of
``pfet_01v8_lvt`` 0.42 / 20 reads 6.6 × 10^11 Ω at ``tt``, 2.9 × 10^10 Ω at
``ss`` and 125 °C, 4.7 × 10^8 Ω at ``ff`` and 125 °C, and 4 × 10^12 Ω to
5 × 10^12 Ω at −40 °C. One ``pfet_01v8`` 0.42 / 1 with gate on source passed
8 × 10^-22 A at −40 °C with 0.3 V across it, so a pair of them is far above
10^19 Ω there. X then had no DC path that ngspice could resolve with ``gmin``
at 1e-15, and the ``.op`` at ``ff_cold`` of the ``ccia_sky130`` run of commit
1cae35c stopped at a point that is not an equilibrium (a transient started
from it moved at once).

The common-mode feedback acts on the first stage. The two pairs of ``xcmfb``
steer current into a diode whose voltage ``vtrim`` drives two trim devices
in parallel with the folding sinks, 8 units of ``nfet_01v8_lvt`` 0.5 / 8 a side.
A start-up device ``xota.XMZ`` in series with the main sinks is gated by the
same ``vtrim``. Without it the DC loop through the pseudo-resistors (X equals
the output common mode) has a second solution with X high, the pair off and
both outputs at VDD, which the trims alone could not leave. When the outputs
rise, ``vtrim`` falls and XMZ turns the main sinks off.

2 Ports
=======

The ports are listed in the following table, in the order of the
subcircuit.

=============== =========== ===================================================================================
Port            Direction   Description
=============== =========== ===================================================================================
``VINP VINN``   input       differential input, common mode at VDD/2, from a source of at most 1 kΩ a side
``VOUTP VOUTN`` output      differential output, in phase with VINP - VINN, 2 pF load each
``CLK``         input       chopper clock at ``fchop``, rail to rail
``RST``         input       start-up reset, active high; hold VINP = VINN while it is high
``IREF``        input       1 µA bias reference, sunk by the block
``VDD VSS``     supply      1.8 V
=============== =========== ===================================================================================

A higher source impedance lowers the gain and raises THD, because the chopped
Cin loads the source like a resistance of about 1 / (4 ``fchop`` Cin) a side.
A differential input present when ``RST`` falls is stored on Cin and appears
at the output as a square wave at ``fchop`` until the pseudo-resistors
discharge it, so the input must be at rest while ``RST`` is high.

3 Devices
=========

The devices of the OTA, CMFB and bias are given in the following table, with
their drain currents from an ngspice ``.op`` at ``tt`` (CLK high, RST low) of
the netlist of commit b4c33a6. The gm, Cp and on-resistance figures of
section 4 come from the same ``.op``. W is the width of one instance and
``mult`` the number of instances.

================== ====================== ============ ====== ==========
Device             Type                   W / L (µm)   mult   Id (µA)
================== ====================== ============ ====== ==========
tail XMT           ``pfet_01v8``          8 / 8        32     15.8
pair XM1, XM2      ``pfet_01v8_lvt``      20 / 1       20     7.91
sinks XMS1, XMS2   ``nfet_01v8``          1 / 20       17     7.47
trims XMR1, XMR2   ``nfet_01v8_lvt``      0.5 / 8      8      1.88
start-up XMZ       ``nfet_01v8_lvt``      8 / 0.5      1      14.9
nMOS cascodes      ``nfet_01v8_lvt``      10 / 1       1      1.44
pMOS cascodes      ``pfet_01v8_lvt``      16 / 1       1      1.44
top sources        ``pfet_01v8``          8 / 8        3      1.44
second stage       ``pfet_01v8_lvt``      8 / 1        1      2.32
second-stage loads ``nfet_01v8``          1 / 4        8      2.32
Cc                 ``cap_mim_m3_1``       30 / 20      1      (1.2 pF)
Rz                 ``res_xhigh_po_0p35``  0.35 / 20    1      (114 kΩ)
CMFB pairs         ``pfet_01v8_lvt``      1 / 8        1      0.24
CMFB tails         ``pfet_01v8``          8 / 8        1      0.49
bias mirrors       ``pfet_01v8``          4 or 8 / 8   1      0.29 or 0.49
reference diode    ``nfet_01v8``          0.5 / 20     2      1.0 (IREF)
CM reference       ``nfet_01v8_lvt``      1 / 2        1      0.29
================== ====================== ============ ====== ==========

4 Choices
=========

The figures of the earlier sizings below are from the ``ccia_sky130`` runs of
their commits on 2026-12-25: the pMOS current sources before and after their
change are those of commits 7531401 and 0e46825, and the trims before and
after theirs those of 0e46825 and b4c33a6. The figures of trial sizings that
were never committed (a larger Rz here, the cascode bias of section 7) come
from ``signoff sim`` runs of the same benches on netlists edited from commit
0e46825 or b4c33a6 on the same day.

``fchop`` is 40 kHz, the 40th harmonic of the 1 kHz test tone. The pair's
1/f corner lies below it: the held input noise reads 23.1 nV/√Hz at 40 kHz
against 21.6 nV/√Hz white at ``tt`` (section 5).

The pair is a ``pfet_01v8_lvt`` pair of 400 / 1 at 7.9 µA a side, with X and
the output common mode near 0.5 V. A ``pfet_01v8`` pair would need its
source above VDD (design review R20). Its gm of 144 µS at ``tt`` and the
folding sinks of L = 20 µm keep the fold within the noise row. The pair was
cut from the 9 µA to 10 µA of the budget to 8 µA so that the supply current
stays more than 2 µA under its limit at every corner.

The pMOS current sources (tail, top sources, CMFB tails and bias mirrors)
run at half the overdrive of the first sizing (``pfet_01v8`` 8 / 8 units at
0.5 µA), and the pMOS cascodes are 16 µm wide. That gave the pMOS cascodes
89.6 mV of saturation margin at ``ss_hot`` against 28.6 mV before, and raised
``pm_cmfb`` by 1.6° to 7.1°. The trims, their diode in ``cmfb`` and XMZ were
then made ``nfet_01v8_lvt``, which lowered the fold at ``ss_hot`` from
28.9 nV/√Hz to 27.7 nV/√Hz and raised ``pm_cmfb`` by 1.1° to 2.9° more.

The common-mode reference is an ``nfet_01v8_lvt`` diode at 0.29 µA, about
0.50 V at ``tt``. With an ``nfet_01v8`` diode (0.69 V at ``ss``, −40 °C) the
CMFB tails left the saturation at the slow and cold crossing.

Cu is a ``cap_mim_m3_1`` of 7 × 7 µm, about 103 fF, so Cin is 10.3 pF a side.
The pair's gate capacitance Cp is 0.85 pF at ``tt``, which costs 8 % of noise
amplitude through the divider (Cin + Cf + Cp) / Cin.

The Miller capacitor Cc of 1.2 pF and the nulling resistor Rz of 114 kΩ in
series with it hold both modes. Rz is 3.5 / gm2 with gm2 = 30.5 µS at
``tt``. A larger Rz of 148 kΩ (L = 26 µm, 4.5 / gm2) lowered ``pm_rst`` to
43.8° at ``ff_cold``. A Cc of 0.6 pF left the common-mode loop at 2° to 21°
in the sketch that preceded the schematics.

CH1 is four ``nfet_01v8_lvt`` of 8 / 0.15, twice the width of the 4.1 kΩ
switch of design review R24. It reads 369 Ω at ``tt``, and the fold stays
within its bound at ``ss``, −40 °C and 1.62 V (section 5). CH2 reads 3.3 kΩ
and CH3 1.3 kΩ at ``tt``.

5 Figures
=========

The figures of the design benches on the schematic are given in the
following table. They come from ``signoff run signoff/ccia_sky130.toml`` on
the drawn schematics of commit b4c33a6, 2026-12-25. The slow and cold column
is the row ``noise_fold_cold`` (``ss``, −40 °C, 1.62 V).

==================== ========= ========= ========= ============== ===========
Figure               tt        ss_hot    ff_cold   ss, −40 °C,    Bound
                                                   1.62 V
==================== ========= ========= ========= ============== ===========
sat_margin_mv        121.7     90.0      112.3                    ≥ 0
least device         top_p     pcas_p    top_p
vocm_err_mv          7.8       36.2      −18.6                    (aim ±20)
vx_v                 0.510     0.501     0.507
idd_op_ua            27.46     27.23     27.73                    (limit 30)
pm_normal_deg        93.4      93.5      92.7                     ≥ 45
ugf_normal_khz       156       117       194
pm_rst_deg           54.2      59.8      51.5                     ≥ 45
pm_cmfb_deg          62.1      66.3      57.9                     ≥ 45
vn_1k_held_nv        52.0      54.9      50.1      49.7
vn_fchop_nv          23.1      27.9      20.1      20.5
vn_white_nv          21.6      26.8      18.2      18.6
vn_fold_nv           22.9      27.7      19.8      20.2           ≤ 31.1
==================== ========= ========= ========= ============== ===========

The white level at ``tt`` was compared with a hand value from the printed gm
of the pair, the folding sinks, the trims and the top sources, the divider
(Cin + Cf + Cp) / Cin and the on-resistance of CH1
(``test_ccia_hand.py``). The bench reads 21.6 nV/√Hz against 17.5 nV/√Hz by
hand. The hand value leaves out the cascodes, the second stage and CH2. The
supply current of the ``op`` bench agrees within 1 % with the sum of the
drain currents of every device on VDD plus IREF. The three benches take
3.4 s (``op``), 3.5 s (``loop``) and 3.9 s (``core_noise``) at ``tt`` on one
core, each as one ``signoff sim`` call on commit 0e46825.

6 Crossings
===========

The three benches were run once on the schematic at the crossings with
``signoff sim benches/sky130/ccia/crossings.toml op loop core_noise
--schematic`` (commit b4c33a6, 2026-12-25), with the bounds of the own rows.
The results are given in the following table.

======================= ========== ========== ========== =========== ========= =========
Crossing                sat_margin vocm_err   pm_normal  pm_rst      pm_cmfb   vn_fold
                        (mV)       (mV)       (deg)      (deg)       (deg)     (nV/√Hz)
======================= ========== ========== ========== =========== ========= =========
ss, −40 °C, 1.62 V      30.8       31.1       95.8       59.8        52.6      20.4
ff, 125 °C, 1.62 V      −69.6      −58.3      75.3       51.0        60.2      201.3
ss, 27 °C, low R and C  125.0      42.5       91.5       51.4        49.0      22.9
ff, 27 °C, high R and C 121.1      −27.4      95.2       55.3        72.6      22.8
======================= ========== ========== ========== =========== ========= =========

At ``ff`` and 125 °C the amplifier does not work at any supply from 1.62 V to
1.98 V. At 1.62 V, X and both outputs sit near 0.36 V, the input pair is out
of saturation (the fold nodes are at 0.52 V while the pair's VSG is only
about 0.19 V there), and the CMFB cannot lift the outputs. A 300 µs transient
started from this point (with the CMFB trims still ``nfet_01v8``) stayed
there, so it is an equilibrium of the circuit and not a solver artefact.
Every other crossing meets the bounds of this table, but THD, which these
benches do not measure, fails at ``ss``, −40 °C and 1.62 V (section 7).

7 Open points
=============

The following points are not met. They are listed in ``signoff/pending`` or
in the design review.

- At ``ff`` and 125 °C the amplifier does not work at any supply from 1.62 V
  to 1.98 V (section 6). The fold-node level is set by an ``nfet_01v8`` diode
  and an ``nfet_01v8_lvt`` cascode, which do not track the pair's VSG over
  temperature. Lowering the common-mode reference moved the failure from the
  pMOS cascode's headroom to the pair's. An ``nfet_01v8_lvt`` diode for the
  cascode bias lowered the fold nodes there to 0.43 V but cost 52 mV of
  saturation margin at ``ff_cold`` and 6° of ``pm_rst``, and the crossing
  still failed.
- THD at 1 Vpp differential out fails the −60 dB row of the specification on
  the schematic in two cases; the THD bench is not written yet. Hot, at
  ``ss_hot`` and at ``tt``, 125 °C, 1.62 V, the junction of each ``RST`` switch
  (``XSR1``, ``XSR2``) from its feedback node FBP or FBN to its body on X is
  forward biased whenever that node swings below X, and it conducts at
  125 °C, so X swings with the output and its level falls. Slow and cold, at
  ``ss``, −40 °C and 1.62 V, the output common mode sits above its reference
  (section 6) and the CMFB tails ``xcmfb.XTA`` and ``xcmfb.XTB`` leave
  saturation at the output peaks, so the output common mode jumps at each
  peak, mostly into H3.
- The output common mode misses the CMFB reference by more than 20 mV at
  ``ss_hot`` (+36.2 mV) and at three crossings (up to +42.5 mV). The CMFB
  pairs are in strong inversion to hold ``pm_cmfb`` (a pair of 2 / 2 in weak
  inversion left 2° to 21° in the sketch), which keeps the CMFB
  transconductance low against the corner-to-corner spread of the folding
  currents.
- Rz is 3.5 / gm2, below the five times 1/gm2 of design review R38, and
  ``pm_rst`` is 51.5° at ``ff_cold``.
- The pseudo-resistor reads 4.7 × 10^8 Ω at ``ff`` and 125 °C. By the
  estimate T / (4 R Cf) it leaks about 13 % of the charge that Cf moves in a
  chopper half-period there, against 0.2 % at ``ss_hot``. The gain bench of
  the next item is to measure its effect.

8 Offset budget
===============

With CH2 at the folded cascode's output, the pair, sinks, trims, cascodes and
top sources are chopped, and their mismatch appears as ripple at ``fchop``,
not as offset (design review R34). The budget of the 100 µV offset row is
given by group in the following table. It is an allocation to be checked by
the offset bench of the next amplifier item, not a measured figure.

=========================================== ============ =========================================
Group                                       Budget (µV)  Mechanism
=========================================== ============ =========================================
CH1 charge injection and clock feedthrough  40           mismatch of the four 8 / 0.15 switches
CH2 and CH3 residual                        20           injection into the first-stage output and Cf
second stage and CMFB                       10           divided by the first stage's gain
first stage (pair, sinks, cascodes, tops)   10           chopped; what remains of finite settling
margin                                      20
=========================================== ============ =========================================
