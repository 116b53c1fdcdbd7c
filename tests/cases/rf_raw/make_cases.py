#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_cases.py      Raw-file cases for the rf bench guards
# ----------------------------------------------------------------------------

import pathlib
import re
import shutil
import sys
import tempfile

# Import the package of this checkout, not an installed one, because the cases
# must come from the bench deck that is committed beside them
HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from shrubcell import netlist, network, sim    # noqa: E402
from shrubcell.study import rf_bench           # noqa: E402

CELL     = "rfcase"
VDD_V    = 1.8
TEMP_C   = 27
PER_DEC  = 1
RAW      = ("dc.raw", "gd0.raw", "ac_gate.raw", "ac_drain.raw", "noise.raw")
PRINTED  = ("vgs_bias_v", "vth_v", "model_gate_s")


# ----------------------------------------------------------------------------
# Doctoring
# ----------------------------------------------------------------------------

def _edit(path, old, new):
    text = path.read_text()
    if text.count(old) != 1:
        raise SystemExit(f"{path}: {old!r} does not occur exactly once")
    path.write_text(text.replace(old, new))


def frequency_mismatch(folder):
    """ac_drain.raw ends its sweep at twice the last frequency of ac_gate.raw."""
    path = folder / "ac_drain.raw"
    index, hz = re.findall(r"^ (\d+)\t([^,\n]+),", path.read_text(), re.MULTILINE)[-1]
    _edit(path, f"\n {index}\t{hz},", f"\n {index}\t{2 * float(hz):.15e},")


def noise_plot_type(folder):
    """noise.raw is named as the integrated noise plot of the same analysis."""
    _edit(folder / "noise.raw", "Plotname: Noise Spectral Density Curves\n",
          "Plotname: Integrated Noise\n")


def noise_points(folder):
    """noise.raw gains a second point at twice the frequency with the same densities."""
    path = folder / "noise.raw"
    _edit(path, "No. Points: 1\n", "No. Points: 2\n")
    text = path.read_text()
    first = text.split("Values:\n", 1)[1]
    hz = re.match(r" 0\t(\S+)\n", first).group(1)
    second = first.replace(f" 0\t{hz}\n", f" 1\t{2 * float(hz):.15e}\n", 1)
    path.write_text(text.rstrip("\n") + "\n\n" + second)


def noise_frequency(folder):
    """noise.raw holds its one point at twice the bench's frequency."""
    path = folder / "noise.raw"
    hz = re.search(r"Values:\n 0\t(\S+)\n", path.read_text()).group(1)
    _edit(path, f"Values:\n 0\t{hz}\n", f"Values:\n 0\t{2 * float(hz):.15e}\n")


CASES = {"control":            None,
         "frequency_mismatch": frequency_mismatch,
         "noise_plot_type":    noise_plot_type,
         "noise_points":       noise_points,
         "noise_frequency":    noise_frequency}


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def main(argv):
    if len(argv) != 1:
        raise SystemExit("usage: make_cases.py EXTRACTED_RFCASE_NETLIST")
    path = pathlib.Path(argv[0]).resolve()
    extracted = netlist.read(path, CELL)
    devices = network.channel_devices(extracted)
    scratch = pathlib.Path(tempfile.mkdtemp(prefix="rf_raw_"))
    header = scratch / "header_tt.spice"
    header.write_text(f".lib {sim.library('sky130')} tt\n.temp {TEMP_C}\n.param vdd={VDD_V}\n")

    # Bench deck with one AC point a decade and ASCII raw files
    rf_bench.AC_PER_DEC = PER_DEC
    text = rf_bench.deck(CELL, path, header, VDD_V, devices, extracted.ports)
    text = text.replace(".control\n", ".control\nset filetype=ascii\n", 1)
    printed = sim.run(text, scratch / "run", PRINTED)

    # One folder a case, each with every raw file
    for case, doctor in CASES.items():
        folder = HERE / case
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir()
        for name in RAW:
            shutil.copy(scratch / "run" / name, folder / name)
        (folder / "printed.txt").write_text(
            "".join(f"{name} = {printed[name]!r}\n" for name in PRINTED))
        if doctor:
            doctor(folder)
        print(f"wrote {folder}")

    shutil.rmtree(scratch)


if __name__ == "__main__":
    main(sys.argv[1:])
