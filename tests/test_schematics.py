# ----------------------------------------------------------------------------
# test_schematics.py      xschem netlists and the small amplifier cells
# ----------------------------------------------------------------------------

import re
import subprocess
import sys

import pytest

from conftest import ROOT
from shrubcell import schematics, sim
from shrubcell.ccia import spice

CASES = ROOT / "tests" / "cases" / "schematics"
DESIGN = ROOT / "design" / "sky130"

PORTS = {
    "ch_in":      ["A", "B", "YA", "YB", "P1", "P2", "VSS"],
    "ch_fb":      ["A", "B", "YA", "YB", "P1", "P2", "VSS"],
    "ch_out":     ["A", "B", "YA", "YB", "P1", "P2", "VDD"],
    "pseudo_res": ["A", "B"],
    "clockgen":   ["CLK", "RST", "PH1", "PH2", "VDD", "VSS"],
    "ota":        ["INP", "INN", "OUTP", "OUTN", "PH1", "PH2", "VBP", "VCP", "VCN", "VBN",
                   "VTRIM", "VBL", "VDD", "VSS"],
    "cmfb":       ["OUTP", "OUTN", "VREF", "VBP", "VTRIM", "VDD", "VSS"],
    "bias":       ["IREF", "VBP", "VBN", "VCN", "VCP", "VBL", "VREF", "VDD", "VSS"],
    "ccia":       ["VINP", "VINN", "VOUTP", "VOUTN", "CLK", "RST", "IREF", "VDD", "VSS"],
}

KIT_PREFIX = "sky130_fd_pr__"
UNITS      = 100      # input capacitor units a side

VDD        = 1.8
STEP_V     = 0.01     # drive across a switch
OFF_MIN    = 1e6      # ohm
LEVEL_TOL  = 0.1      # V from the rail


def _command(build, *schematic_files):
    return subprocess.run([sys.executable, "-m", "shrubcell.schematics", "--kit", "sky130",
                           "--out", str(build), *map(str, schematic_files)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="session")
def netlists(tmp_path_factory):
    """Every SKY130 schematic netlisted by the command; the netlist folder."""
    build = tmp_path_factory.mktemp("schematics")
    done = _command(build)
    assert done.returncode == 0, done.stderr
    assert (build / "xschem_home" / ".xschem").is_dir()
    return build / "design" / "sky130"


def _ports(text, cell):
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE)
    assert match, f"no .subckt {cell} line"
    return match.group(1).split()


# ----------------------------------------------------------------------------
# Netlisting
# ----------------------------------------------------------------------------

def test_every_schematic_has_a_netlist(netlists):
    for schematic in sorted(DESIGN.glob("*.sch")):
        path = netlists / f"{schematic.stem}.spice"
        assert path.is_file(), f"{schematic.name} has no netlist"
        assert _ports(path.read_text(), schematic.stem)


@pytest.mark.parametrize("cell", PORTS)
def test_port_order_follows_the_symbol(netlists, cell):
    assert _ports((netlists / f"{cell}.spice").read_text(), cell) == PORTS[cell]


def test_cells_carry_the_drawn_devices(netlists):
    text = (netlists / "ch_out.spice").read_text()
    devices = re.findall(r"^XM\d (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ",
                         text, re.MULTILINE)
    assert sorted(devices) == sorted([("YA", "P2", "A", "VDD"), ("YB", "P2", "B", "VDD"),
                                      ("YB", "P1", "A", "VDD"), ("YA", "P1", "B", "VDD")])
    text = (netlists / "pseudo_res.spice").read_text()
    assert re.search(r"^XMA M A A A sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ", text, re.MULTILINE)
    assert re.search(r"^XMB M B B B sky130_fd_pr__pfet_01v8_lvt L=20 W=0.42 ", text, re.MULTILINE)


