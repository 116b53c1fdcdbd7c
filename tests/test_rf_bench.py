# ----------------------------------------------------------------------------
# test_rf_bench.py      rf bench on an extracted four-finger device
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import numpy as np
import pytest

from shrubcell import StudyError, sim
from shrubcell.primitives.mos import MultiFinger
from shrubcell.study import rf_bench
from shrubcell.netlist import read

CELL = "rfcase"

# Stand-in for the layout gate resistance, since rfcase is no sweep cell
RG_OHM = 50.0

CHECK_DECK = """\
* {cell}: gm and Cgg by a second simulation at the bias of the bench
.include "{header}"
.include "{netlist}"
Xdut {nodes} {cell}
Vg g 0 pwl(0 {low} {start} {low} {stop} {high})
Vd d 0 dc 1.0
.control
dc Vg {low} {high} {step}
let gm_check = (i(vd)[0] - i(vd)[2]) / ({high} - {low})
print gm_check
tran 2p {end}
meas tran charge integ i(vg) from=0 to={end}
let cgg_check = -charge / ({high} - {low})
print cgg_check
.endc
.end
"""


def header(folder, corner="tt", temp=27, vdd=1.8):
    path = folder / f"header_{corner}.spice"
    path.write_text(f".lib {sim.library('sky130')} {corner}\n.temp {temp}\n.param vdd={vdd}\n")
    return path


def environment(netlist, head, folder, vdd="1.8", temp="27"):
    return {"SIGNOFF_NETLIST": str(netlist), "SIGNOFF_HEADER": str(head),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": vdd,
            "SIGNOFF_TEMP": temp, "SIGNOFF_RES": "typ"}


@pytest.fixture(scope="module")
def case(extract, tmp_path_factory):
    """rfcase extracted once, its header, and the bench's figures at tt."""
    netlist = extract(MultiFinger("sky130", "n", 2, 4, 0.15, name=CELL))[CELL]
    folder = tmp_path_factory.mktemp("rf")
    head = header(folder)
    with pytest.MonkeyPatch.context() as patch:
        for name, value in environment(netlist, head, folder / "run").items():
            patch.setenv(name, value)
        figures = rf_bench.bench(CELL, rg_ohm=RG_OHM)
    return netlist, head, folder, figures


# ----------------------------------------------------------------------------
# Figures against a second simulation
# ----------------------------------------------------------------------------

def test_every_figure_is_printed(case):
    *_, figures = case
    text = rf_bench.report(figures)
    got = sim.parse(text, rf_bench.FIGURES)
    assert set(got) == set(rf_bench.FIGURES)
    assert got["rg_layout_ohm"] == pytest.approx(RG_OHM)


def test_gm_and_cgg_by_second_simulation(case):
    netlist, head, folder, figures = case
    vgs = figures["vgs_v"]
    ports = {"D": "d", "G": "g", "S": "0", "B": "0"}
    order = read(netlist, CELL).ports
    deck = CHECK_DECK.format(cell=CELL, header=head, netlist=netlist,
                             nodes=" ".join(ports[p] for p in order),
                             low=vgs - 0.005, high=vgs + 0.005, step=0.005,
                             start="0.5n", stop="1.5n", end="3n")
    got = sim.run(deck, folder / "check", ["gm_check", "cgg_check"])
    assert figures["gm_ms"] == pytest.approx(got["gm_check"] * 1e3, rel=0.02)
    assert figures["gm_ms"] == pytest.approx(figures["gm_dc_ms"], rel=0.02)
    assert figures["cgg_ff"] == pytest.approx(got["cgg_check"] * 1e15, rel=0.05)


def test_figures_hang_together(case):
    *_, figures = case
    assert 0 < figures["cgd_ff"] < figures["cgg_ff"]
    assert figures["ft_error_pct"] == pytest.approx(
        100 * abs(figures["ft_eq1_ghz"] - figures["ft_sim_ghz"]) / figures["ft_sim_ghz"])
    assert figures["rn_ohm"] == pytest.approx(
        RG_OHM + figures["gamma"] * figures["gd0_ms"] * 1e-3 / (figures["gm_ms"] * 1e-3) ** 2,
        rel=1e-6)
    assert 0 < figures["vgt_v"] < figures["vgs_v"] <= 1.8


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def test_bias_off_the_gm_peak_fails():
    vgs = np.linspace(0, 1.8, 181)
    id_a = -((vgs - 1.2) ** 3) / 3 + vgs
    assert rf_bench.bias_gm(vgs, id_a, 1.2) == pytest.approx(1.0, rel=1e-3)
    # gm is 1 - (0.03)^2 = 0.9991 S, within 0.1 % of the peak
    assert rf_bench.bias_gm(vgs, id_a, 1.23) > 0.999
    with pytest.raises(StudyError, match="gm peaks"):
        rf_bench.bias_gm(vgs, id_a, 1.24)


def test_missing_raw_or_trace_fails(case, tmp_path):
    *_, folder, _ = case
    with pytest.raises(StudyError, match="wrote no"):
        rf_bench.Raw(tmp_path, "dc.raw")
    with pytest.raises(StudyError, match="no trace"):
        rf_bench.Raw(folder / "run" / "rf", "gd0.raw").wave("i(nokit)")


