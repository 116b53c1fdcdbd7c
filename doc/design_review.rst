.. ---------------------------------------------------------------------------
.. design_review.rst      Review findings and what holds each
.. ---------------------------------------------------------------------------

===============
Design review
===============

1 Findings of the plan review
=============================

The findings R1 to R19 of the plan's design review are listed in the following
table with their fix and the test or run that holds each in this project.
"Not built yet" names the part and the pending row that will hold it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - ``w=64 nf=32`` picks the wrong SKY130 model bin; ``w=4 nf=2`` reads 158 µA against 171 µA
     - high
     - device line at the island width, ``nf=1``, finger islands as ``m``
     - SKY130: ``test_r1_drain_current_32x`` (32.000 ×, commit 15a7d0a, 2026-12-24), LVS of ``w2n32`` in the ``mos_sky130``
       run. SG13G2 (one line per island row with ``ng``): ``test_r1_drain_current[w2n32]``
       (32.000 ×) and ``[od4]`` (128.000 ×), ``test_one_line_per_island_row``, LVS of every
       cell in the ``mos_sg13g2`` run (commit b1dbc42, 2026-12-25)
   * - R2
     - amplifier ``.op`` has no DC path with the clock held
     - high
     - pseudo-resistors, continuous-time CMFB, ``RST``
     - SKY130: ``op`` bench of the ``ccia_sky130`` run (section 8); SG13G2 not built yet
       (``ccia_sg13g2:*``)
   * - R3
     - CI signs off layouts that nothing has built
     - high
     - ``.ci/run`` runs ``make all`` before the tests and sign-off
     - ``.ci/run`` on a clean clone with an empty HOME builds both kits' sweeps before the
       tests and signs off ``mos_sky130`` and ``mos_sg13g2`` whole; fault ``build`` entries:
       not built yet
   * - R4
     - shorted gates hide the island-gap poly
     - high
     - equal currents into every gate terminal
     - ``test_ladder_one_end``, ``test_ladder_both_ends``, ``test_lumped_channel_ladder``
       (hand ladders within 1 %); ``test_extracted_against_hand_value`` (extracted ``w2n32``
       and ``od4`` within 5 % of the hand value of the lumped network);
       ``test_extracted_od4_reads_the_gaps``; ``rg_<cell>`` benches in the ``mos_sky130`` run
   * - R5
     - ``od8``, ``od16`` islands below the kit's least gate width
     - high
     - refusal with the rule's name; three recorded attempts per cell
     - ``test_mos_refusals.py`` (``od5``, ``od8``, ``od16``, 0.667 µm off grid); attempts in
       Multi-finger nMOS primitive, section 6. SG13G2: ``test_sg13g2_kit.py``
       (``test_contacted_island_at_and_just_below``, ``test_od8_refused_unless_dogbone``,
       ``test_activ_at_and_just_below``, ``test_od16_refused_by_act_a``, off grid,
       L just below 0.13 µm, ``nokit``); ``od8`` drawn as a dog-bone and signed off, ``od16``
       attempts in the same section
   * - R6
     - transient noise sources unsized and misplaced
     - high
     - drain-source sources fitted to ``.noise``
     - not built yet (``ccia_*:*``)
   * - R7
     - one-bin PSD scatters by about 100 %
     - high
     - band average, long enough run, scatter printed
     - not built yet (``ccia_*:*``)
   * - R8
     - inverted output passes a magnitude gain
     - medium
     - sign from the fundamental's phase
     - not built yet (``ccia_*:*``)
   * - R9
     - unchopped first-stage sources leave about 0.9 mV offset sigma
     - high
     - chop every first-stage current source
     - SKY130: CH2 at the folded cascode's output (``ota`` schematic, R34); the offset
       bench is not written yet (``ccia_sky130:spec:offset``)
   * - R10
     - 8 µA tail misses noise at ``ss_hot`` on some seeds
     - high
     - 10 µA to 12 µA tail on SKY130, wider pair on SG13G2
     - not built yet (``ccia_*:*``)
   * - R11
     - CI runs past 60 minutes on 2 cores
     - high
     - short bench forms sized from measured cost
     - ``taskset -c 0,1 bash .ci/run`` timed for the sweep (CI budget, section 2); amplifier not
       built yet
   * - R12
     - 10 mV input clips the SG13G2 output
     - high
     - 2.5 mV input, output peak printed
     - not built yet (``ccia_sg13g2:*``)
   * - R13
     - access-only Rg misses Magic's channel-centre extraction by 59 %
     - high
     - estimate models the extracted network
     - ``test_r13_single_finger_within_5pct`` (1, 2, 4, 8 µm) and
       ``test_r13_slope_is_half_finger`` (slope within 2 % of 160.7 Ω/µm)
   * - R14
     - extracted ``od2`` reads below ``w2n32``; reference goal never computable
     - high
     - goal on the layout value; reference cells held by rows
     - goals ``rg_order_wf``, ``rg_order_od`` and ``rg_order_od_extracted`` in the
       ``mos_sky130`` and ``mos_sg13g2`` runs (Layout-dependence study, section 5)
   * - R15
     - CI signed off the copied limits files
     - high
     - ``.ci/run`` skips ``*.limits.toml``
     - ``.ci/run`` on a clean clone
   * - R16
     - ``rg_od4 > rg_w2n32`` on extracted figures cannot hold
     - high
     - ordering on the layout value; extracted ``od4`` against a hand value
     - ``test_layout_rises_with_islands`` (both orders), ``test_extracted_against_hand_value``
   * - R17
     - the project cannot mark a locked row out of reach
     - medium
     - three attempts recorded per cell; rows stay open
     - Multi-finger nMOS primitive, section 6; ``mos_sky130:spec:*_od8``, ``*_od16`` and
       ``mos_sg13g2:spec:ft_error_od16`` rows
   * - R18
     - channel-width test counted dummies (72 µm for ``w2n32``)
     - medium
     - count G-net gates only; dummies checked apart
     - ``test_channel_width_and_gates`` in ``test_mos_geometry.py`` and ``test_sg13g2_mos.py``
   * - R19
     - matching item dropped rows it did not meet
     - medium
     - drop only rows that are met
     - not built yet (``match_*:*``)

