# ----------------------------------------------------------------------------
# test_ccia_loop.py      ccia loop bench against an analytic two-pole loop
# ----------------------------------------------------------------------------

import contextlib
import io
import pathlib
import re
import shutil

import numpy as np
import pytest
from scipy.optimize import brentq

from shrubcell import StudyError, sim
from shrubcell.ccia import bench, loop

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "ccia"

# Elements of two_pole.spice and the bench's load
G1_S     = 50e-6
G2_S     = 100e-6
GC_S     = 30e-6
R1_OHM   = 1e6
C1_F     = 160e-12
RO_OHM   = 100e3
RRST_OHM = 100e3
CL_F     = 2e-12

# Agreement with the analytic loops; a factor of 2 in T moves the margin by
# several degrees and the unity-gain frequency by tens of percent
PM_TOLERANCE_DEG = 0.1
UGF_TOLERANCE    = 3e-3


def analytic(loop_name):
    """T(f) of one loop of two_pole.spice."""
    gain = GC_S if loop_name == "cmfb" else 2 * G1_S
    shunt = 1 / RRST_OHM if loop_name == "rst" else 0.0

    def t(f):
        s = 2j * np.pi * f
        z1 = R1_OHM / (1 + s * R1_OHM * C1_F)
        z2 = 1 / (1 / RO_OHM + shunt + s * CL_F)
        return gain * G2_S * z1 * z2
    return t


def analytic_crossing(t):
    log_f = brentq(lambda x: abs(t(np.exp(x))) - 1, 0.0, np.log(1e9), xtol=1e-12)
    ugf = float(np.exp(log_f))
    return ugf, 180 + float(np.degrees(np.angle(t(ugf))))


def sweep(per_decade=20, start=1.0, stop=1e9):
    decades = np.log10(stop / start)
    return start * 10 ** np.linspace(0, decades, int(round(decades * per_decade)) + 1)


class FakeRaw:
    """Traces by name, as loop.Raw hands them out."""

    def __init__(self, traces, path="fake.raw"):
        self.traces = {name: np.asarray(values, dtype=complex) for name, values in traces.items()}
        self.path = path

    def wave(self, name):
        return self.traces[name]


# ----------------------------------------------------------------------------
# Middlebrook and margin
# ----------------------------------------------------------------------------

def test_middlebrook_gives_the_true_loop_gain():
    # Driver of gain -A and output impedance Zo into a load Zl: T = A Zl / (Zl + Zo)
    rng = np.random.default_rng(1)
    a = rng.normal(size=8) * 100 + 1j * rng.normal(size=8) * 100
    zo = rng.uniform(1, 1e3, 8) + 1j * rng.normal(size=8) * 100
    zl = rng.uniform(1, 1e3, 8) - 1j * rng.uniform(1, 1e3, 8)
    tv = a + zo / zl
    ti = (1 + a) * zl / zo
    assert loop.middlebrook(tv, ti) == pytest.approx(a * zl / (zl + zo), rel=1e-9)


def test_middlebrook_refuses_a_zero_denominator():
    with pytest.raises(StudyError, match=r"Tv \+ Ti \+ 2 is zero"):
        loop.middlebrook([1.0, -1.0], [1.0, -1.0])


def test_one_pole_loop_reads_90():
    f = sweep()
    t = 1e3 / (1 + 1j * f / 1e3)
    ugf, margin = loop.crossing(f, t, "here")
    assert ugf == pytest.approx(1e3 * np.sqrt(1e6 - 1), rel=1e-4)
    assert margin == pytest.approx(90 + np.degrees(np.arctan(1e-3)), abs=0.01)


@pytest.mark.parametrize("loop_name", ["normal", "rst", "cmfb"])
def test_two_pole_margin_on_the_grid(loop_name):
    f = sweep()
    ugf, margin = loop.crossing(f, analytic(loop_name)(f), "here")
    want_ugf, want_margin = analytic_crossing(analytic(loop_name))
    assert margin == pytest.approx(want_margin, abs=PM_TOLERANCE_DEG)
    assert ugf == pytest.approx(want_ugf, rel=UGF_TOLERANCE)


def test_first_downward_crossing_counts():
    # Dips below 1 at the fifth point, returns above 1, and falls again later
    f = sweep()
    magnitude = np.full(f.size, 0.5)
    magnitude[:5] = [8, 4, 2, 1.5, 0.5]
    magnitude[5:9] = 3.0
    ugf, margin = loop.crossing(f, magnitude * np.exp(-1j * np.radians(60)), "here")
    assert f[3] < ugf < f[4]
    assert margin == pytest.approx(120)


def test_negated_loop_fails():
    f = sweep()
    with pytest.raises(StudyError, match=r"here: T has a phase of 179\.9 deg at 1 Hz, so the "
                                         r"loop is not negative feedback there"):
        loop.crossing(f, -1e3 / (1 + 1j * f / 1e3), "here")


