# ----------------------------------------------------------------------------
# test_ccia_spice.py      Netlist reading, flattening, device lists and splits
# ----------------------------------------------------------------------------

import pathlib

import pytest

from shrubcell import StudyError
from shrubcell.ccia import spice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "ccia"

NETLIST = """\
** sch_path: ccia.sch
.SUBCKT ccia VINP VINN VOUTP VOUTN VDD VSS
*.ipin VINP
xota VINP VINN VOUTP VOUTN VDD VSS ota
XC1[3] VOUTP VOUTN sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1 m=1
R9 VOUTP 0 1k $ inline comment
.ENDS

.subckt ota INP INN OUTP OUTN VDD VSS
XM1 fold_p INP tail VSS sky130_fd_pr__nfet_01v8 L=1 W=20 nf=1
+ ad=5.8 mult=20 m=20
* comment between the lines of nothing
xstage fold_p OUTP VDD stage
XR1 OUTN fold_p VSS sky130_fd_pr__res_xhigh_po_0p35 L=40 mult=1 m=1
C1 tail gnd 1p
.ends

.subckt stage IN OUT VDD
XM1 OUT IN VDD VDD sky130_fd_pr__pfet_01v8_lvt L = 1 W=20 nf=1 mult=20 m=20
R1 OUT mid 10k
.ends
.end
"""


def netlist(tmp_path, text=NETLIST, name="ccia.spice"):
    path = tmp_path / name
    path.write_text(text)
    return path


def flat(tmp_path, text=NETLIST):
    return spice.flatten(spice.read(netlist(tmp_path, text)), "ccia")


