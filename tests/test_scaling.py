# ----------------------------------------------------------------------------
# test_scaling.py      Sparse gate network solve against the dense one
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest
from scipy import sparse
from scipy.sparse import linalg

from shrubcell import StudyError, network, rg
from shrubcell.kits import sg13g2 as kit_sg13g2
from shrubcell.kits import sky130 as kit_sky130
from shrubcell.primitives.mos import MultiFinger
from shrubcell.sweep import LENGTH, cells

TABLES = {"sky130": kit_sky130, "sg13g2": kit_sg13g2}
CORNERS = {"sky130": ("typ", "high", "low"), "sg13g2": ("typ", "wcs", "bcs")}
SAME = 1e-9        # relative


def dense(resistors, port, terminals):
    """The solver as it stood before the sparse one: a full conductance matrix
    and numpy's dense solve."""
    terminals = list(terminals)
    if not terminals:
        raise StudyError("no terminal to inject current into")
    nodes = {port: 0}
    for a, b, _ in resistors:
        for node in (a, b):
            nodes.setdefault(node, len(nodes))
    for node in terminals:
        if node not in nodes and node != port:
            raise StudyError(f"terminal {node} is reached by no resistor from port {port}")
    size = len(nodes)
    conductance = np.zeros((size, size))
    for a, b, ohm in resistors:
        if not ohm > 0:
            raise StudyError(f"resistor {a}-{b} of {ohm} ohm")
        i, j = nodes[a], nodes[b]
        if i == j:
            continue
        g = 1.0 / ohm
        conductance[i, i] += g
        conductance[j, j] += g
        conductance[i, j] -= g
        conductance[j, i] -= g
    current = np.zeros(size)
    for node in terminals:
        current[nodes[node]] += 1.0 / len(terminals)
    try:
        voltage = np.linalg.solve(conductance[1:, 1:], current[1:])
    except np.linalg.LinAlgError as error:
        raise StudyError(f"the network of port {port} is floating in part: {error}") from error
    voltage = np.concatenate(([0.0], voltage))
    return float(np.mean([voltage[nodes[node]] for node in terminals]))


