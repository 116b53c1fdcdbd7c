.. ---------------------------------------------------------------------------
.. ci_budget.rst      Measured CI run times on two cores
.. ---------------------------------------------------------------------------

===========
CI budget
===========

1 Method
========

Each step was run once in a fresh clone of commit f7bfd83 on 2026-12-25,
with a copy of the locked folder beside it, pinned to two cores with
``taskset -c 0,1`` and with an empty HOME. The Python dependencies were
already installed, so pip only checked them, and ``make all`` installed the
package itself in editable form. Wall time is from ``date``
before and after the command. These are benchmarks: no test checks a time,
and CI is bounded only by its 60-minute limit on 2 cores (design review,
finding R11).

2 Results
=========

The measured times are given in the following table, for the steps as
``.ci/run`` calls them. The whole CI run came first; the steps after it were
run one by one with ``build/`` removed before ``make all``.

========================================== ============ ===============================================
Step                                       Wall time    Note
========================================== ============ ===============================================
``bash .ci/run``, whole                    190.3 s      exit 0, verdict SIGNOFF OPEN through pending rows
                                                        for both configurations
``make all``                               10.8 s       24 cells of both kits, GDS, SPICE and figures
``make test``                              91.8 s       424 tests and four expected failures; 61.5 s
                                                        inside pytest in the whole run
``signoff run signoff/mos_sg13g2.toml``    74.3 s       DRC, LVS and pex of thirteen cells, ``rc``, and
                                                        the ``rg`` and ``rf`` benches of thirteen cells
                                                        at three corners
``signoff run signoff/mos_sky130.toml``    51.8 s       the same for eleven SKY130 cells
========================================== ============ ===============================================

The whole run was repeated on commit 38dc84f on 2026-12-25 in a fresh clone
with an empty HOME, pinned with ``taskset -c 0,1``. It exited 0 in 258.5 s,
with 747 tests passed and four expected failures (132.1 s inside pytest), and
both configurations were SIGNOFF OPEN through pending rows only. Most of the
rise over the run of f7bfd83 lies in the tests, where the split tests run
three whole splits through signoff.

In the whole run of f7bfd83 ``mos_sg13g2`` reports 20 s for DRC, 9 s for LVS, 10 s for
pex and 66 s for the 78 bench runs, and ``mos_sky130`` 12 s, 9 s, 11 s and
52 s for its 66; the checks overlap, so their sum exceeds the wall time. The
lock comparison passed in both. Against the architecture's budget of 8
minutes for each ``mos_*`` configuration and 3 minutes for ``make test``, the
runs take 15 % and 11 % and the tests 51 %. Earlier whole runs took 26.2 s
(commit 15a7d0a, 2026-12-24, seven cells, 83 tests, no benches), 31 s
(commit a31d34d, 2026-12-25, eleven cells, 157 tests, no benches) and 115.4 s
(commit c86189a, 2026-12-25, SKY130 only with its benches, 262 tests).

3 Not in CI
===========

``make attempts`` and ``make attempts KIT=sg13g2`` (the ``od8`` and ``od16``
attempts of the Multi-finger nMOS primitive, section 6) run outside CI and
fail their DRC by design; they were not timed. ``make split WF=3 NF=20``, which
runs DRC, LVS, extraction and the ``rg`` and ``rf`` benches at three corners,
took 9.5 s, 12.3 s and 10.3 s on SKY130 and 16.2 s, 17.9 s and 17.8 s on
SG13G2 (``KIT=sg13g2``), three fresh runs of each kit on commit 38dc84f on
2026-12-25, pinned to two cores with ``taskset -c 0,1``, with the package
already installed. The medians are 10.3 s and 17.8 s. Before the benches were
added it took 7.2 s (SKY130, commit 497b0bc, on all 8 cores). ``make study`` took 49.4 s on two cores in the
clone of commit c86189a; it is the ``mos_sky130`` run and the study table.
``make study KIT=sg13g2`` took 57.7 s on two cores in the clone of commit
f7bfd83, after the steps of section 2. The amplifier is
not built, so the architecture's budget for it is not yet measured.

