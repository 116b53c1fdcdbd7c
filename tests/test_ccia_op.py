# ----------------------------------------------------------------------------
# test_ccia_op.py      ccia operating-point bench: reductions, output, command
# ----------------------------------------------------------------------------

import contextlib
import io
import pathlib
import re
import shutil

import pytest

from shrubcell import StudyError, sim
from shrubcell.ccia import bench, op, spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "ccia"

# Printed values of one phase, as op.probes asks for them
PRINTED = """\
voutp_v = 1.13418
voutn_v = 1.13
idd_a = 1.17465E-05
vcm_v = 0.9
xp_v = 1.01
xn_v = 1.03
vds_0 = 0.834005
vdsat_0 = 0.0829791
vds_1 = -0.834005
vdsat_1 = 0.0829791
"""


def margin(phase, label, vds, vdsat):
    return op.Margin(phase, label, f"x_{label}", vds, vdsat)


def phase(name, vout=(1.0, 1.0), vcm=0.9, x=(1.0, 1.0), idd=10e-6, margins=()):
    return op.Phase(name, *vout, vcm, *x, idd, tuple(margins))


def listed():
    device = spice.Element("xota_xm1", ["voutn", "xp", "xota_tail", "vss"],
                           "sky130_fd_pr__nfet_01v8", "", "here")
    swapped = spice.Element("xota_xm2", ["xota_tail", "xn", "voutp", "vss"],
                            "sky130_fd_pr__nfet_01v8", "", "here")
    return [("pair_p", device), ("pair_n", swapped)]


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

def test_least_margin_in_both_orders():
    small, large = margin("clk low", "a", 0.30, 0.20), margin("clk high", "b", 0.50, 0.10)
    assert op.least_margin([small, large]) is small
    assert op.least_margin([large, small]) is small


def test_least_margin_takes_magnitudes():
    # A device drawn with drain and source swapped reads a negative vds
    swapped, upright = margin("clk low", "a", -0.40, 0.10), margin("clk low", "b", 0.35, 0.10)
    assert op.least_margin([swapped, upright]) is upright
    assert swapped.margin_v == pytest.approx(0.30)


def test_least_margin_tie_keeps_the_first():
    first, second = margin("clk low", "a", 0.75, 0.25), margin("clk high", "b", 0.625, 0.125)
    assert first.margin_v == second.margin_v
    assert op.least_margin([first, second]) is first
    assert op.least_margin([second, first]) is second


def test_larger_magnitude_keeps_the_sign():
    assert op.larger_magnitude([0.002, -0.003]) == -0.003
    assert op.larger_magnitude([-0.003, 0.002]) == -0.003
    assert op.larger_magnitude([0.004, -0.003]) == 0.004
    assert op.larger_magnitude([-0.003, 0.004]) == 0.004
    assert op.larger_magnitude([0.003, -0.003]) == 0.003
    assert op.larger_magnitude([-0.003, 0.003]) == -0.003


def test_larger_in_both_orders():
    assert op.larger([1.2, 1.3]) == 1.3
    assert op.larger([1.3, 1.2]) == 1.3
    assert op.larger([1.3, 1.3]) == 1.3


@pytest.mark.parametrize("reduce", [op.least_margin, op.larger_magnitude, op.larger])
def test_reductions_of_nothing_fail(reduce):
    with pytest.raises(StudyError, match=r"^no "):
        reduce([])


def test_figures_over_both_phases():
    low = phase("clk low", vout=(1.00, 1.02), vcm=0.90, x=(1.0, 1.1), idd=11e-6,
                margins=[margin("clk low", "tail", 0.30, 0.07)])
    high = phase("clk high", vout=(0.70, 0.74), vcm=0.90, x=(0.9, 0.9), idd=13e-6,
                 margins=[margin("clk high", "pair", 0.25, 0.08)])
    comments, figures = op.figures([low, high])
    assert figures == pytest.approx({"sat_margin_mv": 170.0, "vocm_err_mv": -180.0,
                                     "vx_v": 1.05, "idd_op_ua": 14.0})
    assert comments == ["least margin: pair x_pair at clk high, |vds| 0.25 V, |vdsat| 0.08 V"]
    assert "=" not in comments[0]


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def test_printed_phase_is_read():
    result = op.read_phase(PRINTED, "clk high", listed(), "log")
    assert result.vocm_error == pytest.approx((1.13418 + 1.13) / 2 - 0.9)
    assert result.vx == pytest.approx(1.02)
    assert result.idd == pytest.approx(1.17465e-5)
    assert [m.margin_v for m in result.margins] == pytest.approx([0.8340050 - 0.0829791] * 2)
    assert [m.device for m in result.margins] == ["xota_xm1", "xota_xm2"]


