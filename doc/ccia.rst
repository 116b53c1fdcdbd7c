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
pseudo_res   ``xpr1/2``      two ``pfet_01v8`` 0.42 / 1, each with gate and body on its outer end
============ =============== ================================================================

A pseudo-resistor across each Cf gives X a DC path to the output common
mode, so that ``.op`` converges with the clock held and ``.noise`` runs on
the unchopped amplifier. While ``RST`` is high, ``clockgen`` holds PH1 and an
``nfet_01v8`` 2 / 0.15 across each Cf shorts it, which closes the OTA at unity
feedback so that its offset is stored on Cin before chopping starts. The body
of each ``RST`` switch is tied to its X node (an isolated p-well in the
layout), so that no junction at X leaks to a rail. With the body on VSS the
junction leakage of 10 fA was larger than the pseudo-resistor's current at
27 °C and pulled X to 0.31 V in ``.op``.

The common-mode feedback acts on the first stage. The two pairs of ``xcmfb``
steer current into a diode whose voltage ``vtrim`` drives two trim devices
in parallel with the folding sinks, 8 units of ``nfet_01v8`` 0.5 / 8 a side.
A start-up device ``xota.XMZ`` in series with the main sinks is gated by the
same ``vtrim``. Without it the DC loop through the pseudo-resistors (X equals
the output common mode) has a second solution with X high, the pair off and
both outputs at VDD, which the trims alone could not leave. When the outputs
rise, ``vtrim`` falls and XMZ turns the main sinks off.

2 Ports
=======

The ports are listed in the following table, in the order of the
subcircuit.

=============== =========== ======================================================
Port            Direction   Description
=============== =========== ======================================================
``VINP VINN``   input       differential input, common mode at VDD/2
``VOUTP VOUTN`` output      differential output, in phase with VINP - VINN, 2 pF load each
``CLK``         input       chopper clock at ``fchop``, rail to rail
``RST``         input       start-up reset, active high
``IREF``        input       1 µA bias reference, sunk by the block
``VDD VSS``     supply      1.8 V
=============== =========== ======================================================

3 Devices
=========

The devices of the OTA, CMFB and bias are given in the following table, with
their drain currents from an ngspice ``.op`` at ``tt`` (CLK high, RST low) of
the same circuit written before the schematics, without the kit symbols'
junction areas, on 2026-12-25. The gm, Cp and on-resistance figures of
section 4 come from the same ``.op``.
W is the width of one instance and ``mult`` the number of instances.

================== ====================== ============ ====== ==========
Device             Type                   W / L (µm)   mult   Id (µA)
================== ====================== ============ ====== ==========
tail XMT           ``pfet_01v8``          4 / 8        32     15.9
pair XM1, XM2      ``pfet_01v8_lvt``      20 / 1       20     7.96
sinks XMS1, XMS2   ``nfet_01v8``          1 / 20       17     7.63
trims XMR1, XMR2   ``nfet_01v8``          0.5 / 8      8      1.81
start-up XMZ       ``nfet_01v8``          8 / 0.5      1      15.3
nMOS cascodes      ``nfet_01v8_lvt``      10 / 1       1      1.48
pMOS cascodes      ``pfet_01v8_lvt``      8 / 1        1      1.48
top sources        ``pfet_01v8``          4 / 8        3      1.48
second stage       ``pfet_01v8_lvt``      8 / 1        1      2.52
second-stage loads ``nfet_01v8``          1 / 4        8      2.52
Cc                 ``cap_mim_m3_1``       30 / 20      1      (1.2 pF)
Rz                 ``res_xhigh_po_0p35``  0.35 / 20    1      (114 kΩ)
CMFB pairs         ``pfet_01v8_lvt``      1 / 8        1      0.23
CMFB tails         ``pfet_01v8``          4 / 8        1      0.5
bias mirrors       ``pfet_01v8``          2 or 4 / 8   1      0.25 or 0.5
reference diode    ``nfet_01v8``          0.5 / 20     2      1.0 (IREF)
================== ====================== ============ ====== ==========

4 Choices
=========

``fchop`` is 40 kHz, the 40th harmonic of the 1 kHz test tone. The pair's
1/f corner lies below it: the held input noise reads 24.3 nV/√Hz at 40 kHz
against 21.7 nV/√Hz white at ``tt`` (section 5).

The pair is a ``pfet_01v8_lvt`` pair of 400 / 1 at 8 µA a side, with X and
the output common mode near 0.6 V. A ``pfet_01v8`` pair would need its
source above VDD (design review R20). Its gm of 144 µS at ``tt`` and the
folding sinks of L = 20 µm keep the fold within the noise row. The pair was
cut from the 9 µA to 10 µA of the budget to 8 µA so that the supply current
stays 2 µA under its limit at every corner.

Cu is a ``cap_mim_m3_1`` of 7 × 7 µm, about 103 fF, so Cin is 10.3 pF a side.
The pair's gate capacitance Cp is 0.85 pF at ``tt``, which costs 8 % of noise
amplitude through the divider (Cin + Cf + Cp) / Cin.