2 Cases of the second plan review
=================================

The five cases of the second plan review are listed in the following table.
Cases C1 to C4 concern parts that are not built. Their figures were
recomputed with a short Python calculation (0.505 V ripple, 21.0 nV/√Hz,
39.46 dB, 4.1 % scatter at 0.1 s), nothing was simulated, and each rule is
written into the reason of the part's pending row. C5 was run in ngspice.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - ``RST`` stores no OTA offset; 5 mV × 101 gives 0.5 V chopper ripple, which with the
       0.3 V signal peak clips the 1.08 V SG13G2 supply
     - high
     - during ``RST`` hold the chopper phase and short each Cf, OTA stable at unity feedback
     - SKY130: ``clockgen`` holds PH1 and ``XSR1``/``XSR2`` short Cf; unity-feedback
       stability held by the ``pm_rst`` row (section 8); settling before ``RST`` falls
       waits for the transient benches (``ccia_sky130:spec:gain``); SG13G2 in
       ``ccia_sg13g2:*``
   * - C2
     - noise bench leaves out the input chopper's on-resistance (21 nV/√Hz for 20 kΩ at
       125 °C) and the pseudo-resistors
     - high
     - white-noise sources for both, sized from ``.noise`` per corner; whole-amplifier
       ``.noise`` at ``ss_hot`` as the check
     - not built yet; rule in ``ccia_*:*``
   * - C3
     - SG13G2 extractor has no same-layer coupling; 3.2 fF beside X moves the gain to
       39.46 dB unseen
     - high
     - sidewall coupling from spacing and parallel length
     - not built yet; rule in ``brief:extract:sg13g2_rc`` (two parallel lines against Magic and
       a hand value)
   * - C4
     - a 0.1 s noise run scatters 4.1 %, and a fixed seed hides a 41 nV/√Hz miss
     - high
     - report band average plus twice the scatter; CI length that a sound design passes
     - not built yet; rule in ``ccia_*:*``
   * - C5
     - gap weight ``((N − j)/N)²`` is twice too high with both gate ends (76 Ω against 11 Ω
       of gap poly for ``od4``)
     - medium (no locked cell uses two ends)
     - weight ``((N/2 − j)/N)²`` with both ends
     - ``benches/sky130/gap_weight.cir``: 75.95 Ω one end, 10.85 Ω both ends, equal to
       86.8 Ω × 14/16 and × 2/16 (ngspice 45, commit 15a7d0a, 2026-12-24);
       ``test_gap_weight_one_end`` and ``test_gap_weight_both_ends`` on ``rg.distributed``

