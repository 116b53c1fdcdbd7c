# ----------------------------------------------------------------------------
# test_sg13g2_rf.py      rf bench on an extracted SG13G2 four-finger device
# ----------------------------------------------------------------------------

import math

import pytest

from shrubcell import StudyError, sim
from shrubcell.primitives.mos import MultiFinger
from shrubcell.study import rf_bench
from shrubcell.netlist import Device, read

from test_rf_bench import CHECK_DECK, environment

CELL = "rf13case"
RG_OHM = 20.0                 # stand-in layout gate resistance
RINT = 1.3025e-11             # ohm m2, sg13g2_moslv_parm.lib, tt
WIDTH, LENGTH = 8e-6, 0.13e-6

NOISE_DECK = """\
* {cell}: drain noise referred to the gate by a second simulation on the drawn netlist
.include "{header}"
.include "{schematic}"
Xdut d g 0 0 {cell}
Vg g 0 dc {vgs} ac 1
Vd d 0 dc 1.0
Hsense sense 0 Vd 1
.control
dc Vg {low} {high} 0.005
let gm_check = (i(vd)[0] - i(vd)[2]) / ({high} - {low})
print gm_check
noise v(sense) Vg lin 1 10G 10G 1
let sid_check = onoise_spectrum^2
print sid_check
.endc
.end
"""


@pytest.fixture(scope="module")
def case(extract, tmp_path_factory):
    netlist = extract(MultiFinger("sg13g2", "n", 2, 4, 0.13, name=CELL))[CELL]
    folder = tmp_path_factory.mktemp("rf13")
    head = folder / "header_tt.spice"
    head.write_text(f"{sim.lib_line('sg13g2', 'tt')}\n.temp 27\n.param vdd=1.2\n")
    figures = rf_bench.bench(CELL, RG_OHM, environment(netlist, head, folder / "run", vdd="1.2"),
                             kit="sg13g2")
    return netlist, head, folder, figures


def test_every_figure_is_printed(case):
    *_, figures = case
    got = sim.parse(rf_bench.report(figures), rf_bench.FIGURES)
    assert set(got) == set(rf_bench.FIGURES)


def test_model_gate_resistance_by_hand(case):
    # PSP's series gate resistance RINT / (W L) of all fingers in parallel
    *_, figures = case
    assert figures["rg_model_ohm"] == pytest.approx(RINT / (WIDTH * LENGTH), rel=0.01)


def test_model_gate_resistance_enters_fmax_and_rn(case):
    *_, figures = case
    total = RG_OHM + figures["rg_model_ohm"]
    assert figures["rn_ohm"] == pytest.approx(
        total + figures["gamma"] * figures["gd0_ms"] * 1e-3 / (figures["gm_ms"] * 1e-3) ** 2,
        rel=1e-6)


def test_gm_and_cgg_by_second_simulation(case):
    netlist, head, folder, figures = case
    vgs = figures["vgs_v"]
    ports = {"D": "d", "G": "g", "S": "0", "B": "0"}
    deck = CHECK_DECK.format(cell=CELL, header=head, netlist=netlist,
                             nodes=" ".join(ports[p] for p in read(netlist, CELL).ports),
                             low=vgs - 0.005, high=vgs + 0.005, step=0.005,
                             start="0.5n", stop="1.5n", end="3n")
    got = sim.run(deck, folder / "check", ["gm_check", "cgg_check"], kit="sg13g2")
    assert figures["gm_ms"] == pytest.approx(got["gm_check"] * 1e3, rel=0.02)
    assert figures["cgg_ff"] == pytest.approx(got["cgg_check"] * 1e15, rel=0.05)


def test_channel_noise_by_second_simulation(case):
    # the drawn netlist has no wiring; what it adds to the channel's term is
    # the model's own gate resistance, and flicker at 10 GHz is below 1 %
    netlist, head, folder, figures = case
    vgs = figures["vgs_v"]
    device = MultiFinger("sg13g2", "n", 2, 4, 0.13, name=CELL)
    schematic = folder / f"{CELL}_drawn.spice"
    schematic.write_text(device.spice())
    deck = NOISE_DECK.format(cell=CELL, header=head, schematic=schematic, vgs=vgs,
                             low=vgs - 0.005, high=vgs + 0.005)
    got = sim.run(deck, folder / "noise_check", ["sid_check", "gm_check"], kit="sg13g2")
    four_kt = 4 * 1.380649e-23 * 300.15
    hand = got["sid_check"] / (four_kt * got["gm_check"] ** 2)
    bench = figures["gamma"] * figures["gd0_ms"] * 1e-3 / (figures["gm_ms"] * 1e-3) ** 2 + \
        figures["rg_model_ohm"]
    assert bench == pytest.approx(hand, rel=0.1)


# ----------------------------------------------------------------------------
# Kit tables of the bench
# ----------------------------------------------------------------------------

def _device(model="sg13_lv_nmos"):
    return Device("X3", "D", "G", "S", "B", model, {})


def test_inner_names():
    assert rf_bench._instance(_device(), "sg13g2") == "n.xdut.x3.nsg13_lv_nmos"
    assert rf_bench._noise_vectors(_device(), "sg13g2") == [
        "onoise_n.xdut.x3.nsg13_lv_nmos_idid", "onoise_n.xdut.x3.nsg13_lv_nmos_igig"]
    sky = _device("sky130_fd_pr__nfet_01v8")
    assert rf_bench._noise_vectors(sky, "sky130") == [
        "onoise.m.xdut.x3.msky130_fd_pr__nfet_01v8.id"]


@pytest.mark.parametrize("model, kit", [("sky130_fd_pr__nfet_01v8", "sg13g2"),
                                        ("sg13_lv_nmos", "sky130")])
def test_device_of_the_other_kit(model, kit):
    with pytest.raises(StudyError, match="cannot reach inside"):
        rf_bench._instance(_device(model), kit)


def test_unknown_kit():
    with pytest.raises(StudyError, match="nokit"):
        rf_bench._instance(_device(), "nokit")


@pytest.mark.parametrize("conductance", [0.0, -0.1, math.nan, math.inf])
def test_model_gate_must_be_positive(conductance):
    with pytest.raises(StudyError, match="not positive"):
        rf_bench._model_gate(conductance, "sg13g2")


def test_model_gate_absent_on_sky130():
    assert rf_bench._model_gate(0.0, "sky130") == 0.0
    with pytest.raises(StudyError, match="reported a model gate resistance"):
        rf_bench._model_gate(0.5, "sky130")


def test_model_gates_in_parallel():
    assert rf_bench._model_gate(0.5, "sg13g2") == 2.0
