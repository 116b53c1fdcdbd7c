# ----------------------------------------------------------------------------
# test_netlist_values.py      SPICE numbers in extracted netlists
# ----------------------------------------------------------------------------

import pytest

from shrubcell import StudyError, netlist


@pytest.mark.parametrize("text, value", [
    ("0.38p", 0.38e-12), ("62.5f", 62.5e-15), ("2.38u", 2.38e-6), ("0.13U", 0.13e-6),
    ("1meg", 1e6), ("1MEG", 1e6), ("2m", 2e-3), ("3k", 3e3), ("4n", 4e-9), ("5e-3", 5e-3),
    ("1.02967e+09", 1.02967e9), ("-0.5", -0.5), (".5a", 0.5e-18), ("7g", 7e9), ("1t", 1e12),
])
def test_scale_suffixes(text, value):
    assert netlist._value(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["0.38x", "1..2", "p", "1e", "meg1", "1 p", "", "1mil"])
def test_garbled_numbers(text):
    with pytest.raises(StudyError, match="is not a number"):
        netlist._value(text, "here")


def test_sg13g2_device_line(tmp_path):
    path = tmp_path / "c.spice"
    path.write_text(".subckt c D G S B\n"
                    "X0 D G S B sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.13u "
                    "pre_layout=0\n.ends\n")
    device = netlist.read(path, "c").devices[0]
    assert device.params["w"] == pytest.approx(2e-6)
    assert device.params["ad"] == pytest.approx(0.38e-12)
