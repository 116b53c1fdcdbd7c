# ----------------------------------------------------------------------------
# test_checks_command.py      check-layout command: build folder, bad files
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from shrubcell import kits
from shrubcell.checks import CheckError, check_file, structure_path
from shrubcell.checks.__main__ import main

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent / "cases" / "layout"))
import sketch    # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
KITS = ("sky130", "sg13g2")


@pytest.fixture(params=KITS)
def kit(request):
    return kits.load(request.param)


def _structures(build, shift=0):
    """The three matched structures of both kits, drawn as small cases."""
    for name in KITS:
        kit = kits.load(name)
        drawings = {"cc_pair": sketch.rows(kit, sketch.PAIR, name="cc_pair"),
                    "cc_mirror": sketch.rows(kit, sketch.MIRROR, name="cc_mirror"),
                    "mim_array": sketch.mim_array(kit, shift)}
        for cell, drawing in drawings.items():
            path = structure_path(build, name, cell)
            path.parent.mkdir(parents=True, exist_ok=True)
            drawing.write(path)


# ----------------------------------------------------------------------------
# Build folder
# ----------------------------------------------------------------------------

def test_build_passes(tmp_path, capsys):
    _structures(tmp_path)
    assert main(["--build", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    checks = [line for line in out if not line.startswith("  ")]
    assert len(checks) == 2 * 3 * 3 + 1
    assert checks[0] == "guard_ring sky130 cc_pair: pass, 2 rows in a closed p-tap ring on net B"
    assert ("guard_ring sg13g2 mim_array: pass, no MOS diffusion; 16 MIM units in a closed "
            "p-tap ring on net B; 12 of the 16 MIM units are dummies") in checks
    assert "dummies sg13g2 mim_array: pass, no MOS gate, so no row to end in dummies" in checks
    assert out[-1] == "check-layout: 0 violation(s)"


def test_build_with_centroid_off_fails(tmp_path, capsys):
    _structures(tmp_path, shift=10)
    assert main(["--build", str(tmp_path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert [line[:40] for line in out if line.startswith("VIOLATION")] == [
        "VIOLATION centroid sky130 mim_array: gro", "VIOLATION centroid sg13g2 mim_array: gro"]
    assert out[-1] == "check-layout: 2 violation(s)"


def test_build_missing_structure_fails(tmp_path, capsys):
    _structures(tmp_path)
    missing = structure_path(tmp_path, "sg13g2", "cc_mirror")
    missing.unlink()
    assert main(["--build", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"check-layout: sg13g2 cc_mirror: GDS {missing} is missing\n"
    assert captured.out.splitlines()[-1] == ("check-layout: 0 violation(s), "
                                             "1 GDS file(s) not checked")
    assert "sg13g2 cc_mirror" not in captured.out


def test_empty_build_folder_fails_every_file(tmp_path, capsys):
    assert main(["--build", str(tmp_path / "none")]) == 1
    captured = capsys.readouterr()
    assert len(captured.err.splitlines()) == 6
    assert captured.out == "check-layout: 0 violation(s), 6 GDS file(s) not checked\n"


def test_build_without_kit_fails(tmp_path, capsys, monkeypatch):
    _structures(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_pdk"))
    assert main(["--build", str(tmp_path)]) == 1
    errors = capsys.readouterr().err.splitlines()
    assert len(errors) == 6
    assert errors[0].endswith("cc_pair.gds is not checked: PDK_ROOT is not set to a folder "
                              f"(it is '{tmp_path / 'no_pdk'}')")


# ----------------------------------------------------------------------------
# Missing, garbled and truncated files
# ----------------------------------------------------------------------------

def test_missing_gds(tmp_path, kit):
    with pytest.raises(CheckError, match="is missing"):
        check_file(tmp_path / "none.gds", kit)


@pytest.mark.parametrize("content, reason", [
    (b"", "is empty"),
    (b"not a layout at all", "starts with bytes 6e 6f 74 20"),
    (b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8, "cannot be read")])
def test_garbled_gds(tmp_path, kit, content, reason):
    path = tmp_path / "garbled.gds"
    path.write_bytes(content)
    with pytest.raises(CheckError, match=reason):
        check_file(path, kit)


def test_truncated_gds(tmp_path, kit):
    path = sketch.rows(kit, sketch.PAIR).write(tmp_path / "whole.gds")
    cut = tmp_path / "cut.gds"
    cut.write_bytes(path.read_bytes()[:400])
    with pytest.raises(CheckError, match="cannot be read"):
        check_file(cut, kit)


def test_command_garbled_gds_fails_without_traceback(tmp_path):
    good = sketch.rows(kits.load("sky130"), sketch.PAIR).write(tmp_path / "good.gds")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff\xfe garbled" * 10)
    done = subprocess.run([sys.executable, "-m", "shrubcell.checks", "--kit", "sky130",
                           str(bad), str(good), str(tmp_path / "gone.gds")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "Traceback" not in done.stderr + done.stdout
    errors = done.stderr.splitlines()
    assert len(errors) == 2
    assert errors[0].startswith(f"check-layout: sky130 {bad}: GDS {bad} cannot be read: ")
    assert errors[1] == f"check-layout: sky130 {tmp_path / 'gone.gds'}: GDS " \
                        f"{tmp_path / 'gone.gds'} is missing"
    assert done.stdout.splitlines()[0] == ("guard_ring sky130 case: pass, 2 rows in a closed "
                                           "p-tap ring on net B")
    assert done.stdout.splitlines()[-1] == ("check-layout: 0 violation(s), "
                                            "2 GDS file(s) not checked")


def test_unknown_kit_refused(tmp_path, capsys):
    path = sketch.rows(kits.load("sky130"), sketch.PAIR).write(tmp_path / "good.gds")
    assert main(["--kit", "nokit", str(path)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_violations_counted_and_exit_one(tmp_path, capsys, kit):
    path = sketch.rows(kit, sketch.PAIR, ring_gap=5).write(tmp_path / "gap.gds")
    assert main(["--kit", kit.name, str(path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert sum(line.startswith(f"VIOLATION guard_ring {kit.name} case:") for line in out) == 2
    assert out[-1] == "check-layout: 2 violation(s)"


def test_several_top_cells_take_the_named_one(tmp_path, kit):
    drawing = sketch.rows(kit, sketch.PAIR, name="cc_pair")
    drawing.layout.create_cell("stray")
    path = drawing.write(tmp_path / "cc_pair.gds")
    assert [r.passed for r in check_file(path, kit)] == [True, True, True]
    other = drawing.write(tmp_path / "other.gds")
    with pytest.raises(CheckError, match="has 2 top cells"):
        check_file(other, kit)
