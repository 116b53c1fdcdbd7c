# ----------------------------------------------------------------------------
# test_ccia_fold.py      Chopper noise fold of held noise spectra
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from shrubcell import sim
from shrubcell.ccia import fold

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "ccia_fold"

FCHOP     = 40e3
HARMONICS = 99
WHITE     = 1e6
ARGS      = ["--fchop", "40e3", "--harmonics", "99", "--white", "1e6"]
NAMES     = ["vn_1k_held_nv", "vn_fchop_nv", "vn_white_nv", "vn_fold_nv"]

# Shelf deck, input noise 4kT (R1 + 20k (1 + (f / fp)^2))
BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
R1_OHM    = 10e3
SHELF_OHM = 20e3
POLE_HZ   = 1 / (2 * math.pi * R1_OHM * 15.9155e-12)


def write(path, frequency, density):
    """A spectrum as wrdata writes it."""
    path.write_text("".join(f" {f:.8e}  {d:.8e} \n" for f, d in zip(frequency, density)))
    return path


def grid(start=100.0, stop=1e7, points=201):
    return np.geomspace(start, stop, points)


def hand_fold(psd):
    """The fold summed term by term, in nV/sqrt(Hz)."""
    total, weights = 0.0, 0.0
    for k in range(1, HARMONICS + 1, 2):
        weight = 8 / (math.pi ** 2 * k ** 2)
        total += weight * psd(k * FCHOP)
        weights += weight
    total += psd(HARMONICS * FCHOP) * (1 - weights)
    return math.sqrt(total) * 1e9


def printed(text):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M)}


# ----------------------------------------------------------------------------
# Fold
# ----------------------------------------------------------------------------

