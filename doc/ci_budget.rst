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

In the whole run ``mos_sg13g2`` reports 20 s for DRC, 9 s for LVS, 10 s for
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
fail their DRC by design; they were not timed. ``make split WF=3 NF=20`` took
7.2 s on commit 497b0bc, 2026-12-25, on the whole machine (8 cores), with the
package already installed. ``make study`` took 49.4 s on two cores in the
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