def mesh(seed, size):
    """A connected random network: a spanning chain and as many random chords."""
    generator = np.random.default_rng(seed)
    names = ["port"] + [f"n{i}" for i in range(1, size)]
    resistors = [(names[i - 1], names[i], float(generator.uniform(1e-3, 1e3)))
                 for i in range(1, size)]
    for _ in range(size):
        a, b = generator.integers(0, size, 2)
        resistors.append((names[a], names[b], float(generator.uniform(1e-3, 1e3))))
    terminals = list(generator.choice(names, size // 3 + 1))
    return resistors, terminals


@pytest.fixture(params=["dense", "sparse"])
def solver(request, monkeypatch):
    """Both solve paths: the dense one of small networks and the sparse one."""
    if request.param == "sparse":
        monkeypatch.setattr(network, "DENSE_NODES", 0)
    return request.param


def gate_network(device, table, res="typ"):
    access, chains, _ = rg._network(device, table.resistances(res))
    resistors = access + [r for chain, _ in chains for r in chain]
    terminals = [t for _, centres in chains for t in centres]
    return resistors, terminals


# ----------------------------------------------------------------------------
# Sparse against dense on small networks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", range(8))
def test_random_mesh_matches_dense(seed, solver):
    resistors, terminals = mesh(seed, 5 + 7 * seed)
    found = network.mean_resistance(resistors, "port", terminals)
    assert found == pytest.approx(dense(resistors, "port", terminals), rel=SAME)


def test_self_loop_and_parallel_pair_match_dense(solver):
    resistors = [("port", "a", 10.0), ("a", "a", 3.0), ("a", "b", 20.0), ("a", "b", 20.0),
                 ("b", "port", 40.0)]
    found = network.mean_resistance(resistors, "port", ["port", "a", "b"])
    assert found == pytest.approx(dense(resistors, "port", ["port", "a", "b"]), rel=SAME)


def test_port_as_only_terminal_reads_zero(solver):
    assert network.mean_resistance([], "port", ["port"]) == dense([], "port", ["port"]) == 0.0


@pytest.mark.parametrize("kit, options", [
    ("sky130", dict(wf=2, nf=1)),
    ("sky130", dict(wf=2, nf=8, gate_ends="both")),
    ("sky130", dict(wf=2, nf=6, islands=4)),
    ("sg13g2", dict(wf=2, nf=8)),
    ("sg13g2", dict(wf=2, nf=4, gate_ends="both")),
    ("sg13g2", dict(wf=2, nf=4, islands=8, dogbone=True)),
])
def test_gate_network_matches_dense(kit, options, solver):
    device = MultiFinger(kit, "n", l=LENGTH[kit], name="dense", **options)
    resistors, terminals = gate_network(device, TABLES[kit])
    found = network.mean_resistance(resistors, rg.PORT, terminals)
    assert found == pytest.approx(dense(resistors, rg.PORT, terminals), rel=SAME)


# ----------------------------------------------------------------------------
# Refusals, the same as the dense solve's
# ----------------------------------------------------------------------------

def refusal(solve, resistors, terminals):
    with pytest.raises(StudyError) as caught:
        solve(resistors, "port", terminals)
    return str(caught.value)


@pytest.mark.parametrize("resistors, terminals", [
    ([("port", "a", 10.0), ("b", "c", 5.0)], ["a", "b"]),
    ([("port", "a", 10.0), ("b", "c", 5.0)], ["a"]),
    ([("port", "a", 10.0), ("a", "a", 5.0), ("b", "b", 5.0)], ["a"]),
])
def test_floating_network_refused_as_before(resistors, terminals, solver):
    prefix = "the network of port port is floating in part: "
    assert refusal(dense, resistors, terminals).startswith(prefix)
    assert refusal(network.mean_resistance, resistors, terminals).startswith(prefix)


@pytest.mark.parametrize("ohm", [0.0, -5.0, -0.0, math.nan])
def test_bad_resistor_refused_as_before(ohm, solver):
    resistors = [("port", "a", 10.0), ("a", "b", ohm), ("b", "port", 10.0)]
    message = refusal(dense, resistors, ["a", "b"])
    assert refusal(network.mean_resistance, resistors, ["a", "b"]) == message
    assert "ohm" in message


@pytest.mark.parametrize("resistors, terminals", [
    ([("port", "a", 10.0)], ["a", "b"]),
    ([("port", "a", 10.0)], []),
    ([("port", "a", 10.0), ("a", "a", 0.0)], ["a"]),
])
def test_other_refusals_as_before(resistors, terminals, solver):
    message = refusal(dense, resistors, terminals)
    assert refusal(network.mean_resistance, resistors, terminals) == message


# ----------------------------------------------------------------------------
# Sweep figures of the dense solve at commit 92618c8, (est, layout) in ohm
# ----------------------------------------------------------------------------

BEFORE = {
    ("sky130", "w2n32", "typ"):       (16.81069353137493,   13.46347130919099),
    ("sky130", "w2n32", "high"):      (16.81069353137493,   17.887220329390978),
    ("sky130", "w2n32", "low"):       (16.81069353137493,   9.49434249571605),
    ("sky130", "w1n64", "typ"):       (6.576659073731211,   5.739853518228591),
    ("sky130", "w1n64", "high"):      (6.576659073731211,   7.77036644887059),
    ("sky130", "w1n64", "low"):       (6.576659073731211,   3.8820203722326623),
    ("sky130", "w05n128", "typ"):     (4.113694685515739,   3.9044932966268497),
    ("sky130", "w05n128", "high"):    (4.113694685515739,   5.084157272191087),
    ("sky130", "w05n128", "low"):     (4.113694685515739,   2.798691273577975),
    ("sky130", "od2", "typ"):         (14.97808936468776,   14.141283809190988),
    ("sky130", "od2", "high"):        (14.97808936468776,   18.67190782939098),
    ("sky130", "od2", "low"):         (14.97808936468776,   10.08777999571605),
    ("sky130", "od4", "typ"):         (16.0450164480134,    15.835815059190988),
    ("sky130", "od4", "high"):        (16.0450164480134,    20.633626579390977),
    ("sky130", "od4", "low"):         (16.0450164480134,    11.571373745716048),
    ("sky130", "w2n4_both", "typ"):   (69.22827156459103,   42.457809490712634),
    ("sky130", "w2n4_both", "high"):  (69.22827156459103,   60.20514948738361),
    ("sky130", "w2n4_both", "low"):   (69.22827156459103,   26.184640397599992),
    ("sky130", "w2n4_strip", "typ"):  (136.97172863178255,  110.19395085421078),
    ("sky130", "w2n4_strip", "high"): (136.97172863178255,  149.67057520506887),
    ("sky130", "w2n4_strip", "low"):  (136.97172863178255,  74.55464935296311),
    ("sky130", "w042n1", "typ"):      (320.47180459770095,  297.97847126436767),
    ("sky130", "w042n1", "high"):     (320.47180459770095,  433.2292758620692),
    ("sky130", "w042n1", "low"):      (320.47180459770095,  173.2646781609196),
    ("sky130", "w042n1_both", "typ"): (160.68146296810917,  138.1893692528735),
    ("sky130", "w042n1_both", "high"):(160.68146296810917,  204.11284626436802),
    ("sky130", "w042n1_both", "low"): (160.68146296810917,  77.16106465517244),
    ("sky130", "w2n1", "typ"):        (574.3251379310343,   467.2140268199232),
    ("sky130", "w2n1", "high"):       (574.3251379310343,   629.1492758620692),
    ("sky130", "w2n1", "low"):        (574.3251379310343,   321.4335670498085),
    ("sky130", "w2n1_both", "typ"):   (287.7726558041616,   180.66284147509572),
    ("sky130", "w2n1_both", "high"):  (287.7726558041616,   253.28376293103474),
    ("sky130", "w2n1_both", "low"):   (287.7726558041616,   114.34153687739467),
    ("sg13g2", "w2n32", "typ"):       (2.47810014190435,    1.9172027060070886),
    ("sg13g2", "w2n32", "wcs"):       (2.47810014190435,    2.2595620654896273),
    ("sg13g2", "w2n32", "bcs"):       (2.47810014190435,    1.5314387554428586),
    ("sg13g2", "w1n64", "typ"):       (1.021927882447598,   0.8817035234730285),
    ("sg13g2", "w1n64", "wcs"):       (1.021927882447598,   1.0594802368005358),
    ("sg13g2", "w1n64", "bcs"):       (1.021927882447598,   0.6824679460041984),
    ("sg13g2", "w05n128", "typ"):     (0.815517011588303,   0.7804609218447124),
    ("sg13g2", "w05n128", "wcs"):     (0.815517011588303,   0.9523028955815358),
    ("sg13g2", "w05n128", "bcs"):     (0.815517011588303,   0.5979195321202846),
    ("sg13g2", "od2", "typ"):         (2.145768411135464,   2.0055440521609347),
    ("sg13g2", "od2", "wcs"):         (2.145768411135464,   2.360271200105012),
    ("sg13g2", "od2", "bcs"):         (2.145768411135464,   1.6074123131351663),
    ("sg13g2", "od4", "typ"):         (2.261453507288973,   2.22639741754555),
    ("sg13g2", "od4", "wcs"):         (2.261453507288973,   2.6120440366434736),
    ("sg13g2", "od4", "bcs"):         (2.261453507288973,   1.7973462073659356),
    ("sg13g2", "od5", "typ"):         (2.3636770649812737,  2.34124116754555),
    ("sg13g2", "od5", "wcs"):         (2.3636770649812737,  2.742965911643474),
    ("sg13g2", "od5", "bcs"):         (2.3636770649812737,  1.8961118323659354),
    ("sg13g2", "od8", "typ"):         (2.897242292538017,   2.888478270102403),
    ("sg13g2", "od8", "wcs"):         (2.897242292538017,   3.3619844041169284),
    ("sg13g2", "od8", "bcs"):         (2.897242292538017,   2.376034364461959),
    ("sg13g2", "w2n4_both", "typ"):   (10.146292978915836,  5.693234089242512),
    ("sg13g2", "w2n4_both", "wcs"):   (10.146292978915836,  6.835191659945508),
    ("sg13g2", "w2n4_both", "bcs"):   (10.146292978915836,  4.347703867485736),
    ("sg13g2", "w2n4_strip", "typ"):  (19.16081539757382,   14.673635910394333),
    ("sg13g2", "w2n4_strip", "wcs"):  (19.16081539757382,   17.313250977125815),
    ("sg13g2", "w2n4_strip", "bcs"):  (19.16081539757382,   11.626887643154014),
    ("sg13g2", "w03n1", "typ"):       (36.808692307692304,  34.116384615384625),
    ("sg13g2", "w03n1", "wcs"):       (36.808692307692304,  41.792538461538456),
    ("sg13g2", "w03n1", "bcs"):       (36.808692307692304,  24.440230769230766),
    ("sg13g2", "w03n1_both", "typ"):  (18.800347054063902,  16.116725388143976),
    ("sg13g2", "w03n1_both", "wcs"):  (18.800347054063902,  19.858201437896973),
    ("sg13g2", "w03n1_both", "bcs"):  (18.800347054063902,  11.375249338390972),
    ("sg13g2", "w2n1", "typ"):        (82.57792307692308,   64.62920512820514),
    ("sg13g2", "w2n1", "wcs"):        (82.57792307692308,   76.57715384615383),
    ("sg13g2", "w2n1", "bcs"):        (82.57792307692308,   50.68125641025641),
    ("sg13g2", "w2n1_both", "typ"):   (41.83624852800388,   23.894868913196916),
    ("sg13g2", "w2n1_both", "wcs"):   (41.83624852800388,   28.73837058927312),
    ("sg13g2", "w2n1_both", "bcs"):   (41.83624852800388,   18.051367237120683),
}

SWEEP = {(kit, device.name): device for kit in TABLES for device in cells(kit)}


@pytest.mark.parametrize("kit, cell, res", sorted(BEFORE))
def test_sweep_figures_unchanged(kit, cell, res, solver):
    found = rg.estimate(SWEEP[kit, cell], res=res)
    est, layout = BEFORE[kit, cell, res]
    assert found.est_ohm == pytest.approx(est, rel=SAME, abs=0)
    assert found.layout_ohm == pytest.approx(layout, rel=SAME, abs=0)


def test_every_sweep_cell_and_corner_pinned():
    assert set(BEFORE) == {(kit, device.name, res) for kit in TABLES for device in cells(kit)
                           for res in CORNERS[kit]}


# ----------------------------------------------------------------------------
# System size and factor fill against finger count
# ----------------------------------------------------------------------------

# The sparse factor's work follows its nonzeros, so a count per finger that
# holds from 64 to 1024 fingers shows a linear solve without timing it. The
# factor is formed as network._solve_sparse forms it.
FINGERS = (64, 256, 1024)
DRIFT   = 1.10     # largest rise of a count per finger over the range


@pytest.mark.parametrize("kit, options", [
    ("sky130", {}),
    ("sky130", {"gate_ends": "both"}),
    ("sg13g2", {}),
    ("sg13g2", {"islands": 4}),
])
def test_system_grows_with_finger_count(kit, options):
    counts = []
    for nf in FINGERS:
        device = MultiFinger(kit, "n", 2, nf, LENGTH[kit], name="scaling", **options)
        resistors, terminals = gate_network(device, TABLES[kit])
        nodes, (rows, columns, values), _ = network.system(resistors, rg.PORT, terminals)
        size = len(nodes)
        conductance = sparse.csc_matrix((values, (rows, columns)), shape=(size, size))
        factor = linalg.splu(conductance[1:, 1:].tocsc())
        counts.append(np.array([size, conductance.nnz, factor.L.nnz + factor.U.nnz]) / nf)
    assert counts[-1][0] * FINGERS[-1] > network.DENSE_NODES
    assert np.all(counts[-1] <= DRIFT * counts[0])
    assert np.all(counts[1] <= DRIFT * counts[0])


def test_dense_solve_bounded_by_node_count(monkeypatch):
    sizes = []
    dense_solve = network._solve_dense

    def counted(size, entries, current):
        sizes.append(size)
        return dense_solve(size, entries, current)

    monkeypatch.setattr(network, "_solve_dense", counted)
    small = MultiFinger("sky130", "n", 2, 32, 0.15, name="small")
    large = MultiFinger("sky130", "n", 2, 512, 0.15, name="large")
    rg.estimate(small)
    assert len(sizes) == 2
    rg.estimate(large)
    assert len(sizes) == 2
    assert max(sizes) <= network.DENSE_NODES
