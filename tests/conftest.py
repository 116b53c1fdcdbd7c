# ----------------------------------------------------------------------------
# conftest.py      Shared fixtures: kit table and a fresh sweep build
# ----------------------------------------------------------------------------

import pathlib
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
