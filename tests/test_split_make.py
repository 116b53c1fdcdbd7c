# ----------------------------------------------------------------------------
# test_split_make.py      make split: variables, refusals, locks, both kits
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys

import pytest

from shrubcell import kits, splits
from shrubcell import split as split_command

from conftest import ROOT

# Python spellings that a make user never typed
PYTHON_NAMES = re.compile(r"--\w|=True|=False|\b(wf|nf|l|islands|dummies|gate_ends|guard_ring|"
                          r"dogbone|name) = ")


def run(out, *words):
    return subprocess.run([sys.executable, "-m", "shrubcell.split", f"BUILD={out}", *words],
                          cwd=ROOT, capture_output=True, text=True)


def make(out, *words):
    """make split with a build folder whose install stamp is current."""
    out.mkdir(parents=True, exist_ok=True)
    (out / ".installed").touch()
    return subprocess.run(["make", "--no-print-directory", "split", f"BUILD={out}", *words],
                          cwd=ROOT, capture_output=True, text=True)


def drawn(out):
    return sorted(path.name for path in out.rglob("*.gds"))


# ----------------------------------------------------------------------------
# Refusals name the make variable
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("words, says", [
    ([], "make split needs WF and NF"),
    (["WF=2"], "make split needs WF and NF"),
    (["WF=2u", "NF=4"], "WF = '2u' is not a number"),
    (["WF=2", "NF=2.5"], "NF = 2.5 is not a whole number"),
    (["WF=2", "NF=4", "ISLANDS=two"], "ISLANDS = 'two' is not a number"),
    (["WF=2", "NF=4", "DUMMIES=-1"], "DUMMIES = -1 is negative"),
    (["WF=2", "NF=4", "KIT=nokit"], "KIT = 'nokit' is no kit"),
    (["WF=2", "NF=4", "RING=No"], "RING = 'No' must be yes or no"),
    (["WF=2", "NF=4", "DOGBONE=Yes"], "DOGBONE = 'Yes' must be yes or no"),
    (["WF=2", "NF=4", "DOGBONE=yes"], "kit sky130 draws no dog-bone islands, so DOGBONE=yes"),
    (["WF=2", "NF=4", "GATE_ENDS=three"], "GATE_ENDS = 'three' must be one or both"),
    (["WF=2", "NF=4", "NAME=a b"], "NAME = 'a b' is no cell name"),
    (["WF=2", "NF=4", "NAME=x;touch marker"], "NAME = 'x;touch marker' is no cell name"),
    (["WF=2", "NF=4", "NAME=_w2"], "NAME = '_w2' is no cell name"),
    (["WF=2", "NF=4", "NAME=2w"], "NAME = '2w' is no cell name"),
    (["WF=2", "NF=4", "NAME=w2n32"], "NAME = 'w2n32' is a sweep cell of sky130"),
    (["WF=0.415", "NF=1"], "(WF = 0.415 um over 1 islands) is below 0.42 um"),
    (["WF=2.002", "NF=4"], "WF = 2.002 um is off the 5 nm grid"),
    (["WF=2", "NF=4", "L=0.145"], "L = 0.145 um is below 0.15 um"),
    (["WF=2", "NF=0"], "NF = 0 is below 1 finger"),
    (["WF=2", "NF=4", "ISLANDS=3"], "WF / ISLANDS = 2 / 3"),
    (["KIT=sg13g2", "WF=1.5", "NF=6", "ISLANDS=6"], "draw it with DOGBONE=yes"),
    (["KIT=sg13g2", "WF=2", "NF=4", "DOGBONE=yes"], "leave DOGBONE out"),
    (["WF=2", "NF=4", "COLOUR=red"], "'COLOUR=red' is no variable of make split"),
    (["WF=2", "NF=4", "NF=5"], "NF is given twice"),
])
def test_refusal_names_the_make_variable(tmp_path, words, says):
    done = run(tmp_path / "build", *words)
    assert done.returncode == 1, done.stdout
    assert done.stderr.startswith("make split: ")
    assert says in done.stderr
    assert not PYTHON_NAMES.search(done.stderr), done.stderr
    assert drawn(tmp_path) == []


@pytest.mark.parametrize("build", ["a;b", "a b", "$(x)", "a'b"])
def test_build_folder_of_plain_characters(tmp_path, build):
    done = subprocess.run([sys.executable, "-m", "shrubcell.split", f"BUILD={build}", "WF=2",
                           "NF=4", "NAME=plain"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(ROOT)))
    assert done.returncode == 1 and "BUILD = " in done.stderr
    assert drawn(tmp_path) == []