3 Cases from trying the primitive as a new user
===============================================

The primitive was tried as a new user would on commit a5b49c6. The four
cases found are listed in the following table. Each was written as a test
before it was mended, and all four are mended on commit a31d34d.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U1
     - ``nf = 1`` refused at every width ("no mcon cut of 170 nm fits in 150 x 170 nm"),
       so the single fingers of finding R13 cannot be drawn
     - high
     - the gate bar of a single finger is widened to hold an mcon with the m1.5 end
       enclosure (0.29 µm)
     - ``test_one_finger_draws_at_least_width`` (0.42 µm, one and both ends, 0 to 2
       dummies); ``w042n1``, ``w042n1_both``, ``w2n1`` and ``w2n1_both`` through DRC, LVS
       and pex in the ``mos_sky130`` run in CI (commit a31d34d, 2026-12-25)
   * - U2
     - ``wf = 1e9`` ends in klayout's "Value out of range" TypeError
     - medium
     - the cell's extent is counted before drawing and refused past 2 147 483 647 nm
       with a ``LayoutError`` that names the limit
     - ``test_database_limit_just_inside``, ``test_database_limit_just_past``,
       ``test_database_limit_refused_before_drawing``; ``test_extent_bounds_drawn_cell``
       holds nine drawn forms inside the counted extent
   * - U3
     - drawing time grows with ``nf²`` (a shape query per strip re-sorted the licon
       tree), 42.66 s for 8192 fingers on commit a5b49c6 (CI budget, section 4)
     - medium
     - cut extents are returned by the cut arrays; no shape query while drawing
     - benchmark ``benches/sky130/draw_scaling.py``: ratio of 8192 to 2048 fingers 14.32
       on commit a5b49c6 and 3.91 on commit a31d34d, one run on 2026-12-25 (CI budget,
       section 4); no timed test
   * - U4
     - a split of one's own needs Python; the build command builds sweep cells only
     - medium
     - ``--wf --nf --l --islands --gate-ends --dummies --no-ring --name`` on the build
       command, and ``make split`` through DRC, LVS and extraction outside CI
     - ``test_build_split.py`` (views, geometry, options, 14 refusals, the scratch
       configuration through ``signoff validate``); ``make split WF=3 NF=20`` on commit
       a31d34d, 2026-12-25 (Multi-finger nMOS primitive, section 7)

4 Cases of the gate resistance and RF benches
=============================================

The cases found while the estimate and the benches were written are listed
in the following table. The figures of G1 come from ``signoff extract`` runs
on 2026-12-25 against the first form of the estimate, which was never
committed. The others come from the estimate of commit 497b0bc and from
``signoff extract`` or the signoff run of that commit on the same day.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - a drop from the licon row to every finger read 25 % high on two 1 µm gates and 17.7 %
       on six 0.5 µm gates, because Magic takes a bar longer than it is tall as a lateral
       conductor
     - medium (the sweep cells read within 4 % before the fix)
     - the drop is counted for a lone finger or a bar no longer than it is tall, and fingers
       are fed from the licons above them
     - ``test_split_within_5pct`` (six 0.5 µm, two 1 µm, eight 2 µm gates),
       ``test_estimate_within_5pct_of_extraction``; every ``rg_error`` at most 2.33 %
   * - G2
     - two 0.5 µm gates under one 1.28 µm bar read 5.4 % low; Magic adds a drop there that
       the lateral model leaves out
     - low (no locked cell, inside the 20 % row)
     - none yet; listed miss
     - ``test_split_within_5pct[g_w2n2_l05]``, an expected failure
   * - G3
     - Magic's extraction is the same at every corner (equal MD5 sums at ``tt``, ``ss_hot``
       and ``ff_cold``), so an estimate from the corner's tech-file variant would miss the
       extracted value by 27 % to 31 % (``w2n32`` and ``w2n1`` at high and low resistance),
       past the 20 % row
     - high
     - ``rg_est_ohm`` uses variant ``()``; ``rg_layout_ohm`` follows the corner
     - ``test_layout_follows_corner_resistance``; ``rg_<cell>`` at three corners
   * - G4
     - gm still rises at the supply at ``ss_hot`` for ``w1n64``, ``od2`` and the 0.42 µm
       fingers, so no peak lies inside the sweep
     - low
     - the gate is biased at VDD and ``vgs_at_vdd = 1`` is printed; a peak at 0 V fails
     - ``test_peak_gm_at_vdd_is_taken``, ``test_peak_gm_at_zero_raises``
   * - G5
     - γ read at the device ports includes the source degeneration of the extracted netlist
       (0.58 to 0.71)
     - low
     - equation (5) uses the port gm as well, so its channel term stands; γ is reported as
       read
     - ``test_channel_noise_term_by_second_simulation`` (351 Ω against 366 Ω on the drawn
       netlist)

