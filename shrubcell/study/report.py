# ----------------------------------------------------------------------------
# report.py      Study table from a sign-off run's bench logs
# ----------------------------------------------------------------------------

import argparse
import csv
import json
import pathlib
import re
import subprocess
import sys

from shrubcell import StudyError

FIGURE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")

CORNERS = ("tt", "ss_hot", "ff_cold")

# (figure, bench, heading, format)
COLUMNS = (
    ("rg_ext_ohm",    "rg", "Rg ext",    "{:.2f}"),
    ("rg_own_ohm",    "rg", "Rg own",    "{:.2f}"),
    ("rg_est_ohm",    "rg", "Rg est",    "{:.2f}"),
    ("rg_layout_ohm", "rg", "Rg layout", "{:.2f}"),
    ("rg_model_ohm",  "rf", "Rg model",  "{:.2f}"),
    ("gm_ms",         "rf", "gm mS",     "{:.2f}"),
    ("cgg_ff",        "rf", "Cgg fF",    "{:.1f}"),
    ("cgd_ff",        "rf", "Cgd fF",    "{:.1f}"),
    ("ft_eq1_ghz",    "rf", "fT GHz",    "{:.1f}"),
    ("ft_sim_ghz",    "rf", "fT sim",    "{:.1f}"),
    ("fmax_ghz",      "rf", "fMAX GHz",  "{:.1f}"),
    ("rn_ohm",        "rf", "Rn ohm",    "{:.1f}"),
    ("gamma",         "rf", "gamma",     "{:.2f}"),
)

# The reference's cells that each kit can draw, and the island twins
STUDY = {
    "sky130": ("w2n32", "w1n64", "w05n128", "od2", "od4"),
    "sg13g2": ("w2n32", "w1n64", "w05n128", "od2", "od4", "od5", "od8"),
}
STUDY_CELLS = STUDY["sky130"]


def read_log(path):
    """Figures printed as 'name = value'; a log that is missing or prints none fails."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise StudyError(f"bench log {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = float(match.group(2))
    if not found:
        raise StudyError(f"bench log {path} holds no figure")
    return found


def collect(run, cells=STUDY_CELLS, corners=CORNERS):
    """{(cell, corner): {figure: value}} from build/signoff/NAME of one run."""
    run = pathlib.Path(run)
    report = run / "report.json"
    if not report.is_file():
        raise StudyError(f"{report} is missing; run signoff first")
    verdict = json.loads(report.read_text()).get("verdict", "")
    table = {}
    for cell in cells:
        for corner in corners:
            figures = {}
            for bench in ("rg", "rf"):
                figures.update(read_log(run / "spec" / f"{bench}_{cell}" / corner / "command.log"))
            missing = [name for name, *_ in COLUMNS if name not in figures]
            if missing:
                raise StudyError(f"{cell} at {corner} printed no {', '.join(missing)}")
            table[cell, corner] = figures
    return table, verdict


def format_table(table, corner, cells=STUDY_CELLS):
    head = f"{'cell':<10}" + "".join(f"{heading:>11}" for _, _, heading, _ in COLUMNS)
    lines = [f"Study figures at {corner}", head, "-" * len(head)]
    for cell in cells:
        figures = table[cell, corner]
        lines.append(f"{cell:<10}" + "".join(f"{style.format(figures[name]):>11}"
                                             for name, _, _, style in COLUMNS))
    return "\n".join(lines)


def revision():
    """Commit of the tree, with -dirty where it has changes."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"],
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git cannot name the commit: {error}") from error
    return done.stdout.strip()


def write_csv(table, path, header):
    path = pathlib.Path(path)
    with path.open("w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.writer(handle)
        writer.writerow(["cell", "corner"] + [name for name, *_ in COLUMNS])
        for (cell, corner), figures in table.items():
            writer.writerow([cell, corner] + [f"{figures[name]:.6g}" for name, *_ in COLUMNS])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shrubcell.study.report")
    parser.add_argument("--kit", default="sky130", choices=sorted(STUDY))
    parser.add_argument("--run", help="signoff run folder (default build/signoff/mos_KIT)")
    parser.add_argument("--csv", help="write every corner to this file")
    parser.add_argument("--date", help="date of the run, for the CSV header")
    args = parser.parse_args(argv)
    cells = STUDY[args.kit]
    try:
        table, verdict = collect(args.run or f"build/signoff/mos_{args.kit}", cells)
        for corner in CORNERS:
            print(format_table(table, corner, cells))
            print()
        print(f"signoff verdict of the run: {verdict}")
        if args.csv:
            commit = revision()
            if commit.endswith("-dirty"):
                raise StudyError("the tree has changes; commit before writing the study figures")
            if not args.date:
                raise StudyError("--csv needs --date, the date of the signoff run")
            write_csv(table, args.csv, f"generated by shrubcell.study.report from the "
                                       f"signoff run of commit {commit} on {args.date} "
                                       f"({verdict})")
    except StudyError as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