4 Drawing time against finger count
===================================

``benches/sky130/draw_scaling.py`` draws rows of 2 µm fingers, each in a
process of its own, and prints the time spent in ``draw()``. Both trees were
timed in one run on 2026-12-25, one after the other on one pinned core, with
the benchmark of commit a31d34d and the primitive of each commit on
PYTHONPATH. The results are given in the following table.

============ ============= ============= ============= ==================
Commit       nf = 512      nf = 2048     nf = 8192     8192 / 2048
============ ============= ============= ============= ==================
a5b49c6      0.41 s        2.98 s        42.66 s       14.32
a31d34d      0.11 s        0.49 s        1.90 s        3.91
============ ============= ============= ============= ==================

A ratio near 16 is the square of the finger ratio, and one near 4 is linear.
Before the change every source and drain strip asked the shape container for
its licon cuts, and the container sorted its tree again after each strip's
inserts. The cut arrays now return their own extent. Single timings of the
older tree ranged from 37.9 s to 73.2 s at 8192 fingers on the same day,
while the machine ran other jobs; the ratio stayed between 14 and 17.

5 Build time against finger count
=================================

A split is built by drawing the row, writing its GDS and SPICE views and
forming both gate resistance estimates. Up to commit 92618c8 the estimate
solved the gate network, about ten nodes a finger, with a dense conductance
matrix, and for every finger it scanned every licon column of the gate bar.
The solve grew with the cube of the finger count and the scan with its
square. At 512 fingers the older tree spent 8.6 s of a 9.1 s build in numpy's
dense solve (cProfile). From commit d53b813 a network of more than 2000 nodes
is solved with a sparse LU factor (scipy.sparse) and the licon columns near a
finger are found by bisection. Smaller networks are still solved dense,
because importing scipy.sparse takes about 0.3 s, longer than a dense solve
of 2000 nodes. Every sweep cell stays below that size, so its figures are
unchanged bit for bit.

``benches/sky130/build_scaling.py`` runs ``python3 -m shrubcell.build --wf 1
--nf N --name scalingN --out <scratch>`` in a process of its own for each
finger count, from a scratch folder with the tree under test on PYTHONPATH,
and takes the wall time of the whole process. Both trees were unpacked with
``git archive`` and timed with the benchmark of commit 93f2c12 in one session
on 2026-12-25 from 06:47 to 06:49 UTC, one after the other, pinned to one
core with ``taskset -c 7``. The results are given in the following table,
with the ratio to the count before.

======== ================= ======= ================= ======= ========
nf       92618c8           ratio   93f2c12           ratio   GDS
======== ================= ======= ================= ======= ========
256      2.17 s                    0.87 s                    0.3 MB
512      9.15 s            4.22    0.96 s            1.10    0.7 MB
1024     64.28 s           7.03    1.16 s            1.20    1.3 MB
2048     not run                   1.61 s            1.39    2.7 MB
4096     not run                   2.56 s            1.59    5.4 MB
8192     not run                   4.55 s            1.78    10.7 MB
16384    not run                   8.58 s            1.88    21.4 MB
======== ================= ======= ================= ======= ========

A ratio near 2 for a doubling is linear and one near 8 is cubic. The newer
tree approaches 2 from below, because every run carries a fixed start-up
time (interpreter, imports and kit tables).
The older tree was not run beyond 1024 fingers, as each doubling multiplied
its time by about eight.

The command ``python3 -m shrubcell.build --wf 1 --nf 100000 --out <scratch>``
took 59.5 s on commit 93f2c12 in the same session and on the same core, with
a peak resident size of 1.6 GB, and wrote a GDS of 130.4 MB. Timed step by
step in one process on the same code, ``draw()`` took 29.5 s, ``write()``
0.9 s and ``summary()`` with both estimates 24.2 s, against 4.8 s, 0.13 s
and 3.7 s at 16384 fingers.

6 One-cell build against Magic's generator
==========================================

Up to commit 92618c8 every sweep cell read the kit's layer file again, and
every gate resistance estimate read the Magic tech file again, so a one-cell
SKY130 build read the layer file 11 times and the tech file 22 times. From
commit 93f2c12 each kit file is read once per process.