def test_flat_spectrum_folds_to_its_own_level(tmp_path, capsys):
    # The tail makes the fold exact; without it the level is only 0.2 % low
    path = write(tmp_path / "flat.txt", grid(), np.full(201, 12e-9))
    assert fold.main(ARGS + [str(path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == NAMES
    for name in NAMES:
        assert figures[name] == pytest.approx(12.0, rel=1e-6), name


def test_one_over_f_folds_to_the_hand_sum(tmp_path):
    a = (20e-9) ** 2 * 1e3
    frequency = grid()
    figures = fold.figures(*fold.read(write(tmp_path / "flicker.txt", frequency,
                                            np.sqrt(a / frequency))), FCHOP, HARMONICS, WHITE)

    assert figures["vn_fold_nv"] == pytest.approx(hand_fold(lambda f: a / f), rel=1e-6)
    assert figures["vn_1k_held_nv"] == pytest.approx(20.0, rel=1e-6)
    assert figures["vn_fchop_nv"] == pytest.approx(20.0 / math.sqrt(40), rel=1e-6)
    assert figures["vn_white_nv"] == pytest.approx(20.0 / math.sqrt(1000), rel=1e-6)


# ----------------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start, stop, white", [
    (1e3, HARMONICS * FCHOP, WHITE),
    (100.0, 1e7, 1e7),
])
def test_spectrum_reaching_every_point_exactly_folds(tmp_path, start, stop, white):
    path = write(tmp_path / "edge.txt", grid(start, stop), np.full(201, 5e-9))
    figures = fold.figures(*fold.read(path), FCHOP, HARMONICS, white)
    assert figures["vn_fold_nv"] == pytest.approx(5.0, rel=1e-6)


@pytest.mark.parametrize("start, stop, white, missing", [
    (100.0, HARMONICS * FCHOP * (1 - 1e-6), WHITE, "3.96e+06 Hz (99 fchop)"),
    (1e3 * (1 + 1e-6), 1e7, WHITE, "1000 Hz (1 kHz)"),
    (100.0, 1e7, 1e7 * (1 + 1e-6), "1e+07 Hz (--white)"),
])
def test_spectrum_short_of_a_point_fails(tmp_path, capsys, start, stop, white, missing):
    path = write(tmp_path / "short.txt", grid(start, stop), np.full(201, 5e-9))
    code = fold.main(["--fchop", "40e3", "--harmonics", "99", "--white", repr(white), str(path)])
    out, err = capsys.readouterr()
    assert code == 1 and out == ""
    assert f"does not reach {missing}" in err and str(path) in err


# ----------------------------------------------------------------------------
# Malformed input
# ----------------------------------------------------------------------------

ROW = " 1.00000000e+02  1.28748072e-08 \n"
END = " 1.00000000e+07  1.28748072e-08 \n"

BAD = {
    "empty":         ("", "holds no spectrum"),
    "header":        (" frequency       inoise_spectrum\n" + ROW + END, "'frequency' is not a"),
    "blank line":    (ROW + "\n" + END, "line 2 is not a row"),
    "three fields":  (ROW + " 1.0e+07  1.2e-08  1.2e-08\n", "line 2 is not a row"),
    "two vectors":   (" 1.0e+02  1.2e-08  1.0e+02  1.2e-08\n", "line 1 holds 4 fields"),
    "garbled":       (ROW + " 1.0e+07  1.2874#072e-08\n", "'1.2874#072e-08' is not a number"),
    "equal":         (ROW + ROW + END, "line 2: frequency 1.00000000e+02 is not above the 100 Hz"),
    "decreasing":    (ROW + END + " 5.0e+06  1.2e-08\n", "line 3: frequency 5.0e+06 is not above"),
    "negative f":    (" -1.0e+02  1.2e-08\n" + END, "frequency -1.0e+02 is not a positive"),
    "zero f":        (" 0.0e+00  1.2e-08\n" + END, "frequency 0.0e+00 is not a positive"),
    "nan density":   (ROW + " 1.0e+07  nan\n", "density nan is not a positive finite"),
    "inf density":   (ROW + " 1.0e+07  inf\n", "density inf is not a positive finite"),
    "negative":      (ROW + " 1.0e+07  -1.2e-08\n", "density -1.2e-08 is not a positive finite"),
}


@pytest.mark.parametrize("case", BAD)
def test_malformed_spectrum_fails_without_figures(tmp_path, capsys, case):
    text, message = BAD[case]
    path = tmp_path / "core_noise.txt"
    path.write_text(text)
    assert fold.main(ARGS + [str(path)]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert str(path) in err and message in err


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert fold.main(ARGS) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert f"{tmp_path / 'core_noise.txt'}: cannot be read (No such file" in err


@pytest.mark.parametrize("argv, message", [
    (["--fchop", "40e3", "--harmonics", "98", "--white", "1e6", "x"], "'98' is not a positive"),
    (["--fchop", "40e3", "--harmonics", "0", "--white", "1e6", "x"], "'0' is not a positive odd"),
    (["--fchop", "0", "--harmonics", "99", "--white", "1e6", "x"], "'0' is not a positive freq"),
    (["--fchop", "40e3", "--harmonics", "99", "--white", "nan", "x"], "'nan' is not a positive"),
    (ARGS, "give FILE or set SIGNOFF_DIR"),
])
def test_bad_arguments_are_refused(capsys, monkeypatch, argv, message):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as exit_:
        fold.main(argv)
    out, err = capsys.readouterr()
    assert exit_.value.code == 2 and out == "" and message in err


# ----------------------------------------------------------------------------
# Second method: ngspice noise of a circuit known by hand
# ----------------------------------------------------------------------------

def test_ngspice_shelf_spectrum_folds_to_the_hand_value(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "shelf.cir", tmp_path)
    done = subprocess.run([ngspice, "-b", "shelf.cir"], cwd=tmp_path, capture_output=True,
                          text=True, env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and not sim.ERRORS.search(log), log

    # The command as signoff runs it, from the checkout root
    done = subprocess.run([sys.executable, "-m", "shrubcell.ccia.fold"] + ARGS, cwd=ROOT,
                          capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    figures = printed(done.stdout)

    def psd(f):
        return 4 * BOLTZMANN * KELVIN * (R1_OHM + SHELF_OHM * (1 + (f / POLE_HZ) ** 2))

    assert figures["vn_fold_nv"] == pytest.approx(hand_fold(psd), rel=0.01)
    for name, at in (("vn_1k_held_nv", 1e3), ("vn_fchop_nv", FCHOP), ("vn_white_nv", WHITE)):
        assert figures[name] == pytest.approx(math.sqrt(psd(at)) * 1e9, rel=0.01), name
