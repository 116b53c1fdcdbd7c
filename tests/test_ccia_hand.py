# ----------------------------------------------------------------------------
# test_ccia_hand.py      ccia benches on the drawn netlist, hand values
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from shrubcell import sim
from shrubcell.ccia import bench, fold, spice

KT4      = 4 * 1.380649e-23 * 300.15
GAMMA    = 2 / 3
CIN      = 100          # Cu per side
CU_F     = 103e-15      # 7 x 7 um cap_mim_m3_1, area and fringe
WHITE_HZ = 1e6

# Hand values catch a factor of 2, not the second-order terms they leave out
RATIO_LOW, RATIO_HIGH = 0.7, 1.4

PAIR   = "m.xdut.xota.xm1.msky130_fd_pr__pfet_01v8_lvt"
SINK   = "m.xdut.xota.xms1.msky130_fd_pr__nfet_01v8"
TRIM   = "m.xdut.xota.xmr1.msky130_fd_pr__nfet_01v8_lvt"
TOP    = "m.xdut.xota.xmu1.msky130_fd_pr__pfet_01v8"
SWITCH = "m.xdut.xch1.xm1.msky130_fd_pr__nfet_01v8_lvt"

BENCH = """* ccia white noise against a hand value
.lib {library} tt
.include {netlist}
.option gmin=1e-15
.param vdd=1.8
xdut vinp vinn voutp voutn clk rst iref vdd 0 ccia
VDD  vdd  0    1.8
VCM  vcm  0    0.9
VIN  vinp vinn dc 0 ac 1
VREF vinn vcm  0
VRST rst  0    0
VCLK clk  0    1.8
IREF 0    iref 1u
CLP  voutp 0   2p
CLN  voutn 0   2p
.control
op
{prints}
noise v(voutp, voutn) vin dec 20 100 2meg
setplot noise1
wrdata {spectrum} inoise_spectrum
.endc
.end
"""


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    build = tmp_path_factory.mktemp("ccia_hand")
    result = subprocess.run([sys.executable, "-m", "shrubcell.schematics", "--kit", "sky130",
                             "--out", str(build)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return build / "design" / "sky130" / "ccia.spice"


def _echo(name, vector):
    return f"let {name} = {vector}\necho \"{name} = $&{name}\""


def test_white_noise_against_hand_value(netlist, tmp_path):
    probes = {"gm1": f"@{PAIR}[gm]", "gms": f"@{SINK}[gm]", "gmr": f"@{TRIM}[gm]",
              "gmt": f"@{TOP}[gm]", "cp": f"@{PAIR}[cgg]", "gsw": f"@{SWITCH}[gds]"}
    spectrum = tmp_path / "core_noise.txt"
    deck = BENCH.format(library=sim.library("sky130"), netlist=netlist, spectrum=spectrum,
                        prints="\n".join(_echo(name, vector) for name, vector in probes.items()))
    printed = sim.run(deck, tmp_path, list(probes))

    # pair, folding sinks and trims, top sources; CH1 on-resistance, one per side
    gm1 = printed["gm1"]
    load = printed["gms"] + printed["gmr"] + printed["gmt"]
    side = GAMMA * KT4 * (1 / gm1 + load / gm1 ** 2)
    divider = (CIN * CU_F + CU_F + printed["cp"]) / (CIN * CU_F)
    switches = 2 * KT4 / printed["gsw"]
    hand_nv = math.sqrt(2 * side * divider ** 2 + switches) * 1e9

    frequency, density = fold.read(spectrum)
    bench_nv = math.sqrt(fold.psd(frequency, density, WHITE_HZ)) * 1e9
    assert RATIO_LOW < bench_nv / hand_nv < RATIO_HIGH, (bench_nv, hand_nv, printed)


def test_supply_current_against_branch_sum(netlist, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {sim.library('sky130')} tt\n.option gmin=1e-15\n.temp 27\n"
                      ".param vdd=1.8\n")
    environ = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "op"), SIGNOFF_HEADER=str(header),
                   SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER="tt")
    result = subprocess.run([sys.executable, "-m", "shrubcell.ccia.op", "--vcm-net", "vcm"],
                            cwd=ROOT, env=environ, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    idd_ua = bench.printed(result.stdout, ["idd_op_ua"], "op")["idd_op_ua"]

    # every kit MOS with its drain or source on vdd, both clock phases
    flat = bench.flat_ccia(netlist)
    devices = [element for element in flat.elements
               if spice.kind(element.model) == "mos" and "vdd" in (element.nodes[0], element.nodes[2])]
    assert len(devices) > 10
    names = [f"i{index}" for index in range(len(devices))]
    prints = "\n".join(_echo(name, f"abs(@m.xdut.{element.name}.m{element.model}[id])")
                       for name, element in zip(names, devices))
    sums = []
    for clock in ("0", "1.8"):
        deck = BENCH.replace("VCLK clk  0    1.8", f"VCLK clk  0    {clock}")
        deck = deck.replace("noise v(voutp, voutn) vin dec 20 100 2meg\nsetplot noise1\n"
                            "wrdata {spectrum} inoise_spectrum\n", "")
        deck = deck.format(library=sim.library("sky130"), netlist=tmp_path / "flat.spice",
                           prints=prints)
        spice.write(flat, tmp_path / "flat.spice")
        printed = sim.run(deck, tmp_path / f"branches_{clock}", names)
        sums.append(sum(printed.values()) * 1e6 + 1.0)
    assert idd_ua == pytest.approx(max(sums), rel=0.01), (idd_ua, sums)


@pytest.mark.parametrize("listing", ["saturated.txt", "loop_break.txt"])
def test_committed_lists_find_every_device(netlist, listing):
    flat = bench.flat_ccia(netlist)
    found = spice.find(flat, spice.read_entries(bench.DECKS / listing))
    assert found and all(devices for _, devices in found)