``benches/sky130/build_vs_magic.py`` times ``python3 -m shrubcell.build
w2n32 --out <scratch>`` against the kit's own device generator drawing the
same device and writing its GDS. The Magic run is ``magic -dnull -noconsole
-rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
benches/sky130/magic_nfet.tcl`` (Magic 8.3.629). The script calls
``magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 32
guard 1``, which leaves the generator's other parameters at their defaults
(gate contacts at both ends, guard ring contacted on all four sides), and
then ``gds write``. Each tree is timed over ten pairs of whole-process runs,
and the order within a pair alternates from one pair to the next. Both trees
were run with the benchmark of commit 1670128 in one session on 2026-12-25
from 06:53:00 to 06:53:17 UTC, pinned to one core with ``taskset -c 7``,
each from ``git archive`` on PYTHONPATH. The medians are given in the
following table.

======== ================= ============= ==========================
Commit   shrubcell         Magic         shrubcell / Magic
======== ================= ============= ==========================
92618c8  0.420 s           0.494 s       0.85
1670128  0.353 s           0.494 s       0.71
======== ================= ============= ==========================

The one-cell build is 0.067 s faster by median. Earlier figures of 0.406 s
against 0.388 s (commit 08d22ed) and a ratio of 0.70 (commit a5b49c6) were
taken with a Magic run that is not kept in the repository, so they are not
compared with these.

7 Matched structures
====================

The whole CI run was repeated on commit 97e34f0 on 2026-12-25, in a fresh
clone with a copy of the locked folder beside it, an empty HOME and
``taskset -c 0,1``. It exited 0 in 527.5 s. The tests gave 1197 passed and
nine expected failures in 302.9 s inside pytest, of which the signoff runs
of the pMOS, pair, mirror and MIM tests are a new share. The tests alone now
exceed the architecture's 3 minutes for install, ``make all`` and ``make
test``, while the whole run stays within 15 % of its 60 minutes. ``match_sky130`` and
``match_sg13g2`` ended in ``SIGNOFF PASS`` and both ``mos_*`` configurations
in ``SIGNOFF OPEN`` through pending rows only.

The same whole run on commit 58235ec, which adds ``make check-layout`` to
CI and shares one scratch sign-off helper among the tests, exited 0 in
644.9 s with 351.1 s inside pytest. The cause of the 48 s more inside pytest
was not looked into.

Each ``match_*`` run was then timed alone three times on commit 97e34f0,
pinned to two cores, with ``build/`` from ``make all``. The medians are given
in the following table, against the architecture's budget of 3 minutes for
each.

================================== ============ =====================================================
Step                               Wall time    Note
================================== ============ =====================================================
``signoff run match_sky130.toml``  28.4 s       DRC, LVS and pex (``c``) of three cells, three decks
                                                at three corners and 30 samples at ``tt``, two faults
``signoff run match_sg13g2.toml``  32.9 s       the same on SG13G2
================================== ============ =====================================================

In the whole run ``match_sg13g2`` reports 16 s for DRC, 5 s for LVS, 5 s for
pex, 28 s for the benches and 3 s for the two faults; the checks overlap.

8 Amplifier design benches
==========================

The three design benches of ``ccia_sky130`` were timed once each at ``tt``
on one core (``taskset -c 5 signoff sim signoff/ccia_sky130.toml BENCH
--schematic --corner tt``) on the tree of commit 0e46825, 2026-12-25, with the
netlist of the drawn schematics in ``build/``. The times are given in the
following table.

================ ============ ================================================
Bench            Wall time    Note
================ ============ ================================================
``op``           3.4 s        two ``.op`` runs, one per clock phase
``loop``         3.5 s        six AC sweeps of 181 points in one ngspice run
``core_noise``   3.9 s        one ``.noise`` sweep from 100 Hz to 20 MHz
================ ============ ================================================

The whole ``signoff run signoff/ccia_sky130.toml`` runs them at three corners
and the fold once more at ``ss``, −40 °C.
