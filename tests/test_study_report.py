# ----------------------------------------------------------------------------
# test_study_report.py      Study table from bench logs
# ----------------------------------------------------------------------------

import json

import pytest

from shrubcell import StudyError
from shrubcell.study import report

RG = {"rg_ext_ohm": 17.08, "rg_own_ohm": 17.23, "rg_est_ohm": 16.81, "rg_layout_ohm": 13.46}
RF = {"gm_ms": 40.0, "cgg_ff": 120.0, "cgd_ff": 30.0, "ft_eq1_ghz": 55.0, "ft_sim_ghz": 54.0,
      "fmax_ghz": 90.0, "rn_ohm": 30.0, "gamma": 1.1, "rg_model_ohm": 0.0}


def write_run(root, skip=None, rf=RF, cells=report.STUDY_CELLS):
    (root / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    for cell in cells:
        for corner in report.CORNERS:
            for bench, figures in (("rg", RG), ("rf", rf)):
                folder = root / "spec" / f"{bench}_{cell}" / corner
                if (bench, cell, corner) == skip:
                    continue
                folder.mkdir(parents=True, exist_ok=True)
                text = "ngspice noise\n" + "".join(f"{k} = {v}\n" for k, v in figures.items())
                (folder / "command.log").write_text(text)
    return root


def test_table_from_logs(tmp_path):
    table, verdict = report.collect(write_run(tmp_path))
    assert verdict == "OPEN"
    assert table["od4", "ss_hot"]["fmax_ghz"] == 90.0
    text = report.format_table(table, "tt")
    assert "w05n128" in text and "17.08" in text


def test_sg13g2_table_holds_the_island_twins(tmp_path):
    cells = report.STUDY["sg13g2"]
    table, _ = report.collect(write_run(tmp_path, cells=cells), cells)
    text = report.format_table(table, "ff_cold", cells)
    assert "od5" in text and "od8" in text and "Rg own" in text


def test_sg13g2_run_without_od8_fails(tmp_path):
    write_run(tmp_path, cells=report.STUDY["sky130"])
    with pytest.raises(StudyError, match="missing"):
        report.collect(tmp_path, report.STUDY["sg13g2"])


def test_missing_log_fails(tmp_path):
    write_run(tmp_path, skip=("rf", "od2", "ff_cold"))
    with pytest.raises(StudyError, match="missing"):
        report.collect(tmp_path)


def test_missing_figure_fails(tmp_path):
    partial = {k: v for k, v in RF.items() if k != "gamma"}
    write_run(tmp_path, rf=partial)
    with pytest.raises(StudyError, match="printed no gamma"):
        report.collect(tmp_path)


def test_log_without_figures_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "spec" / "rg_w2n32" / "tt" / "command.log").write_text("rg_ext_ohm = nan\n")
    with pytest.raises(StudyError, match="no figure"):
        report.collect(tmp_path)


def test_no_run_fails(tmp_path):
    with pytest.raises(StudyError, match="run signoff first"):
        report.collect(tmp_path)
