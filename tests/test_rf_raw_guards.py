# ----------------------------------------------------------------------------
# test_rf_raw_guards.py      rf bench raw-file guards on stored runs
# ----------------------------------------------------------------------------

import filecmp
import pathlib
import re
import shutil

import pytest

from shrubcell import StudyError, sim
from shrubcell.netlist import Device
from shrubcell.study import rf_bench

CASES   = pathlib.Path(__file__).resolve().parent / "cases" / "rf_raw"
RAW     = ("dc.raw", "gd0.raw", "ac_gate.raw", "ac_drain.raw", "noise.raw")
PRINTED = ("vgs_bias_v", "vth_v", "model_gate_s")

# Bench inputs of the stored runs; the resistances are stand-ins
VDD_V   = 1.8
TEMP_C  = 27.0
RG_OHM  = 50.0
RS_OHM  = 13.5

# Channel devices of the extracted rfcase, named as its noise vectors are
DEVICES = [Device(name, "D", "G", "S", "B", "sky130_fd_pr__nfet_01v8", {})
           for name in ("X0", "X1", "X3", "X7")]

# Doctored case, its one doctored file and the error it must raise
FAULTS = {
    "frequency_mismatch": ("ac_drain.raw", r"different frequencies in .*ac_gate\.raw and "
                                           r".*ac_drain\.raw"),
    "noise_plot_type":    ("noise.raw",    r"noise\.raw holds no noise spectrum"),
    "noise_points":       ("noise.raw",    r"noise\.raw has 2 points, not one"),
    "noise_frequency":    ("noise.raw",    r"noise\.raw is at 2e\+07 Hz, not at the bench's "
                                           r"1e\+07 Hz"),
}


def copy(tmp_path, case):
    """A copy of one stored run, so that no test writes into the cases."""
    folder = tmp_path / case
    shutil.copytree(CASES / case, folder)
    return folder


def read(folder):
    printed = sim.parse((folder / "printed.txt").read_text(), PRINTED)
    return rf_bench.read_run(folder, printed, DEVICES, VDD_V, TEMP_C, RG_OHM, RS_OHM)


# ----------------------------------------------------------------------------
# Stored runs
# ----------------------------------------------------------------------------

def test_every_case_holds_the_same_files():
    names = sorted(RAW + ("printed.txt",))
    for case in ("control", *FAULTS):
        assert sorted(path.name for path in (CASES / case).iterdir()) == names


@pytest.mark.parametrize("case", FAULTS)
def test_each_case_differs_from_control_in_one_file(case):
    doctored, _ = FAULTS[case]
    names = RAW + ("printed.txt",)
    same, differ, errors = filecmp.cmpfiles(CASES / "control", CASES / case, names,
                                            shallow=False)
    assert differ == [doctored]
    assert sorted(same) == sorted(set(names) - {doctored})
    assert errors == []


def test_control_case_is_accepted(tmp_path):
    figures = read(copy(tmp_path, "control"))
    assert set(rf_bench.FIGURES) <= set(figures)
    assert figures["vgs_v"] == pytest.approx(1.58)
    assert figures["gm_ms"] == pytest.approx(figures["gm_dc_ms"], rel=0.02)
    assert 0 < figures["cgd_ff"] < figures["cgg_ff"]
    assert figures["ft_sim_ghz"] > 0
    assert figures["vgs_at_vdd"] == 0.0
    assert figures["rg_layout_ohm"] == RG_OHM


# ----------------------------------------------------------------------------
# Guards
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("case", FAULTS)
def test_doctored_case_fails_at_its_guard(tmp_path, case):
    _, message = FAULTS[case]
    with pytest.raises(StudyError, match=message):
        read(copy(tmp_path, case))


@pytest.mark.parametrize("name", RAW)
def test_missing_raw_fails(tmp_path, name):
    folder = copy(tmp_path, "control")
    (folder / name).unlink()
    with pytest.raises(StudyError, match=f"wrote no .*{re.escape(name)}"):
        read(folder)


@pytest.mark.parametrize("name", RAW)
@pytest.mark.parametrize("part", ["header", "values"])
def test_cut_raw_fails(tmp_path, name, part):
    # A file cut short, as a run that is killed while writing leaves it
    folder = copy(tmp_path, "control")
    path = folder / name
    text = path.read_text()
    end = text.index("Values:") if part == "header" else text.rindex("\n\t") + 1
    path.write_text(text[:end])
    with pytest.raises(StudyError, match=f"{re.escape(name)} cannot be read"):
        read(folder)