def test_messages_translated_in_both_orders():
    assert split_command.for_make("wf = 2 um over nf = 3 and dogbone=True") == \
        "WF = 2 um over NF = 3 and DOGBONE=yes"
    assert split_command.for_make("dogbone=True then wf / islands = 2 / 3") == \
        "DOGBONE=yes then WF / ISLANDS = 2 / 3"
    # prose that only contains a parameter's word stays
    assert split_command.for_make("over 3 islands of wf") == "over 3 islands of wf"


# ----------------------------------------------------------------------------
# Through make: every variable one word, none expanded
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["x;touch marker", "$(shell touch marker)", "`touch marker`",
                                  "x' 'y"])
def test_make_passes_name_as_one_word(tmp_path, name):
    marker = ROOT / "marker"
    assert not marker.exists()
    done = make(tmp_path / "build", "WF=2", "NF=4", f"NAME={name}")
    assert not marker.exists(), "a make variable reached the shell"
    assert done.returncode != 0
    assert f"NAME = {name!r} is no cell name" in done.stderr, done.stderr
    assert drawn(tmp_path) == []


@pytest.mark.parametrize("words, says", [
    (["KIT=$(shell touch marker)"], "KIT = '$(shell touch marker)' must be one of"),
    (["KIT=nokit"], "KIT = 'nokit' must be one of"),
    (["RING=No"], "RING = 'No' must be yes or no"),
])
def test_make_refuses_before_drawing(tmp_path, words, says):
    done = make(tmp_path / "build", "WF=2", "NF=4", *words)
    assert not (ROOT / "marker").exists()
    assert done.returncode != 0 and says in done.stderr, done.stderr
    assert drawn(tmp_path) == []


# ----------------------------------------------------------------------------
# One run of a name at a time
# ----------------------------------------------------------------------------

def test_second_run_of_a_name_refused(tmp_path):
    out = tmp_path / "build"
    with split_command.Lock(splits.folder(out, "sky130"), "held", "sky130"):
        done = run(out, "WF=2", "NF=4", "NAME=held")
        other = split_command.Lock(splits.folder(out, "sg13g2"), "held", "sg13g2")
        with other:
            pass
    assert done.returncode == 1
    assert f"split held of sky130 is being run by another make split (process {os.getpid()})" \
        in done.stderr
    assert drawn(tmp_path) == []
    with split_command.Lock(splits.folder(out, "sky130"), "held", "sky130"):
        pass


# ----------------------------------------------------------------------------
# Whole runs: one name on both kits, then a re-run
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def twins(tmp_path_factory):
    out = tmp_path_factory.mktemp("twins") / "build"
    runs = {kit: run(out, f"KIT={kit}", "WF=2", "NF=4", "NAME=twin") for kit in kits.KITS}
    return out, runs


@pytest.mark.parametrize("kit, model", [("sky130", "sky130_fd_pr__nfet_01v8"),
                                        ("sg13g2", "sg13_lv_nmos")])
def test_one_name_on_both_kits(twins, kit, model):
    out, runs = twins
    done = runs[kit]
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr
    extracted = out / kit / "split" / "extracted" / "twin.spice"
    text = extracted.read_text()
    assert model in text
    assert (out / "signoff" / f"split_{kit}_twin" / "report.json").is_file()
    assert f"SIGNOFF PARTIAL split_{kit}_twin" in done.stdout


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_study_table_at_every_corner(twins, kit):
    _, runs = twins
    stdout = runs[kit].stdout
    for corner in ("tt", "ss_hot", "ff_cold"):
        block = stdout.split(f"Study figures at {corner}\n", 1)
        assert len(block) == 2, stdout[-3000:]
        row = [line for line in block[1].splitlines() if line.startswith("twin")][0].split()
        assert len(row) == 14 and all(float(value) >= 0 for value in row[1:])


def test_rerun_says_it_replaces(twins):
    out, _ = twins
    done = run(out, "KIT=sky130", "WF=2", "NF=4", "NAME=twin")
    assert done.returncode == 0, done.stderr
    assert "split twin of sky130 was built before; this run replaces" in done.stdout
    assert "sky130_fd_pr__nfet_01v8" in (out / "sky130" / "split" / "extracted" /
                                         "twin.spice").read_text()
    assert "sg13_lv_nmos" in (out / "sg13g2" / "split" / "extracted" / "twin.spice").read_text()