5 Cases of the SG13G2 port
==========================

The cases found while the primitive and the benches were ported to SG13G2 are
listed in the following table. Their figures come from ``signoff run`` or
``signoff extract`` on the port's working tree and from the signoff run of
commit b1dbc42 on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Magic's SG13G2 extraction gives GatPoly no resistance: ``w2n32``, ``od2``, ``od4`` and
       ``od5`` all read 0.77 Ω of Cont and Metal1, so ``rg_order_wf`` fails for the tool's
       reason
     - high
     - own gate net extraction (klayout.db and ``klayout.pex``) as ``rg_own_ohm``, own rows
       and goal ``rg_order_wf_own``; ``tool:`` row ``mos_sg13g2:goals:rg_order_wf``
     - ``test_magic_gives_sg13g2_gate_poly_no_resistance``, ``test_strip_by_hand``,
       ``test_own_against_magic_on_sky130`` (sweep rows within 2 %); ``mos_sg13g2`` run
   * - S2
     - a gate bar of minimum Metal1 holds most of the gate resistance at 7 Ω/sq GatPoly:
       ``w1n64`` 1.88 Ω against ``w05n128`` 2.52 Ω, so Rg rose with the finger count
     - high
     - the bar's Metal1 is 1.09 µm tall under the drain bus (1.02 and 0.82 Ω)
     - goal ``rg_order_wf_own`` (1.265) in the ``mos_sg13g2`` run
   * - S3
     - with both gate ends the side strap's Metal1 run crossed the dummy tie, which is Metal1
       on SG13G2 (LVS: "ports G and S are shorted")
     - high
     - the top run passes above the dummy tie and drops onto the bar
     - LVS of ``w2n4_both``, ``w03n1_both`` and ``w2n1_both`` in the ``mos_sg13g2`` run
   * - S4
     - a single finger's strips and gate bar fell below M1.d (0.09 µm²)
     - medium
     - strip Metal1 widened and the bar lengthened to meet the area
     - DRC of ``w03n1``, ``w03n1_both`` and ``w2n1`` in the ``mos_sg13g2`` run
   * - S5
     - dog-bone ``od8`` with islands at Act.b under the gates put the widened strips 0.16 µm
       apart (Act.b at 1267 places)
     - high
     - islands spaced by Act.b plus the widening
     - ``od8`` through DRC, LVS and pex in the ``mos_sg13g2`` run; attempt 1 in Multi-finger
       nMOS primitive, section 6
   * - S6
     - a dog-bone that widens by more than 30 nm brought its strips' Metal1 within M1.b of
       the gate bar (41 places on the ``od16`` attempt)
     - medium (``od8`` widens by 25 nm)
     - gate bars move out by the widening
     - ``test_dogbone_splits_pass_drc_and_lvs`` (0.20 µm and 0.15 µm islands through
       ``signoff run --only drc,lvs``)
   * - S7
     - the own extraction reads 7 to 8 % above Magic on 4-finger SKY130 rows (135.3 against
       125.6 Ω for ``gx_w2n4``)
     - low (the sweep rows agree within 1 %, the SG13G2 rows use the own figure against the
       estimate at 20 %)
     - none yet; listed miss
     - ``test_own_against_magic_on_sky130`` for ``gx_w2n4``, ``gx_w2n4_od2`` and
       ``gx_w2n4_both``, expected failures
   * - S8
     - every SG13G2 cell has its gm still rising at 1.2 V and 1.08 V, so its RF figures are
       those of the supply, not of a gm peak
     - low
     - the gate is biased at VDD and ``vgs_at_vdd = 1`` is printed, as in G4
     - ``rf_<cell>`` in the ``mos_sg13g2`` run