The Miller capacitor Cc of 1.2 pF and the nulling resistor Rz of 114 kΩ in
series with it hold both modes. Rz is 3.7 / gm2 with gm2 = 32.7 µS at
``tt``. A Cc of 0.6 pF left the common-mode loop at 2° to 21°.

CH1 is four ``nfet_01v8_lvt`` of 8 / 0.15, twice the width of the 4.1 kΩ
switch of design review R24. It reads 369 Ω at ``tt``, and the fold stays
within its bound at ``ss``, −40 °C and 1.62 V (section 5).

5 Figures
=========

The figures of the design benches on the schematic are given in the
following table. They come from ``signoff run signoff/ccia_sky130.toml`` on
the drawn schematics of commit eff4dbb, 2026-12-25. At ``ff_cold`` the
``.op`` of the ``op`` and ``loop`` benches reaches a second, all-off solution
(section 7), so their figures there are not those of the working amplifier
and the loop bench stops.

==================== ========= ========= ========== ============== ===========
Figure               tt        ss_hot    ff_cold    ss, −40 °C,    Bound
                                                    1.62 V
==================== ========= ========= ========== ============== ===========
sat_margin_mv        115.6     28.6      −285.7                    ≥ 0
least device         top_p     pcas_p    pair_p
vocm_err_mv          24.8      73.8      875.2                     (aim ±20)
vx_v                 0.642     0.647     1.155
idd_op_ua            28.16     27.89     28.80                     (limit 30)
pm_normal_deg        93.9      94.3      (stops)                   ≥ 45
ugf_normal_khz       158       124       (stops)
pm_rst_deg           52.6      54.0      (stops)                   ≥ 45
pm_cmfb_deg          55.4      58.1      (stops)                   ≥ 45
vn_1k_held_nv        60.0      61.4      60.4       57.2
vn_fchop_nv          24.3      28.9      21.6       21.4
vn_white_nv          21.7      27.0      18.4       18.5
vn_fold_nv           23.9      28.6      21.2       21.0           ≤ 31.1
==================== ========= ========= ========== ============== ===========

The white level at ``tt`` was compared with a hand value from the printed gm
of the pair, the folding sinks, the trims and the top sources, the divider
(Cin + Cf + Cp) / Cin and the on-resistance of CH1
(``test_ccia_hand.py``). The bench reads 21.7 nV/√Hz against 17.4 nV/√Hz by
hand. The hand value leaves out the cascodes, the second stage and CH2. The
supply current of the ``op`` bench agrees within 1 % with the sum of the
drain currents of every device on VDD plus IREF. The three benches take
3.8 s (``op``), 4.6 s (``loop``) and 4.6 s (``core_noise``) at ``tt`` on one
core, each as one ``signoff sim`` call.

6 Crossings
===========

The three benches were run once on the schematic at the crossings with
``signoff sim benches/sky130/ccia/crossings.toml op loop core_noise
--schematic`` (commit eff4dbb, 2026-12-25), with the bounds of the own rows.
The results are given in the following table.

======================= ========== ========== ========== =========== ========= =========
Crossing                sat_margin vocm_err   pm_normal  pm_rst      pm_cmfb   vn_fold
                        (mV)       (mV)       (deg)      (deg)       (deg)     (nV/√Hz)
======================= ========== ========== ========== =========== ========= =========
ss, −40 °C, 1.62 V      −113.8     282.8      (stops)    (stops)     (stops)   21.2
ff, 125 °C, 1.62 V      −134.2     −7.2       91.4       52.8        57.7      31.7
ss, 27 °C, low R and C  116.1      59.6       92.0       48.9        43.5      23.7
ff, 27 °C, high R and C 77.4       −11.4      95.7       53.6        64.0      24.1
======================= ========== ========== ========== =========== ========= =========

At ``ss``, −40 °C and 1.62 V the ``op`` and ``loop`` benches reach the
all-off solution of section 7 (5.4 µA of supply current). At ``ff``, 125 °C
and 1.62 V the pMOS cascode falls out of saturation and the fold is
0.55 nV/√Hz over its bound. At ``ss`` with low R and C, ``pm_cmfb`` is 1.5°
short.

7 Open points
=============

The following points are not met and are listed in ``signoff/pending`` or in
the design review.

- At ``ff_cold`` the DC loop through the pseudo-resistors has a second
  solution that ngspice reaches in the ``op`` and ``loop`` benches: X at
  1.19 V, both outputs near 1.6 V, the CMFB trims and the start-up device off
  and the pair starved. A nodeset of the outputs at VDD/3 does not prevent it.
  The ``core_noise`` bench reaches the intended point there. A start-up
  circuit that removes the solution is the next design step.
- The output common mode misses the CMFB reference by up to 73.8 mV at
  ``ss_hot``. The CMFB pairs were put in strong inversion to hold ``pm_cmfb``
  (a pair of 2 / 2 in weak inversion left 2° to 21°), which lowers the
  CMFB transconductance against the corner-to-corner spread of the folding
  currents.
- The crossings in section 6 that miss a bound.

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
