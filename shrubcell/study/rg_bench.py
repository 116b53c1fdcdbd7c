# ----------------------------------------------------------------------------
# rg_bench.py      Extracted gate resistance against the estimate
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from shrubcell import KitError, LayoutError, StudyError, netlist, network, rg, splits, sweep
from shrubcell.extract import ExtractError, gate

GDS = "build/{kit}/gds/{cell}.gds"


def measure(cell, path, res="typ", kit="sky130", gds=None, device=None):
    """Figures of one cell from its rc-extracted netlist, and of its gate net
    extracted from the GDS by the own extraction (rg_own_ohm). Magic's SG13G2
    extraction gives GatPoly no resistance, where the own one stands in. A
    split comes as its `device`; a sweep cell is found by name."""
    extracted = netlist.read(path, cell)
    ext = network.port_resistance(extracted, "G")
    rs = network.port_resistance(extracted, "S")
    # Magic extracts with its nominal values at every corner, and so does the own extraction
    if device is None:
        estimate = sweep.estimate(cell, kit=kit, res=res, extracted_res="typ")
    else:
        estimate = rg.estimate(device, res=res, extracted_res="typ")
    own = gate.extract(gds or GDS.format(kit=kit, cell=cell), kit, res="typ").rg_ohm
    return {
        "rg_ext_ohm":        ext,
        "rg_own_ohm":        own,
        "rg_est_ohm":        estimate.est_ohm,
        "rg_layout_ohm":     estimate.layout_ohm,
        "rg_error_pct":      100.0 * abs(estimate.est_ohm - ext) / ext,
        "rg_own_error_pct":  100.0 * abs(estimate.est_ohm - own) / own,
        "rg_access_ohm":     estimate.access_ohm,
        "rs_ext_ohm":        rs,
    }


def _environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise StudyError(f"{name} is not set; the bench runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shrubcell.study.rg_bench")
    parser.add_argument("cell")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--gds", help=f"drawn cell (default {GDS})")
    parser.add_argument("--split", help="folder of an own split (OUT/KIT/split)")
    args = parser.parse_args(argv)
    try:
        device, gds = None, args.gds
        if args.split:
            device = splits.load(args.split, args.cell, args.kit)
            gds = gds or f"{args.split}/gds/{args.cell}.gds"
        figures = measure(args.cell, _environment("SIGNOFF_NETLIST"),
                          res=_environment("SIGNOFF_RES"), kit=args.kit, gds=gds, device=device)
    except (StudyError, KitError, LayoutError, ExtractError) as error:
        print(f"rg_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