6 Cases from trying splits and the study as a new user
======================================================

The project was tried as a new user would on commit 08d22ed, with the
README's commands, builds and splits of both kits and second computations of
the study's figures. The cases found are listed in the following table. Each
was written as a test before it was mended. Runs named here were made on
2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - ``make split`` stops after DRC, LVS and extraction, so a split gets no gm, Cgg, fT,
       fMAX or Rn
     - high
     - the scratch configuration holds the split's ``rg`` and ``rf`` benches and the study
       rows of ``w2n32``; ``signoff run --only drc,lvs,pex,spec`` at the kit's three corners,
       then the study's table
     - ``test_one_name_on_both_kits``, ``test_study_table_at_every_corner``,
       ``test_split_rows_are_those_of_a_sweep_cell``; ``make split WF=3 NF=20`` on both kits
       (CI budget, section 3)
   * - N2
     - a SKY130 and an SG13G2 split of one name share ``build/extracted/NAME.spice``, and the
       second replaces the first without a word
     - high
     - every path of a split carries the kit and the name: ``build/KIT/split/extracted``,
       ``build/signoff/split_KIT_NAME``
     - ``test_one_name_on_both_kits``, ``test_rerun_says_it_replaces``
   * - N3
     - ``NAME`` is pasted into the recipe's shell: ``NAME=x;touch marker`` creates
       ``marker``
     - high
     - make expands and exports no user variable; each reaches the command as one
       ``NAME=VALUE`` word through its own exported copy; a name is a letter, then letters,
       digits and ``_``; ``KIT`` and ``BUILD`` are checked by make for every target
     - ``test_make_passes_name_as_one_word`` (``;``, ``$(shell …)``, back quotes, quotes),
       ``test_make_refuses_before_drawing``, ``test_build_folder_of_plain_characters``
   * - N4
     - two splits of one name started together: one ends in ``SIGNOFF ERROR``, the other
       passes with the other run's device
     - high
     - a lock per kit and name, held by the run and released with its process; a re-run of
       a finished name says that it replaces the files
     - ``test_second_run_of_a_name_refused``, ``test_rerun_says_it_replaces``
   * - N5
     - ``DOGBONE=yes`` on SKY130 is dropped without a message; ``RING=No`` draws the ring
     - medium
     - the primitive refuses ``dogbone`` on a kit without dog-bone islands; a split refuses it
       on an island that holds a contact; ``RING`` and ``DOGBONE`` take ``yes`` or ``no``
     - ``test_refusal_names_the_make_variable`` (``DOGBONE=yes``, ``RING=No``,
       ``DOGBONE=Yes``, SG13G2 contacted island), ``test_split_refused``,
       ``test_sg13g2_dogbone_on_a_contacted_island_refused``
   * - N6
     - ``--wf 1 --nf 100000`` prints nothing for over 600 s
     - medium
     - the gate network is solved with a sparse LU factor (scipy.sparse) above 2000 nodes,
       a bar's feeds are found by bisection, and a dog-bone strip finds its gate in a set;
       the dense solve grew with nf³ and the two scans with nf²
     - ``test_scaling.py`` (both solves against the old one within 1e-9, every sweep figure
       pinned at three corners, nodes and nonzeros per finger within 10 % from 64 to 1024
       fingers); ``benches/sky130/build_scaling.py``: 100 000 fingers in 59.5 s on commit
       93f2c12 (CI budget, section 5); no timed test
   * - N7
     - ``make plots`` without matplotlib rewrites the committed figures, then fails with a
       ``ModuleNotFoundError``
     - medium
     - the recipe looks for matplotlib first; matplotlib is a declared dependency
     - ``test_no_matplotlib_writes_nothing``, ``test_matplotlib_is_a_declared_dependency``
   * - N8
     - errors seen through ``make split`` name Python options (``--name``,
       ``dogbone=True``, ``--out``)
     - low
     - the split command checks every variable itself and names the primitive's parameters
       as make variables
     - ``test_refusal_names_the_make_variable`` (25 refusals, none with a Python spelling),
       ``test_messages_translated_in_both_orders``
   * - N9
     - ``WF=2 NF=4`` with ``GATE_ENDS=both`` or ``RING=no`` alone is refused, because the
       default name is a sweep cell's
     - low
     - a default name always carries the gate length (``w2n4_l0p15_both``), which no sweep
       cell's name does
     - ``test_no_default_name_is_a_sweep_cell`` (both kits),
       ``test_option_alone_on_a_sweep_size_is_built``
   * - N10
     - the README says that ``make`` signs off the sweep, while its verdict is
       ``SIGNOFF OPEN``
     - low
     - the README states the verdict and the pending rows behind it
     - none needed (a statement of the document)
   * - N11
     - three imports point back up: ``build`` ← ``rg``, and ``study.network`` ← ``rg`` and
       ``extract.gate``
     - low
     - sweep table in ``shrubcell/sweep.py``; netlist reader and network solver at the
       package's root
     - ``tests/test_structure.py`` (no cycle, no module imports a command, no low module
       imports a bench)
   * - N12
     - a one-cell build reads the kit's layer file once for every sweep cell
     - low
     - kit tables, Magic extract sections and the resistor library are read once per
       process, keyed on path, size and time; the shared tables are read-only
     - ``test_kit_cache.py`` (every kit file read once in a sweep build of both kits);
       ``benches/sky130/build_vs_magic.py``: 0.353 s against Magic's 0.494 s, medians of ten
       pairs, commit 1670128 (CI budget, section 6)
   * - N13
     - three guards of the ``rf`` bench are reached by no test; a raw file cut in its header
       crashed the bench with an ``AttributeError``, and a noise point at another frequency
       passed
     - medium
     - the raw files are read apart from the ngspice run; a file without a plot and a noise
       point off 10 MHz fail as ``StudyError``
     - ``test_rf_raw_guards.py`` on the stored runs of ``tests/cases/rf_raw`` (a control and
       four doctored cases, missing and cut files)
   * - N14
     - ``sg13_lv_nmos`` defaults to ``pre_layout=1`` and the extracted devices carry
       ``pre_layout=0``, so a schematic fT is not comparable with the extracted one
     - medium
     - Layout-dependence study of multi-finger nMOS, section 3.3: the setting of every
       SG13G2 figure, and the layout's cost like for like (13.4 % of fT at ``tt``)
     - ``test_sg13g2_prelayout.py``; ``benches/sg13g2/prelayout.py`` against the
       ``mos_sg13g2`` run of commit 50f619a
   * - N15
     - found here: the SG13G2 SPICE view, one line of ``ng = 32``, holds the outer fringe
       of a single finger, because the kit divides CFRW by ``ng``; it reads 24.7 fF less Cgg
       than 32 devices of ``ng = 1`` at ``tt``
     - medium
     - none yet: the view keeps the form of the architecture's section 4, which LVS
       compares; a schematic fT of SG13G2 names its form (study, section 3.3)
     - ``test_forms_differ_by_the_outer_fringe``
   * - N16
     - found here: the split ``w3n20_l0p15`` on SKY130 reads ``ft_error`` of 10.68 % at
       ``ff_cold``, past the study's 10 %
     - low
     - none: the split is held to the study's rows, and its run ends in ``SIGNOFF FAIL``
       after the table
     - ``make split WF=3 NF=20`` (CI budget, section 3)
   * - N17
     - found here: an SG13G2 split of ``WF=1 NF=2`` reads ``rg_own_error`` of 20.85 % at
       every corner, past the study's 20 %
     - low
     - none yet; the own extraction and the estimate part on a two-finger bar, as in G2
     - ``python3 -m shrubcell.split KIT=sg13g2 WF=1 NF=2`` on commit 38dc84f