@pytest.mark.parametrize("line, message", [
    ("vds_1 = -0.834005\n", r"log: no vds of xota_xm2 \(entry pair_n\) in the ngspice output"),
    ("vcm_v = 0.9\n", r"log: no common-mode reference in the ngspice output"),
    ("idd_a = 1.17465E-05\n", r"log: no VDD current in the ngspice output"),
])
def test_missing_value_fails(line, message):
    with pytest.raises(StudyError, match=message):
        op.read_phase(PRINTED.replace(line, ""), "clk high", listed(), "log")


@pytest.mark.parametrize("value", ["", "nan", "1.2.3", "-inf", "0.8 V"])
def test_garbled_value_fails(value):
    text = PRINTED.replace("vdsat_0 = 0.0829791", f"vdsat_0 = {value}")
    with pytest.raises(StudyError, match=r"log: ngspice printed vdsat of xota_xm1 \(entry "
                                         r"pair_p\) as .*, not a number"):
        op.read_phase(text, "clk high", listed(), "log")


def test_value_printed_twice_fails():
    with pytest.raises(StudyError, match=r"printed vds of xota_xm1 \(entry pair_p\) twice"):
        op.read_phase(PRINTED + "vds_0 = 0.8\n", "clk high", listed(), "log")


def test_probes_reach_the_bsim_instance():
    text = op.probes(listed(), {"vcm": "xbias_vcm", "xp": "xp", "xn": "xn"})
    assert "let vcm_v = v(xdut.xbias_vcm)" in text
    assert "let vdsat_1 = @m.xdut.xota_xm2.msky130_fd_pr__nfet_01v8[vdsat]" in text
    assert 'echo "vds_0 = $&vds_0"' in text


def test_devices_refuse_other_kinds_and_wrapped_models(tmp_path):
    cap = spice.Entry("c", "sky130_fd_pr__cap_mim_m3_1", ("a", "b"), "list:4")
    with pytest.raises(StudyError, match=r"list:4: entry 'c .*' is no MOS"):
        op.devices([(cap, [])])
    wrapped = spice.Entry("hv", "sky130_fd_pr__nfet_20v0", ("d", "g", "s"), "list:5")
    with pytest.raises(StudyError, match=r"list:5: the bench cannot reach the BSIM instance "
                                         r"inside sky130_fd_pr__nfet_20v0"):
        op.devices([(wrapped, [])])


# ----------------------------------------------------------------------------
# Deck template
# ----------------------------------------------------------------------------

def test_template_is_filled_completely():
    text = bench.fill(op.TEMPLATE, {"HEADER": "/h", "NETLIST": "/n", "CLK": "{vdd}",
                                    "PROBES": "print v(voutp)"})
    assert not re.search(r"@[A-Z]+@", text)
    assert "VCLK  clk   0     {vdd}" in text
    assert text.splitlines()[0].startswith("* ccia op")


def test_template_faults(tmp_path):
    with pytest.raises(StudyError, match=r"has a placeholder @PROBES@ that the bench does not"):
        bench.fill(op.TEMPLATE, {"HEADER": "/h", "NETLIST": "/n", "CLK": "0"})
    with pytest.raises(StudyError, match=r"has no placeholder @LOAD@"):
        bench.fill(op.TEMPLATE, {"LOAD": "2p"})
    with pytest.raises(StudyError, match=r"deck template .*absent\.sp is missing"):
        bench.fill(tmp_path / "absent.sp", {})


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def header(tmp_path, kit=True):
    path = tmp_path / "header.spice"
    lines = [sim.lib_line("sky130", "tt")] if kit else []
    path.write_text("\n".join(lines + [".option seed=1 gmin=1e-15", ".temp 27",
                                       ".param vdd=1.8", ""]))
    return path


def environment(monkeypatch, folder, header_path, netlist=CASES / "small_ccia.spice"):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    """One op run of the stand-in ccia: its folder, exit status and stdout."""
    folder = tmp_path_factory.mktemp("op")
    out = io.StringIO()
    with pytest.MonkeyPatch.context() as monkeypatch, contextlib.redirect_stdout(out):
        environment(monkeypatch, folder / "run", header(folder))
        status = op.main(["--devices", str(CASES / "saturated.txt"), "--vcm-net", "xbias_vcm"])
    return folder / "run", status, out.getvalue()