def entries(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    return spice.read_entries(path)


def by_name(subckt):
    return {element.name: element for element in subckt.elements}


# ----------------------------------------------------------------------------
# Reading and flattening
# ----------------------------------------------------------------------------

def test_flat_names_join_the_path(tmp_path):
    elements = by_name(flat(tmp_path))
    assert set(elements) == {"xota_xm1", "xota_xstage_xm1", "xota_xr1", "cxota_c1",
                             "rxota_xstage_r1", "xc1_3", "r9"}
    assert elements["xota_xm1"].nodes == ["xota_fold_p", "vinp", "xota_tail", "vss"]
    assert elements["xota_xstage_xm1"].nodes == ["voutp", "xota_fold_p", "vdd", "vdd"]
    assert elements["rxota_xstage_r1"].nodes == ["voutp", "xota_xstage_mid"]


def test_ports_and_ground_keep_their_names(tmp_path):
    subckt = flat(tmp_path)
    assert subckt.ports == ["vinp", "vinn", "voutp", "voutn", "vdd", "vss"]
    assert by_name(subckt)["cxota_c1"].nodes == ["xota_tail", "gnd"]
    assert by_name(subckt)["r9"].nodes == ["voutp", "0"]


def test_parameters_and_continuations_are_kept_as_text(tmp_path):
    elements = by_name(flat(tmp_path))
    assert elements["xota_xm1"].model == "sky130_fd_pr__nfet_01v8"
    assert elements["xota_xm1"].rest == "L=1 W=20 nf=1 ad=5.8 mult=20 m=20"
    assert elements["xota_xstage_xm1"].rest == "L = 1 W=20 nf=1 mult=20 m=20"
    assert elements["r9"].rest == "1k"


def test_global_nets_stay_global(tmp_path):
    text = NETLIST.replace(".SUBCKT ccia", ".global sub\n.SUBCKT ccia").replace(
        "R1 OUT mid 10k", "R1 OUT SUB 10k")
    assert by_name(flat(tmp_path, text))["rxota_xstage_r1"].nodes == ["voutp", "sub"]


def test_written_netlist_reads_back(tmp_path):
    subckt = flat(tmp_path)
    path = spice.write(subckt, tmp_path / "flat.spice", source="ccia.spice")
    again = spice.read(path).subckts["ccia"]
    assert again.ports == subckt.ports
    assert [(e.name, e.nodes, e.model, e.rest) for e in again.elements] == \
        [(e.name, e.nodes, e.model, e.rest) for e in subckt.elements]
    assert "xota_xm1 xota_fold_p vinp xota_tail vss sky130_fd_pr__nfet_01v8 L=1 W=20" \
        in path.read_text()


@pytest.mark.parametrize("old, new, message", [
    (".subckt stage IN OUT VDD", ".subckt stage IN OUT VDD params: w=1",
     r"own subcircuit stage carries parameters \(params: w=1\)"),
    (".subckt stage IN OUT VDD", ".subckt stage IN OUT VDD w=1",
     r"own subcircuit stage carries parameters \(w=1\)"),
    ("xstage fold_p OUTP VDD stage", "xstage fold_p OUTP VDD stage m=2",
     r"instance xstage of own subcircuit stage carries 'm=2'"),
    ("xstage fold_p OUTP VDD stage", "xstage fold_p OUTP VDD stage mult=2",
     r"carries 'mult=2'"),
    ("xstage fold_p OUTP VDD stage", "xstage fold_p OUTP stage",
     r"instance xstage has 2 nodes, stage has 3 ports"),
    ("R1 OUT mid 10k", "xloop OUT mid VDD stage", r"stage instantiates itself"),
    ("R1 OUT mid 10k", "B1 OUT mid v=1", r"cannot read element 'B1 OUT mid v=1'"),
    ("R1 OUT mid 10k", "R1 OUT", r"R element needs 2 nodes"),
    ("R1 OUT mid 10k", ".param w=1", r"does not take \.param lines"),
    (".end\n", "R2 a b 1k\n", r"lies outside any subcircuit"),
    (".ends\n.end", ".end", r"\.subckt stage has no \.ends"),
    (".SUBCKT ccia", "+ x\n.SUBCKT ccia", r"a '\+' line continues nothing"),
    ("xstage fold_p", "xlone stage\nxstage fold_p", r"an instance needs nodes and a subcircuit"),
])
def test_refused_netlists(tmp_path, old, new, message):
    assert old in NETLIST
    with pytest.raises(StudyError, match=message):
        flat(tmp_path, NETLIST.replace(old, new, 1))


def test_net_name_clash_fails(tmp_path):
    # A top net spelt like an inner net of xota would join two nets silently
    text = NETLIST.replace("R9 VOUTP 0 1k", "R9 VOUTP xota_tail 1k")
    with pytest.raises(StudyError, match=r"flat net name xota_tail arises from both"):
        flat(tmp_path, text)


def test_bus_name_clash_fails(tmp_path):
    text = NETLIST.replace("R9 VOUTP 0 1k", "XC1_3 VOUTP VOUTN sky130_fd_pr__cap_mim_m3_1 W=7")
    with pytest.raises(StudyError, match=r"flat element name xc1_3 arises from both"):
        flat(tmp_path, text)


def test_missing_netlist_and_top_fail(tmp_path):
    with pytest.raises(StudyError, match=r"netlist .*absent\.spice is missing"):
        spice.read(tmp_path / "absent.spice")
    with pytest.raises(StudyError, match=r"defines no subcircuit amp"):
        spice.flatten(spice.read(netlist(tmp_path)), "amp")


# ----------------------------------------------------------------------------
# Device lists
# ----------------------------------------------------------------------------

def test_mos_matches_either_way_round(tmp_path):
    subckt = flat(tmp_path)
    found = spice.find(subckt, entries(tmp_path, (
        "pair sky130_fd_pr__nfet_01v8 xota_fold_p vinp xota_tail  # as drawn\n"
        "swapped sky130_fd_pr__nfet_01v8 xota_tail vinp xota_fold_p\n"
        "load SKY130_FD_PR__PFET_01V8_LVT vdd xota_fold_p voutp\n")))
    assert [[d.name for d in devices] for _, devices in found] == \
        [["xota_xm1"], ["xota_xm1"], ["xota_xstage_xm1"]]


def test_cap_and_res_match_either_way_round(tmp_path):
    found = spice.find(flat(tmp_path), entries(tmp_path, (
        "cap sky130_fd_pr__cap_mim_m3_1 voutn voutp\n"
        "res sky130_fd_pr__res_xhigh_po_0p35 xota_fold_p voutn\n")))
    assert [[d.name for d in devices] for _, devices in found] == [["xc1_3"], ["xota_xr1"]]


def test_every_match_is_kept(tmp_path):
    text = NETLIST.replace("xstage fold_p OUTP VDD stage",
                           "xstage fold_p OUTP VDD stage\nxtwin fold_p OUTP VDD stage")
    found = spice.find(flat(tmp_path, text), entries(
        tmp_path, "load sky130_fd_pr__pfet_01v8_lvt voutp xota_fold_p vdd\n"))
    assert [d.name for d in found[0][1]] == ["xota_xstage_xm1", "xota_xtwin_xm1"]


@pytest.mark.parametrize("line", [
    "pair sky130_fd_pr__nfet_01v8 xota_fold_p vinn xota_tail",       # another gate
    "pair sky130_fd_pr__nfet_01v8_lvt xota_fold_p vinp xota_tail",   # another model
    "pair sky130_fd_pr__nfet_01v8 xota_fold_p vinp vss",             # body for source
])
def test_entry_without_a_device_names_entry_and_file(tmp_path, line):
    listed = entries(tmp_path, "# list\n\n" + line + "\n")
    with pytest.raises(StudyError, match=rf"devices\.txt:3: entry '{line}' matches no device"):
        spice.find(flat(tmp_path), listed)


@pytest.mark.parametrize("text, message", [
    ("", r"holds no entry"),
    ("# only a comment\n", r"holds no entry"),
    ("pair\n", r":1: an entry needs a label, a model and nets"),
    ("pair sky130_fd_pr__nfet_01v8 a b\n", r"a mos entry gives drain, gate and source, "
                                           r"3 nets, not 2"),
    ("c sky130_fd_pr__cap_mim_m3_1 a b c\n", r"a cap entry gives both plates, 2 nets, not 3"),
    ("r sky130_fd_pr__res_xhigh_po_0p35 a\n", r"a res entry gives both ends, 2 nets, not 1"),
    ("d sky130_fd_pr__diode_pw2nd_05v5 a b\n", r"is no MOS \(fet\), capacitor \(cap_\)"),
    ("a sky130_fd_pr__cap_mim_m3_1 a b\na sky130_fd_pr__cap_mim_m3_1 c d\n",
     r":2: label a is used twice"),
])
def test_garbled_device_lists(tmp_path, text, message):
    with pytest.raises(StudyError, match=message):
        entries(tmp_path, text)


def test_missing_device_list(tmp_path):
    with pytest.raises(StudyError, match=r"device list .*absent\.txt is missing"):
        spice.read_entries(tmp_path / "absent.txt")


def test_device_of_another_terminal_count_fails(tmp_path):
    text = NETLIST.replace("L=40 mult=1", "L=40 mult=1\nXR2 OUTN fold_p "
                           "sky130_fd_pr__res_xhigh_po_0p35 L=40")
    listed = entries(tmp_path, "res sky130_fd_pr__res_xhigh_po_0p35 xota_fold_p voutn\n")
    with pytest.raises(StudyError, match=r"xota_xr2 \(sky130_fd_pr__res_xhigh_po_0p35\) has 2 "
                                         r"terminals, a res has 3"):
        spice.find(flat(tmp_path, text), listed)


# ----------------------------------------------------------------------------
# Splits
# ----------------------------------------------------------------------------

def test_split_moves_only_listed_terminals(tmp_path):
    subckt = flat(tmp_path)
    found = spice.find(subckt, entries(tmp_path, (
        "load sky130_fd_pr__pfet_01v8_lvt voutp xota_fold_p vdd\n"
        "res sky130_fd_pr__res_xhigh_po_0p35 xota_fold_p voutn\n")))
    broken = spice.split(subckt, ["VOUTP", "voutn"], found)
    elements = by_name(broken)
    assert broken.ports == subckt.ports + ["voutp_drv", "voutn_drv"]
    assert elements["xota_xstage_xm1"].nodes == ["voutp_drv", "xota_fold_p", "vdd", "vdd"]
    assert elements["xota_xr1"].nodes == ["voutn_drv", "xota_fold_p", "vss"]
    assert elements["rxota_xstage_r1"].nodes == ["voutp", "xota_xstage_mid"]
    assert elements["xc1_3"].nodes == ["voutp", "voutn"]
    assert by_name(subckt)["xota_xr1"].nodes[0] == "voutn"


def test_split_of_the_stand_in_keeps_loads_on_the_port():
    subckt = spice.flatten(spice.read(CASES / "small_ccia.spice"), "ccia")
    found = spice.find(subckt, spice.read_entries(CASES / "loop_break.txt"))
    broken = by_name(spice.split(subckt, ["voutp", "voutn"], found))
    assert broken["xota_xm2"].nodes == ["xota_tail", "xn", "voutp_drv", "vss"]
    assert broken["xota_xm3"].nodes == ["voutn_drv", "xota_cms", "vdd", "vdd"]
    assert broken["xr4"].nodes[0] == "voutp"
    assert broken["xc2"].nodes == ["xn", "voutp"]
    assert broken["xota_xr1"].nodes[0] == "voutp"


@pytest.mark.parametrize("nets, listed, message", [
    (["voutp"], "cap sky130_fd_pr__cap_mim_m3_1 voutn voutp\n"
                "pair sky130_fd_pr__nfet_01v8 xota_fold_p vinp xota_tail\n",
     r"device xota_xm1 of entry 'pair .*' sits on none of voutp"),
    (["voutp", "vinn"], "cap sky130_fd_pr__cap_mim_m3_1 voutn voutp\n",
     r"no listed device sits on vinn, so vinn cannot be split"),
    (["vout"], "cap sky130_fd_pr__cap_mim_m3_1 voutn voutp\n", r"ccia has no net vout to split"),
])
def test_refused_splits(tmp_path, nets, listed, message):
    subckt = flat(tmp_path)
    found = spice.find(subckt, entries(tmp_path, listed))
    with pytest.raises(StudyError, match=message):
        spice.split(subckt, nets, found)


def test_split_onto_a_used_name_fails(tmp_path):
    subckt = flat(tmp_path, NETLIST.replace("R9 VOUTP 0 1k", "R9 VOUTP voutp_drv 1k"))
    found = spice.find(subckt, entries(tmp_path, "cap sky130_fd_pr__cap_mim_m3_1 voutn voutp\n"))
    with pytest.raises(StudyError, match=r"already has a net voutp_drv"):
        spice.split(subckt, ["voutp"], found)
