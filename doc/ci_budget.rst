.. ---------------------------------------------------------------------------
.. ci_budget.rst      Measured CI run times on two cores
.. ---------------------------------------------------------------------------

===========
CI budget
===========

1 Method
========

Each step was run once in a fresh clone of commit 15a7d0a on 2026-12-24,
pinned to two cores with ``taskset -c 0,1`` and with an empty HOME. The
Python packages were already installed, so the pip steps only checked them.
Wall time is from ``date`` before and after the command. These are
benchmarks: no test checks a time, and CI is bounded only by its 60-minute
limit on 2 cores (design review, finding R11).

2 Results
=========

The measured times are given in the following table, for the steps as
``.ci/run`` calls them. The whole CI run came first; the steps after it were
run one by one with ``build/`` removed before ``make all``.

========================================== ============ ===============================================
Step                                       Wall time    Note
========================================== ============ ===============================================
``bash .ci/run``, whole                    26.2 s       exit 0, verdict SIGNOFF OPEN through pending rows
``make all``                               6.0 s        seven SKY130 cells, GDS and SPICE
``make test``                              12.1 s       83 tests, 4.5 s inside pytest
``signoff run signoff/mos_sky130.toml``    8.1 s        DRC, LVS and pex of seven cells, ``rc``
========================================== ============ ===============================================

The single ``mos_sky130`` run reports 7.4 s for DRC, 4.8 s for LVS and
6.5 s for pex; the checks overlap, so their sum exceeds the wall time.
Outside the workspace the run has no ``../shared/lock``, so its lock
comparison is not applicable there; in the workspace ``signoff lock`` passed
on the tree of the same commit.

3 Not in CI
===========

``make attempts`` (the ``od8`` and ``od16`` attempts of the Multi-finger nMOS
primitive, section 6) runs outside CI and fails its DRC by design; it was
not timed. The Rg and RF benches and the amplifier are not built, so the
budget of the architecture for them is not yet measured.