def test_loop_starting_just_below_one_fails():
    f = sweep()
    with pytest.raises(StudyError, match=r"\|T\| starts at 0\.9999 at 1 Hz, not above 1"):
        loop.crossing(f, 0.9999 / (1 + 1j * f / 1e3), "here")


def test_loop_just_above_one_at_the_end_fails():
    f = sweep()
    with pytest.raises(StudyError, match=r"\|T\| stays above 1 up to 1e\+09 Hz, where it is "
                                         r"1\.0001"):
        loop.crossing(f, np.full(f.size, 1.0001), "here")


@pytest.mark.parametrize("fault, message", [
    ("nan", r"not finite"),
    ("zero", r"the loop gain is zero at"),
    ("falling", r"do not rise from above zero"),
    ("short", r"frequencies for .* loop gains"),
])
def test_garbled_loop_gain_fails(fault, message):
    f = sweep()
    t = 1e3 / (1 + 1j * f / 1e3)
    if fault == "nan":
        t[40] = np.nan
    elif fault == "zero":
        t[40] = 0
    elif fault == "falling":
        f[40] = f[39]
    elif fault == "short":
        t = t[:-1]
    with pytest.raises(StudyError, match=message):
        loop.crossing(f, t, "here")


@pytest.mark.parametrize("frequency, message", [
    (sweep(per_decade=19), r"fewer than 20"),
    (sweep(start=1.01), r"runs from 1\.01 to 1e\+09 Hz"),
    (sweep(stop=0.99e9), r"runs from 1 to 9\.9e\+08 Hz"),
    (sweep()[::-1], r"do not rise"),
])
def test_sweep_just_outside_the_bench_fails(frequency, message):
    with pytest.raises(StudyError, match=message):
        loop.check_sweep(frequency, "here")


def test_sweep_of_the_bench_passes():
    loop.check_sweep(sweep(), "here")


@pytest.mark.parametrize("sign, wanted", [(-1, "opposite sign to"), (1, "same sign as")])
def test_injection_sign_is_checked(sign, wanted):
    # Injections of the other loop: same sign for the differential, opposite for the common mode
    other = -sign
    voltages = FakeRaw({"v(voutp)": [2.0], "v(voutp_drv)": [1.0],
                        "v(voutn)": [other * 2.0], "v(voutn_drv)": [other * 1.0]})
    with pytest.raises(StudyError, match=rf"voltage at voutn is not injected with the {wanted}"):
        loop.voltage_ratio(voltages, sign)
    currents = FakeRaw({"i(vzp)": [-0.25], "i(vap)": [0.75],
                        "i(vzn)": [other * -0.25], "i(van)": [other * 0.75]})
    with pytest.raises(StudyError, match=rf"current at voutn is not injected with the {wanted}"):
        loop.current_ratio(currents, sign)


@pytest.mark.parametrize("off, fails", [(0.9e-3, False), (1.1e-3, True)])
def test_injection_sign_tolerance(off, fails):
    voltages = FakeRaw({"v(voutp)": [2.0], "v(voutp_drv)": [1.0],
                        "v(voutn)": [-2.0 - off], "v(voutn_drv)": [-1.0]})
    if fails:
        with pytest.raises(StudyError, match=r"ratio off by 0\.0011"):
            loop.voltage_ratio(voltages, -1)
    else:
        loop.voltage_ratio(voltages, -1)


@pytest.mark.parametrize("sign", [-1, 1])
def test_ratios_of_matching_injections(sign):
    voltages = FakeRaw({"v(voutp)": [0.1], "v(voutp_drv)": [-0.9],
                        "v(voutn)": [sign * 0.1], "v(voutn_drv)": [sign * -0.9]})
    currents = FakeRaw({"i(vzp)": [-0.25], "i(vap)": [0.75],
                        "i(vzn)": [sign * -0.25], "i(van)": [sign * 0.75]})
    assert loop.voltage_ratio(voltages, sign) == pytest.approx([9.0])
    assert loop.current_ratio(currents, sign) == pytest.approx([3.0])


# ----------------------------------------------------------------------------
# Behavioural two-pole loop through the bench deck
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def two_pole(tmp_path_factory):
    """One run of the bench deck on two_pole.spice: its folder and figures."""
    folder = tmp_path_factory.mktemp("two_pole")
    figures = loop.run(CASES / "two_pole.spice", CASES / "header.spice", folder)
    return folder, figures


def copy(tmp_path, two_pole):
    folder = tmp_path / "run"
    shutil.copytree(two_pole[0], folder)
    return folder


@pytest.mark.parametrize("loop_name, figure", [
    ("normal", "pm_normal_deg"), ("rst", "pm_rst_deg"), ("cmfb", "pm_cmfb_deg")])