7 Cases of the matched structures
=================================

The cases below came out of drawing, checking and extracting the pair, the
mirror and the MIM array on both kits, and out of planting the two layout
faults. Runs named here were made on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - found here: the MIM array's extracted ratio read −2.25 % (SKY130) and
       −4.29 % (SG13G2) of 8 at ``tt`` (commit d652b37), because the TA and TB tracks were drawn
       alike and coupled to metal at the BOT potential beside them, which adds
       the same capacitance to both groups whatever their unit count
     - high
     - the tracks are shielded by metal tied to B, and the bottom plate spines
       narrowed (two attempts, Matched structures, section 4.3); the ratio reads
       +0.13 % and −0.24 % at worst
     - own row ``cap_ratio_error`` (0.5 %) in both ``match_*`` runs on commit 61be889;
       ``test_extracted_ratio_within_one_percent``
   * - M2
     - found here: "one dummy deleted" from a row end of two dummies leaves the
       row still ending in a dummy, so the rule "ends in dummy gates on both
       sides" alone does not catch it
     - medium
     - the dummy check also asks equal dummy counts at both ends of a row and no
       strip to a dummy wider than the row's widest other strip
     - ``dummy_deleted`` fault in both ``match_*`` runs; ``test_checks_dummies.py``
   * - M3
     - found here: neither SKY130 deck that signoff runs checks psd.5a; a psdm
       enclosure of 0.12 µm passed both
     - medium
     - the primitives draw 0.125 µm; a ``tool:`` row is listed
     - ``test_mos_pmos.py`` measures the enclosure from the GDS
   * - M4
     - found here: the mirror's reference units sit in the middle of every row,
       as a palindrome of one reference unit needs, so a stress or well-proximity
       gradient from the diffusion ends is not cancelled; the models have no
       such term, so no simulation shows it
     - low
     - none yet
     - ``test_centroid_mos.py``, strict expected failure
   * - M5
     - found here: a pMOS row in a ring of more than about 34 × 36 µm (SKY130)
       or 48 × 50 µm (SG13G2) fails the latch-up rules LU.3 and LU.a at its
       centre, and the primitive does not refuse it; nMOS rows were not probed
     - low
     - none yet; the strip form is refused past the reach
     - ``test_mos_pmos.py``, strict expected failure
   * - M6
     - found here: the TA and TB tracks of the MIM array couple to each other
       (2.82 fF on SKY130, 1.46 fF on SG13G2 with the shield of M1), a path that
       bypasses the ratio in the amplifier
     - medium
     - none yet; the B shield between the tracks lowered it from 4.50 fF and 2.30 fF
     - extracted netlists of the ``match_*`` runs on commit 97e34f0
   * - M7
     - found here: the B shield of M1 raises each top plate's capacitance to B
       about fivefold (SKY130 TA 4.6 fF to 23.4 fF, SG13G2 TA 5.6 fF to 32.0 fF);
       the caps deck holds both top plates at a virtual ground and does not see it,
       but at the amplifier's X node it lowers the feedback factor by a few percent
     - medium
     - none yet; to be held by the amplifier's gain and noise rows
     - extracted netlists of the ``match_*`` runs on commit 97e34f0; the figures
       before the shield are from a probe extraction of commit c6afe50