def log_values(folder):
    values = []
    for index in range(2):
        text = (folder / f"op_{index}" / "ngspice.log").read_text()
        values.append({name: float(value) for name, value in
                       re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)})
    return values


def test_stand_in_prints_every_figure(stand_in):
    folder, status, text = stand_in
    assert status == 0
    lines = text.splitlines()
    assert re.fullmatch(r"\* least margin: \w+ xota_\w+ at clk (low|high), .*", lines[0])
    assert [line.split(" = ")[0] for line in lines[1:]] == \
        ["sat_margin_mv", "vocm_err_mv", "vx_v", "idd_op_ua"]


def test_stand_in_figures_follow_the_logs(stand_in):
    folder, _, text = stand_in
    printed = dict(re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE))
    phases = log_values(folder)
    found = spice.find(spice.flatten(spice.read(folder / "ccia_flat.spice"), "ccia"),
                       spice.read_entries(CASES / "saturated.txt"))
    count = sum(len(devices) for _, devices in found)
    assert count == 6
    least = min(abs(p[f"vds_{i}"]) - abs(p[f"vdsat_{i}"]) for p in phases for i in range(count))
    vocm = [(p["voutp_v"] + p["voutn_v"]) / 2 - p["vcm_v"] for p in phases]
    assert float(printed["sat_margin_mv"]) == pytest.approx(least * 1e3, rel=1e-5)
    assert float(printed["vocm_err_mv"]) == pytest.approx(max(vocm, key=abs) * 1e3, rel=1e-5)
    assert float(printed["vx_v"]) == pytest.approx(
        max((p["xp_v"] + p["xn_v"]) / 2 for p in phases), rel=1e-5)
    assert float(printed["idd_op_ua"]) == pytest.approx(
        max(p["idd_a"] + 1e-6 for p in phases) * 1e6, rel=1e-5)


def test_stand_in_clock_phases_differ(stand_in):
    # CLK high adds the second tail leg of the stand-in, two unit devices
    low, high = log_values(stand_in[0])
    assert high["idd_a"] - low["idd_a"] == pytest.approx(1.8e-6, rel=0.1)


def test_entry_without_device_fails_before_any_run(tmp_path, monkeypatch, capsys):
    listed = tmp_path / "saturated.txt"
    shutil.copy(CASES / "saturated.txt", listed)
    with listed.open("a") as handle:
        handle.write("ghost      sky130_fd_pr__nfet_01v8        voutp        xp          vss\n")
    environment(monkeypatch, tmp_path / "run", header(tmp_path, kit=False))
    assert op.main(["--devices", str(listed), "--vcm-net", "xbias_vcm"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert re.search(r"ccia op at tt: .*saturated\.txt:\d+: entry 'ghost .*' matches no device",
                     err)
    assert not (tmp_path / "run" / "op_0").exists()


@pytest.mark.parametrize("option, net", [("--vcm-net", "bias_vcm"), ("--xp-net", "xq")])
def test_unknown_net_fails(tmp_path, monkeypatch, capsys, option, net):
    environment(monkeypatch, tmp_path / "run", header(tmp_path, kit=False))
    assert op.main(["--devices", str(CASES / "saturated.txt"), "--vcm-net", "xbias_vcm", option, net]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert f"ccia has no net {net}" in err


def test_ngspice_error_prints_no_figure(tmp_path, monkeypatch, capsys):
    # Without the kit library every kit device is an unknown subcircuit
    environment(monkeypatch, tmp_path / "run", header(tmp_path, kit=False))
    assert op.main(["--devices", str(CASES / "saturated.txt"), "--vcm-net", "xbias_vcm"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "ccia op at tt: ngspice" in err


def test_missing_environment_and_ports(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header(tmp_path, kit=False)))
    assert op.main([]) == 1
    assert "SIGNOFF_NETLIST not set" in capsys.readouterr().err

    swapped = tmp_path / "swapped.spice"
    swapped.write_text((CASES / "small_ccia.spice").read_text().replace(
        ".subckt ccia VINP VINN", ".subckt ccia VINN VINP"))
    environment(monkeypatch, tmp_path / "run", header(tmp_path, kit=False), swapped)
    assert op.main([]) == 1
    assert re.search(r"\.subckt ccia has ports vinn vinp .*, the benches wire vinp vinn",
                     capsys.readouterr().err)