def test_margins_match_the_analytic_loop(two_pole, loop_name, figure):
    _, want = analytic_crossing(analytic(loop_name))
    assert two_pole[1][figure] == pytest.approx(want, abs=PM_TOLERANCE_DEG)


def test_unity_gain_frequency_matches_the_analytic_loop(two_pole):
    want, _ = analytic_crossing(analytic("normal"))
    assert two_pole[1]["ugf_normal_khz"] == pytest.approx(want / 1e3, rel=UGF_TOLERANCE)


@pytest.mark.parametrize("loop_name", ["normal", "rst", "cmfb"])
def test_loop_gain_matches_at_every_frequency(two_pole, loop_name):
    frequency, t = loop.loop_gain(two_pole[0], loop_name)
    assert t == pytest.approx(analytic(loop_name)(frequency), rel=1e-4)


def test_voltage_ratio_alone_misses_the_margin(two_pole):
    # The output resistance and the 2 pF load are of one size near the crossing,
    # so this loop needs both injections
    name, _, sign = loop.LOOPS["normal"]
    raw = loop.Raw(two_pole[0] / name)
    _, margin = loop.crossing(raw.frequency(), loop.voltage_ratio(raw, sign), "tv")
    _, want = analytic_crossing(analytic("normal"))
    assert abs(margin - want) > 5


def test_common_mode_run_read_as_differential_fails(tmp_path, two_pole):
    folder = copy(tmp_path, two_pole)
    shutil.copy(folder / "cm_v.raw", folder / "dm_v.raw")
    with pytest.raises(StudyError, match=r"dm_v\.raw: the voltage at voutn is not injected "
                                         r"with the opposite sign"):
        loop.figures(folder)


@pytest.mark.parametrize("name", ["dm_v.raw", "dm_i.raw", "rst_v.raw", "rst_i.raw",
                                  "cm_v.raw", "cm_i.raw"])
def test_missing_raw_fails(tmp_path, two_pole, name):
    folder = copy(tmp_path, two_pole)
    (folder / name).unlink()
    with pytest.raises(StudyError, match=rf"ngspice wrote no .*{re.escape(name)}"):
        loop.figures(folder)


@pytest.mark.parametrize("part", ["header", "values"])
def test_cut_raw_fails(tmp_path, two_pole, part):
    folder = copy(tmp_path, two_pole)
    path = folder / "rst_i.raw"
    text = path.read_text()
    end = text.index("Values:") if part == "header" else text.rindex("\n\t") + 1
    path.write_text(text[:end])
    with pytest.raises(StudyError, match=r"rst_i\.raw (cannot be read|and .* have different)"):
        loop.figures(folder)


def test_missing_trace_fails(tmp_path, two_pole):
    folder = copy(tmp_path, two_pole)
    path = folder / "cm_v.raw"
    path.write_text(path.read_text().replace("v(voutn_drv)", "v(voutn_x)"))
    with pytest.raises(StudyError, match=r"cm_v\.raw holds no trace v\(voutn_drv\)"):
        loop.figures(folder)


def test_value_that_is_not_finite_fails(tmp_path, two_pole):
    folder = copy(tmp_path, two_pole)
    path = folder / "dm_i.raw"
    lines = path.read_text().splitlines()
    start = lines.index("Values:") + 1
    # The second trace line of the tenth point: i(vzp)
    index = next(i for i in range(start, len(lines)) if re.match(r"\s*9\t", lines[i])) + 1
    lines[index] = "\tnan,nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match=r"dm_i\.raw: trace i\(vzp\) holds a value that is not "
                                         r"finite"):
        loop.figures(folder)


# ----------------------------------------------------------------------------
# Command on the stand-in ccia
# ----------------------------------------------------------------------------

def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(f"{sim.lib_line('sky130', 'tt')}\n.option seed=1 gmin=1e-15\n.temp 27\n"
                    f".param vdd=1.8\n")
    return path


def environment(monkeypatch, folder, header_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "small_ccia.spice"))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")


def test_stand_in_prints_every_figure(tmp_path, monkeypatch):
    environment(monkeypatch, tmp_path / "run", header(tmp_path))
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        status = loop.main(["--devices", str(CASES / "loop_break.txt")])
    assert status == 0
    figures = dict(re.findall(r"^(\w+) = (\S+)$", out.getvalue(), re.MULTILINE))
    assert list(figures) == ["pm_normal_deg", "ugf_normal_khz", "pm_rst_deg", "pm_cmfb_deg"]
    assert all(0 < float(figures[name]) < 180 for name in figures if name.startswith("pm_"))
    assert 100 < float(figures["ugf_normal_khz"]) < 1e5
    written = (tmp_path / "run" / "ccia_loop.spice").read_text()
    assert ".subckt ccia vinp vinn voutp voutn clk rst iref vdd vss voutp_drv voutn_drv" \
        in written