8 Cases of the amplifier schematic
==================================

The findings of the review of the amplifier items that bear on the SKY130
schematic and its design benches are listed in the following table. Figures
are from the ``ccia_sky130`` run of commit b4c33a6 (2026-12-25) on the
schematic, and from the crossing run of ``benches/sky130/ccia/crossings.toml``
on the same commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R20
     - a ``pfet_01v8`` pair needs its source above VDD
     - high
     - ``pfet_01v8_lvt`` pair 400 / 1, X and output common mode near 0.5 V
     - ``sat_margin`` row (least 90.0 mV, at ``ss_hot``)
   * - R21
     - folding sinks add about as much noise as the pair
     - high
     - sinks ``nfet_01v8`` 1 / 20, trims ``nfet_01v8_lvt`` 0.5 / 8 in strong inversion
     - ``noise_fold`` row (27.7 nV/√Hz at ``ss_hot``)
   * - R22, R23, R38
     - the Miller compensation alone cannot hold the unity-feedback ``RST`` loop
     - high
     - permanent Rz of 114 kΩ (3.5 / gm2) in series with Cc of 1.2 pF, no current cut
     - ``pm_rst`` row (51.5° to 59.8°)
   * - R24, R42
     - CH1 sized for the hot corner reads 44 to 52 nV/√Hz slow and cold
     - high
     - CH1 ``nfet_01v8_lvt`` 8 / 0.15 (369 Ω at ``tt``)
     - ``noise_fold_cold`` row (20.2 nV/√Hz at ``ss``, −40 °C, 1.62 V)
   * - R25
     - a least margin over every device is negative because of the switches
     - high
     - named list ``benches/sky130/ccia/saturated.txt``, switches and diodes left out
     - ``sat_margin`` row; ``test_ccia_op.py``
   * - R26, R39
     - a fold bound without the figure's own scatter flakes
     - medium
     - fold held at 31.1 nV/√Hz, the bound of a 0.1 s run
     - ``noise_fold`` row; the noise item tightens it to the CI length it chooses
   * - R27
     - the held 1 kHz noise is mostly 1/f and cannot check a thermal hand value
     - medium
     - hand value compared with ``vn_white_nv``
     - ``test_ccia_hand.py::test_white_noise_against_hand_value``
   * - R31
     - gate leakage through a 1 TΩ pseudo-resistor moves X unseen
     - medium
     - X printed by the ``op`` bench
     - ``op.vx_v`` (0.501 V to 0.510 V)
   * - R34
     - unchopped nMOS cascodes above CH2 leave about 25 µV of offset per mV
     - high
     - CH2 at the folded cascode's output, all first-stage devices chopped
     - ``ota`` schematic; offset row not built yet (``ccia_sky130:spec:offset``)
   * - R35
     - a CMFB of high gain rings after every chopper edge
     - medium
     - CMFB pairs ``pfet_01v8_lvt`` 1 / 8 in strong inversion, trims in parallel with the sinks
     - ``pm_cmfb`` row (57.9° to 66.3°); the chopped check waits for the transient benches
   * - R40
     - listed devices cannot be found after extraction
     - high
     - devices found by terminal nets in the flat netlist, worst finger taken
     - ``test_ccia_spice.py``, ``test_ccia_op.py``, ``test_ccia_hand.py`` (both lists on the
       drawn netlist)
   * - R43
     - the default ``gmin`` pulls X in ``.op``
     - medium
     - ``gmin=1e-15`` in ``[spice] options``; the ``RST`` switch body on X, so no junction
       at X reaches a rail
     - ``op.vx_v``; X read 0.31 V with the body on VSS in the SPICE sketch that preceded
       the schematics (2026-12-25)
   * - A1
     - found here: the DC loop through the pseudo-resistors has a second solution with
       X high, the pair off and both outputs at VDD
     - high
     - start-up device ``XMZ`` in series with the main sinks, gated by the CMFB
     - ``op`` bench at every corner reaches the working amplifier
   * - A2
     - found here: the output common mode misses its reference by more than 20 mV
       (+36.2 mV at ``ss_hot``, up to +42.5 mV at the crossings), because the CMFB's
       transconductance was cut for ``pm_cmfb``
     - medium
     - none yet
     - ``op.vocm_err_mv``
   * - A3
     - found here: at ``ff``, 125 °C, 1.62 V the amplifier sits at X near 0.36 V with the
       pair out of saturation, an equilibrium that a 300 µs transient kept on an earlier
       sizing (``sat_margin`` −69.6 mV, ``noise_fold`` 201.3 nV/√Hz)
     - high
     - none yet; listed in ``brief:crossings:ccia``
     - crossing run
   * - A4
     - found here: with pseudo-resistors of ``pfet_01v8`` 0.42 / 1 (more than 10^19 Ω at
       −40 °C) the ``.op`` at ``ff_cold`` stopped at a point that is not an equilibrium
       (X 1.19 V, outputs near 1.6 V, a transient moved away at once), so ``sat_margin``
       and the ``pm_*`` rows failed there
     - high
     - pseudo-resistors of ``pfet_01v8_lvt`` 0.42 / 20 (4 × 10^12 Ω at −40 °C,
       2.9 × 10^10 Ω at ``ss``, 125 °C)
     - ``ccia_sky130`` runs at ``ff_cold`` of commits 1cae35c (false point) and 7531401
       (working amplifier)
   * - A5
     - found here: THD at 1 Vpp fails hot (``RST`` switch junction from feedback node to
       body on X conducts) and at ``ss``, −40 °C, 1.62 V (CMFB tails leave saturation at
       peaks)
     - high
     - none yet
     - THD bench not written (``ccia_sky130:spec:thd``)