def _body(text, cell):
    """The lines of one .subckt, without its .subckt and .ends lines."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?$(.*?)^\.ends", text, re.MULTILINE | re.DOTALL)
    assert match, f"no .subckt {cell} ... .ends"
    return match.group(1).splitlines()


def test_input_capacitors_are_100_units_a_side(netlists):
    body = _body((netlists / "ccia.spice").read_text(), "ccia")
    for side, plates in (("CIP", "XP IP"), ("CIN", "XN IN")):
        units = [line for line in body if line.startswith(f"X{side}[")]
        assert len(units) == UNITS, side
        assert sorted(int(re.match(rf"X{side}\[(\d+)\]", line).group(1)) for line in units) \
            == list(range(UNITS))
        assert all(line.endswith(f"] {plates} sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1")
                   for line in units), side
    assert sum("sky130_fd_pr__cap_mim_m3_1" in line for line in body) == 2 * UNITS + 2


def test_ccia_netlist_defines_every_own_subcircuit(netlists):
    netlist = spice.read(netlists / "ccia.spice")
    used = {element.model for subckt in netlist.subckts.values()
            for element in subckt.elements if element.letter == "x"}
    own = {model for model in used if not model.startswith(KIT_PREFIX)}
    assert own == {"clockgen", "bias", "ch_in", "ch_fb", "ch_out", "pseudo_res", "ota", "cmfb"}
    assert own <= set(netlist.subckts)


def test_ccia_flattens_to_kit_devices(netlists):
    flat = spice.flatten(spice.read(netlists / "ccia.spice"), "ccia")
    assert flat.ports == [port.lower() for port in PORTS["ccia"]]
    assert all(element.model.startswith(KIT_PREFIX) for element in flat.elements)
    assert {"xota_fp", "xota_tail", "vbl", "xp", "vcm", "vtrim"} <= flat.nets()

    # RST switches keep their body on the X node
    switches = {element.name: element.nodes for element in flat.elements
                if element.name in ("xsr1", "xsr2")}
    assert switches == {"xsr1": ["xp", "rst", "fbp", "xp"], "xsr2": ["xn", "rst", "fbn", "xn"]}


def test_own_symbols_are_found_from_any_folder(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    path = schematics.netlist(CASES / "planted_m2.sch", tmp_path / "out", DESIGN / "xschemrc",
                              schematics.xschem_home(tmp_path))
    assert re.search(r"^\.subckt pseudo_res A B$", path.read_text(), re.MULTILINE)


def test_a_missing_symbol_fails_with_the_schematic_name(tmp_path):
    done = _command(tmp_path, CASES / "missing_symbol.sch")
    assert done.returncode == 1
    assert "missing_symbol.sch" in done.stderr
    assert "no_such_cell.sym" in done.stderr


def test_a_failing_xschem_is_an_error_naming_the_schematic(tmp_path):
    with pytest.raises(schematics.SchematicError, match=r"ch_in\.sch: xschem ended with status 3"):
        schematics.netlist(DESIGN / "ch_in.sch", tmp_path / "out", CASES / "failing_xschemrc",
                           schematics.xschem_home(tmp_path))


def test_a_planted_multiplier_fails_the_command(tmp_path):
    done = _command(tmp_path, CASES / "planted_m2.sch", DESIGN / "pseudo_res.sch")
    assert done.returncode == 1
    assert "planted_m2.spice" in done.stderr and "pseudo_res" in done.stderr
    assert "sky130 pseudo_res: " in done.stdout


@pytest.mark.parametrize("text, reason", [
    (None, "xschem wrote no netlist"),
    ("", "is empty"),
    ("** sch_path: x.sch\n.subckt other A\n.ends\n", "no '.subckt ch_in' line"),
    (".subckt ch_in A\n*  x1 -  nothere  IS MISSING !!!!\n.ends\n", "could not be loaded"),
])
def test_netlist_faults_name_the_schematic(tmp_path, text, reason):
    path = tmp_path / "ch_in.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(schematics.SchematicError, match=rf"^ch_in\.sch: .*{re.escape(reason)}"):
        schematics.check_netlist(path, "ch_in", "ch_in.sch")


RECIPE = '"$MAKE_PYTHON" -m shrubcell.schematics --kit sky130 --out "$MAKE_BUILD"'


@pytest.mark.parametrize("target", ["schematics", "all"])
def test_make_runs_the_command_on_sky130(target):
    done = subprocess.run(["make", "-n", "--no-print-directory", target, "KIT=sg13g2",
                           "BUILD=b$x"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == RECIPE


# ----------------------------------------------------------------------------
# Own-multiplier check
# ----------------------------------------------------------------------------

def test_written_netlists_carry_no_own_multiplier(netlists):
    for path in sorted(netlists.glob("*.spice")):
        assert schematics.own_multipliers(path) == [], path.name


def test_planted_m2_is_found_and_the_kit_device_is_not():
    offences = schematics.own_multipliers(CASES / "own_m2.spice")
    assert [(offence.subcircuit, offence.line) for offence in offences] == \
        [("pseudo_res", "x2 A B pseudo_res m=2")]


@pytest.mark.parametrize("multiplier", ["m=2", "mult=2", "m=1", "M = 2", "MULT='2'"])
def test_any_multiplier_on_an_own_instance_fails(tmp_path, multiplier):
    path = tmp_path / "planted.spice"
    path.write_text((CASES / "own_m2.spice").read_text().replace("m=2\n", f"{multiplier}\n", 1))
    offences = schematics.own_multipliers(path)
    assert [offence.subcircuit for offence in offences] == ["pseudo_res"]


def test_a_multiplier_on_a_continuation_line_is_found(tmp_path):
    path = tmp_path / "continued.spice"
    path.write_text(".subckt leaf A\n.ends\n.subckt top A\nx1 A\n+ leaf\n+ m=2\n.ends\n")
    assert [(offence.subcircuit, offence.number) for offence in
            schematics.own_multipliers(path)] == [("leaf", 4)]


def test_kit_devices_and_plain_own_instances_pass(tmp_path):
    path = tmp_path / "plain.spice"
    path.write_text(".subckt leaf A B\nXM1 A B A A sky130_fd_pr__pfet_01v8 W=1 mult=3 m=3\n.ends\n"
                    ".subckt top A B\nx1 A B leaf\nx2 B A leaf\n.ends\n")
    assert schematics.own_multipliers(path) == []


@pytest.mark.parametrize("text, reason", [
    (None, "the netlist is missing"),
    ("", "the netlist is empty"),
    ("* comments only\n\n", "the netlist is empty"),
    (".subckt leaf A\n.ends\nx1 A leaf ad='W * 0.29\n", "unclosed '"),
    ("+ m=2\n.subckt leaf A\n.ends\n", "continuation line with no statement"),
    (".subckt leaf A\n.ends\nx1\n", "instance without a subcircuit name"),
    (".subckt leaf A\n.ends\nx1 A m=2 leaf\n", "follows a parameter"),
])
def test_garbled_netlists_fail(tmp_path, text, reason):
    path = tmp_path / "garbled.spice"
    if text is not None:
        path.write_text(text)
    with pytest.raises(schematics.SchematicError, match=re.escape(reason)):
        schematics.own_multipliers(path)


# ----------------------------------------------------------------------------
# Cells in ngspice at tt, 1.8 V
# ----------------------------------------------------------------------------

# Cell, rail, common mode and on-resistance limit. CH3 has no limit of its
# own, so only its switching pattern is held, against the off limit.
CHOPPERS = [("ch_in", "VSS", 0.9, 10e3), ("ch_fb", "VSS", 0.9, OFF_MIN / 10),
            ("ch_out", "VDD", 1.15, 10e3)]

# Straight pair (A-YA, B-YB) conducts while P1 is high
PHASES = {"p1": (VDD, 0.0), "p2": (0.0, VDD)}

INPUTS = [(0, 0), (0, 1), (1, 0), (1, 1)]


def _deck(netlists):
    lines = ["ccia small cells at tt", sim.lib_line("sky130", "tt")]
    lines += [f".include {netlists / cell}.spice" for cell in ("ch_in", "ch_fb", "ch_out",
                                                               "clockgen")]
    lines += [f"Vdd vdd 0 {VDD}"]
    names, control = [], []

    # Switch conductances, one instance per cell, phase and driven input. The
    # undriven instance takes out the junction leakage of every node.
    for cell, rail, common, _ in CHOPPERS:
        for phase, (p1, p2) in PHASES.items():
            for driven in ("a", "b", "none"):
                tag = f"{cell}_{phase}_{driven}"
                for node in ("a", "b", "ya", "yb"):
                    level = common + (STEP_V if node == driven else 0.0)
                    lines.append(f"V{tag}_{node} {tag}_{node} 0 {level}")
                lines.append(f"V{tag}_p1 {tag}_p1 0 {p1}")
                lines.append(f"V{tag}_p2 {tag}_p2 0 {p2}")
                supply = "0" if rail == "VSS" else "vdd"
                lines.append(f"X{tag} {tag}_a {tag}_b {tag}_ya {tag}_yb {tag}_p1 {tag}_p2 "
                             f"{supply} {cell}")
                if driven == "none":
                    continue
                for node in ("ya", "yb"):
                    name = f"g_{tag}_{node}"
                    base = f"{cell}_{phase}_none_{node}"
                    control.append(f"let {name} = (i(v{tag}_{node}) - i(v{base})) / {STEP_V}")
                    names.append(name)

    # clock generator levels
    for clk, rst in INPUTS:
        tag = f"c{clk}r{rst}"
        lines.append(f"X{tag} {tag}_clk {tag}_rst {tag}_ph1 {tag}_ph2 vdd 0 clockgen")
        lines.append(f"V{tag}_clk {tag}_clk 0 {VDD * clk}")
        lines.append(f"V{tag}_rst {tag}_rst 0 {VDD * rst}")
        for phase in ("ph1", "ph2"):
            control.append(f"let {tag}_{phase} = v({tag}_{phase})")
            names.append(f"{tag}_{phase}")

    control = [".control", "op", *control, *[f"print {name}" for name in names], ".endc", ".end"]
    return "\n".join(lines + control) + "\n", names


@pytest.fixture(scope="module")
def operating_point(netlists, tmp_path_factory):
    deck, names = _deck(netlists)
    return sim.run(deck, tmp_path_factory.mktemp("cells_op"), names)


@pytest.mark.parametrize("cell, on_max", [(cell, on_max) for cell, _, _, on_max in CHOPPERS])
def test_chopper_switches_follow_the_phases(operating_point, cell, on_max):
    # current into YA or YB from the driven input, over the step: conductance
    straight = {("a", "ya"), ("b", "yb")}
    for phase in PHASES:
        for driven in ("a", "b"):
            for output in ("ya", "yb"):
                conductance = operating_point[f"g_{cell}_{phase}_{driven}_{output}"]
                on = ((driven, output) in straight) == (phase == "p1")
                label = f"{cell} {phase} high, {driven.upper()}-{output.upper()}"
                if on:
                    assert conductance > 1 / on_max, f"{label}: {conductance:.3g} S"
                else:
                    assert abs(conductance) < 1 / OFF_MIN, f"{label}: {conductance:.3g} S"


@pytest.mark.parametrize("clk, rst", INPUTS)
def test_clockgen_gives_clk_or_rst_and_its_complement(operating_point, clk, rst):
    ph1 = operating_point[f"c{clk}r{rst}_ph1"]
    ph2 = operating_point[f"c{clk}r{rst}_ph2"]
    high = bool(clk or rst)
    assert ph1 == pytest.approx(VDD if high else 0.0, abs=LEVEL_TOL)
    assert ph2 == pytest.approx(0.0 if high else VDD, abs=LEVEL_TOL)
