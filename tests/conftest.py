# ----------------------------------------------------------------------------
# conftest.py      Shared fixtures: kit tables, builds, scratch sign-off
# ----------------------------------------------------------------------------

import json
import pathlib
import shutil
import subprocess
import sys

import pytest

from shrubcell import kits

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def sky130():
    return kits.load("sky130")


@pytest.fixture(scope="session")
def sg13g2():
    return kits.load("sg13g2")


SG13G2_TECH = ("ihp-sg13g2", "libs.tech", "klayout", "tech")


@pytest.fixture
def copied_kit(tmp_path, monkeypatch):
    """The SG13G2 layer file and rule files in a scratch PDK_ROOT; returns its tech folder."""
    source = kits.pdk_root()
    tech = tmp_path.joinpath(*SG13G2_TECH)
    (tech / "drc" / "rule_decks").mkdir(parents=True)
    shutil.copy(source.joinpath(*SG13G2_TECH, "sg13g2.lyp"), tech)
    for name in ("sg13g2_tech_default.json", "sg13g2_maximal.drc"):
        shutil.copy(source.joinpath(*SG13G2_TECH, "drc", "rule_decks", name),
                    tech / "drc" / "rule_decks")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return tech


def _build(tmp_path_factory, kit):
    out = tmp_path_factory.mktemp(f"build_{kit}")
    done = subprocess.run([sys.executable, "-m", "shrubcell.build", "--kit", kit,
                           "--out", str(out)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return out / kit


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    """Every SKY130 sweep cell, built from source by the build command."""
    return _build(tmp_path_factory, "sky130")


@pytest.fixture(scope="session")
def built_sg13g2(tmp_path_factory):
    """Every SG13G2 sweep cell, built from source by the build command."""
    return _build(tmp_path_factory, "sg13g2")


@pytest.fixture(scope="session")
def extract(tmp_path_factory):
    """Extracts drawn devices with `signoff extract` in a scratch project root,
    with parasitics "rc" as the sweep's configuration has them."""
    root = tmp_path_factory.mktemp("extract")
    (root / "signoff").mkdir()
    for kit in ("sky130", "sg13g2"):
        limits = f"signoff/mos_{kit}.limits.toml"
        (root / limits).write_text((ROOT / limits).read_text())
    count = [0]

    def run(*devices):
        count[0] += 1
        kit = devices[0].kit.name
        limits = f"signoff/mos_{kit}.limits.toml"
        names = [device.name for device in devices]
        for device in devices:
            device.write(root / "cells" / f"{device.name}.gds",
                         root / "cells" / f"{device.name}.spice")
        config = root / f"extract{count[0]}.toml"
        config.write_text(
            f'include = "{limits}"\nname = "extract{count[0]}"\n[library]\n'
            f"cells = {names!r}\n".replace("'", '"') +
            'layout = "cells/{cell}.gds"\nschematic = "cells/{cell}.spice"\n'
            'parasitics = "rc"\n')
        done = subprocess.run(["signoff", "extract", config.name, *names], cwd=root,
                              capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
        return {name: root / "build" / "extracted" / f"{name}.spice" for name in names}

    return run


# ----------------------------------------------------------------------------
# Scratch sign-off of drawn cells
# ----------------------------------------------------------------------------

SIGNOFF_KIT = {"sky130": ("sky130", 1.8), "sg13g2": ("ihp-sg13g2", 1.2)}


def scratch_config(root, kit, devices, name="probe"):
    """Views of `devices` under root/cells and a tt-only configuration of them
    with parasitics "c"; returns the configuration's file name."""
    signoff_kit, vdd = SIGNOFF_KIT[kit]
    names = []
    for device in devices:
        device.write(root / "cells" / f"{device.name}.gds", root / "cells" / f"{device.name}.spice")
        names.append(f'"{device.name}"')
    path = root / f"{name}.toml"
    path.write_text(
        f'kind = "analog"\nkit = "{signoff_kit}"\nname = "{name}"\n'
        f'[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = {vdd}\ntemp = 27\n'
        f'[library]\ncells = [{", ".join(names)}]\nlayout = "cells/{{cell}}.gds"\n'
        'schematic = "cells/{cell}.spice"\nparasitics = "c"\n')
    return path.name


def scratch_signoff(root, kit, devices, only):
    """signoff run --only `only` on the devices; the run and its report's checks."""
    config = scratch_config(root, kit, devices)
    done = subprocess.run(["signoff", "run", config, "--only", only, "--out", "out"], cwd=root,
                          capture_output=True, text=True, timeout=300)
    report = root / "out" / "report.json"
    checks = json.loads(report.read_text())["checks"] if report.is_file() else {}
    return done, checks
