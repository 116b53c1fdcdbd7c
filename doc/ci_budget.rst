.. ---------------------------------------------------------------------------
.. ci_budget.rst      Measured CI run times on two cores
.. ---------------------------------------------------------------------------

===========
CI budget
===========

1 Method
========

Each step was run once in a fresh clone of commit c86189a on 2026-12-25,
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
``bash .ci/run``, whole                    115.4 s      exit 0, verdict SIGNOFF OPEN through pending rows
``make all``                               8.5 s        eleven SKY130 cells, GDS, SPICE and figures
``make test``                              47.1 s       262 tests and one expected failure, 46.3 s
                                                        inside pytest
``signoff run signoff/mos_sky130.toml``    50.0 s       DRC, LVS and pex of eleven cells, ``rc``, and
                                                        the ``rg`` and ``rf`` benches of eleven cells
                                                        at three corners
========================================== ============ ===============================================

The single ``mos_sky130`` run reports 11 s for DRC, 8 s for LVS, 11 s for
pex and 49 s for the 66 bench runs; the checks overlap, so their sum exceeds
the wall time. The lock comparison of that run passed. Against the
architecture's budget of 8 minutes for ``mos_sky130`` and 3 minutes for
``make test``, the run takes 10 % and the tests 26 %. Earlier whole runs took
26.2 s (commit 15a7d0a, 2026-12-24, seven cells, 83 tests, no benches) and
31 s (commit a31d34d, 2026-12-25, eleven cells, 157 tests, no benches).

3 Not in CI
===========

``make attempts`` (the ``od8`` and ``od16`` attempts of the Multi-finger nMOS
primitive, section 6) runs outside CI and fails its DRC by design; it was
not timed. ``make split WF=3 NF=20`` took 7.2 s on commit 497b0bc,
2026-12-25, on the whole machine (8 cores), with the package already
installed. ``make study`` took 49.4 s on two cores in the clone of commit
c86189a; it is the ``mos_sky130`` run and the study table. The amplifier is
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