def test_ports_and_models_are_checked(tmp_path):
    head = tmp_path / "header.spice"
    head.write_text("* unused\n")
    netlist = tmp_path / "other.spice"
    for ports, model, message in (("D G S X", "sky130_fd_pr__nfet_01v8", "not D G S B"),
                                  ("D G S B", "nokit_nfet", "cannot reach inside")):
        netlist.write_text(f".subckt {CELL} {ports}\n"
                           f"X0 D G S__a {ports.split()[-1]} {model} w=2 l=0.15\n"
                           "R0 S S__a 1.0\n.ends\n")
        with pytest.raises(StudyError, match=message):
            rf_bench.bench(CELL, RG_OHM, environment(netlist, head, tmp_path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        rf_bench.bench(CELL, RG_OHM, environment(tmp_path / "none.spice",
                                                 tmp_path / "h.spice", tmp_path))


def test_no_unity_crossing_fails(case, tmp_path, monkeypatch):
    netlist, head, *_ = case
    monkeypatch.setattr(rf_bench, "AC_STOP_HZ", 1e9)
    with pytest.raises(StudyError, match="above the sweep"):
        rf_bench.bench(CELL, RG_OHM, environment(netlist, head, tmp_path))


def test_ngspice_error_fails(case, tmp_path):
    netlist, *_ = case
    head = tmp_path / "header.spice"
    head.write_text(f".include {tmp_path / 'nokit.lib'}\n.temp 27\n.param vdd=1.8\n")
    with pytest.raises(sim.SimError):
        rf_bench.bench(CELL, RG_OHM, environment(netlist, head, tmp_path))


def test_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(f".subckt {CELL} D G S B\nX0 D G S sky130_fd_pr__nfet_01v8 w=2 l=0.15\n"
                       ".ends\n")
    with pytest.raises(StudyError, match="four nodes"):
        rf_bench.bench(CELL, RG_OHM, environment(netlist, tmp_path / "h.spice", tmp_path))


def test_missing_header_fails(case, tmp_path):
    netlist, *_ = case
    with pytest.raises(StudyError, match="header file .* is missing"):
        rf_bench.bench(CELL, RG_OHM, environment(netlist, tmp_path / "none.spice", tmp_path))


def test_garbled_vdd_fails(case, tmp_path):
    netlist, head, *_ = case
    with pytest.raises(StudyError, match="SIGNOFF_VDD"):
        rf_bench.bench(CELL, RG_OHM, environment(netlist, head, tmp_path, vdd="1.8V"))
    with pytest.raises(StudyError, match="drain bias"):
        rf_bench.bench(CELL, RG_OHM, environment(netlist, head, tmp_path, vdd="1.0"))


def test_cell_outside_sweep_fails_in_command(case, tmp_path, monkeypatch, capsys):
    netlist, head, *_ = case
    for name, value in environment(netlist, head, tmp_path).items():
        monkeypatch.setenv(name, value)
    assert rf_bench.main([CELL]) == 1
    assert "no sweep cell" in capsys.readouterr().err


def test_missing_setting_fails_in_command(tmp_path):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "shrubcell.study.rf_bench", "w2n32"],
                          env=env, cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 1
    assert "SIGNOFF_NETLIST" in done.stderr
    assert done.stdout == ""


NOISE_DECK = """\
* {cell}: channel noise term by a second simulation on the drawn netlist
.include "{header}"
.include "{schematic}"
Xdut d g 0 0 {cell}
Vg g 0 dc {vgs} ac 1
Vd d 0 dc 1.0
Hsense sense 0 Vd 1
.control
op
let id_bias = -i(vd)
dc Vg {low} {high} 0.005
let gm_check = (i(vd)[0] - i(vd)[2]) / ({high} - {low})
print gm_check
noise v(sense) Vg lin 1 100G 100G 1
let sid_check = onoise_spectrum^2
print sid_check
.endc
.end
"""


def test_channel_noise_term_by_second_simulation(case):
    # gamma gd0 / gm^2 of equation (5) is the drain current noise referred to
    # the gate over 4kT; the drawn netlist has no series resistance, and at
    # 100 GHz flicker noise is below 1 % of it
    netlist, head, folder, figures = case
    vgs = figures["vgs_v"]
    device = MultiFinger("sky130", "n", 2, 4, 0.15, name=CELL)
    schematic = folder / f"{CELL}_drawn.spice"
    schematic.write_text(device.spice())
    deck = NOISE_DECK.format(cell=CELL, header=head, schematic=schematic, vgs=vgs,
                             low=vgs - 0.005, high=vgs + 0.005)
    got = sim.run(deck, folder / "noise_check", ["sid_check", "gm_check"])
    four_kt = 4 * 1.380649e-23 * 300.15
    hand = got["sid_check"] / (four_kt * got["gm_check"] ** 2)
    bench = figures["gamma"] * figures["gd0_ms"] * 1e-3 / (figures["gm_ms"] * 1e-3) ** 2
    assert bench == pytest.approx(hand, rel=0.1)
