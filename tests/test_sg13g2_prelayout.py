# ----------------------------------------------------------------------------
# test_sg13g2_prelayout.py      Schematic at both pre_layout settings, SG13G2
# ----------------------------------------------------------------------------

import importlib.util
import json
import pathlib

import pytest

from shrubcell import StudyError, sweep
from shrubcell.primitives.mos import MultiFinger

ROOT   = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "sg13g2" / "prelayout.py"
LIMITS = ROOT / "signoff" / "mos_sg13g2.limits.toml"
CELL   = "pre13case"
RG_OHM = 20.0                 # stand-in layout gate resistance

# Unity current-gain fT of repeated 2 / 0.13 um single-finger devices at tt,
# gate at VDD, at the kit default and at pre_layout=0
FINGER_FT_SIM_GHZ = {"default": 86.6, "zero": 116.1}

# Outer fringe of one finger side, CFRW x W (2e-16 F/m x 2 um)
FRINGE_FF = 0.4


def _load():
    spec = importlib.util.spec_from_file_location("prelayout", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


prelayout = _load()


@pytest.fixture(scope="module")
def small(tmp_path_factory):
    """Both forms of a 4-finger device at both settings, benched at tt."""
    device = MultiFinger("sg13g2", "n", 2, 4, 0.13, name=CELL)
    folder = tmp_path_factory.mktemp("prelayout")
    paths = prelayout.views(device, folder)
    setting = prelayout.corners(LIMITS, ["tt"])["tt"]
    return prelayout.measure(CELL, paths, folder, "tt", setting, RG_OHM)


def _run(folder, log=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    if log is not None:
        path = folder / "spec" / "rf_w2n32" / "tt" / "command.log"
        path.parent.mkdir(parents=True)
        path.write_text(log)
    return folder


# ----------------------------------------------------------------------------
# Netlists and corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("form", ["view", "fingers"])
def test_settings_differ_only_in_pre_layout(tmp_path, form):
    device = sweep.device("w2n32", "sg13g2")
    paths = prelayout.views(device, tmp_path)
    default = paths[form, "default"].read_text().splitlines()
    zero = paths[form, "zero"].read_text().splitlines()
    assert len(default) == len(zero)
    changed = [(a, b) for a, b in zip(default, zero) if a != b]
    assert len(changed) == (device.islands if form == "view" else device.devices)
    for a, b in changed:
        assert "pre_layout" not in a
        assert b == a + " pre_layout=0"


def test_view_is_the_primitive_s_own(tmp_path):
    device = sweep.device("w2n32", "sg13g2")
    paths = prelayout.views(device, tmp_path)
    assert paths["view", "default"].read_text() == device.spice()
    assert "XM0 D G S B sg13_lv_nmos w=64u l=0.13u ng=32 pre_layout=0" in \
        paths["view", "zero"].read_text()


def test_pre_layout_set_twice_fails():
    with pytest.raises(StudyError, match="already sets pre_layout"):
        prelayout.with_pre_layout("XM0 D G S B sg13_lv_nmos w=2u l=0.13u pre_layout=0\n", 0)
    with pytest.raises(StudyError, match="no sg13_lv_nmos line"):
        prelayout.with_pre_layout(".subckt a D G S B\n.ends a\n", 0)


def test_corners_from_the_limits_file():
    got = prelayout.corners(LIMITS)
    assert got["tt"] == {"process": "tt", "vdd": 1.2, "temp": 27.0, "res": "typ"}
    assert got["ss_hot"]["res"] == "wcs" and got["ff_cold"]["res"] == "bcs"


def test_missing_corner_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\n')
    with pytest.raises(StudyError, match="gives no temp"):
        prelayout.corners(limits, ["tt"])
    with pytest.raises(StudyError, match="has no corner ss_hot"):
        prelayout.corners(limits, ["ss_hot"])
    with pytest.raises(StudyError, match="is missing"):
        prelayout.corners(tmp_path / "none.toml")


# ----------------------------------------------------------------------------
# Bench at tt
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("form", ["view", "fingers"])
def test_pre_layout_zero_reads_higher_ft(small, form):
    default, zero = small[form, "default"], small[form, "zero"]
    assert zero["gm_ms"] == pytest.approx(default["gm_ms"], rel=1e-3)
    assert default["cgg_ff"] > 1.3 * zero["cgg_ff"]
    for name in ("ft_eq1_ghz", "ft_sim_ghz"):
        assert 1.3 < zero[name] / default[name] < 1.5


def test_repeated_fingers_read_the_known_ft(small):
    for key, ghz in FINGER_FT_SIM_GHZ.items():
        assert small["fingers", key]["ft_sim_ghz"] == pytest.approx(ghz, rel=0.01)


def test_forms_differ_by_the_outer_fringe(small):
    # the kit divides CFRW by ng, so one ng=4 line keeps the fringe of one finger
    for key in ("default", "zero"):
        view, fingers = small["view", key], small["fingers", key]
        assert fingers["cgg_ff"] - view["cgg_ff"] == pytest.approx(2 * 3 * FRINGE_FF, rel=0.05)
        assert fingers["cgd_ff"] - view["cgd_ff"] == pytest.approx(3 * FRINGE_FF, rel=0.05)


# ----------------------------------------------------------------------------
# Run folder and bench log
# ----------------------------------------------------------------------------

def test_named_run_folder_missing_fails(tmp_path):
    with pytest.raises(StudyError, match="run folder .* is missing"):
        prelayout.run_folder(tmp_path / "none")


def test_unfinished_run_fails(tmp_path):
    with pytest.raises(StudyError, match="report.json is missing"):
        prelayout.run_folder(tmp_path)


def test_default_run_folder_absent(tmp_path, monkeypatch):
    monkeypatch.setattr(prelayout, "RUN", tmp_path / "none")
    assert prelayout.run_folder() is None


def test_missing_log_fails(tmp_path):
    folder = _run(tmp_path / "run")
    with pytest.raises(StudyError, match="command.log is missing"):
        prelayout.extracted(folder, "tt")


@pytest.mark.parametrize("log, message", [
    ("ngspice: singular matrix\n", "holds no figure"),
    ("gm_ms = 53.7\ncgg_ff = 9x6.4\n", "holds no ft_eq1_ghz, ft_sim_ghz, cgg_ff, cgd_ff"),
])
def test_garbled_log_fails(tmp_path, log, message):
    folder = _run(tmp_path / "run", log)
    with pytest.raises(StudyError, match=message):
        prelayout.extracted(folder, "tt")


def test_script_refuses_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(prelayout, "OUT", tmp_path / "out")
    assert prelayout.main(["--run", str(tmp_path / "none"), "--corner", "tt"]) == 1
    assert "run folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_script_without_run_says_so(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(prelayout, "OUT", tmp_path / "out")
    monkeypatch.setattr(prelayout, "RUN", tmp_path / "none")
    assert prelayout.main(["--corner", "tt"]) == 0
    out = capsys.readouterr().out
    assert "extracted column is not printed" in out
    heading = [line for line in out.splitlines() if "fingers pre_layout=0" in line]
    assert heading and not heading[-1].rstrip().endswith("extracted")
    assert "extracted fT against" not in out
