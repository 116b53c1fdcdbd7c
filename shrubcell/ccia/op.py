# ----------------------------------------------------------------------------
# op.py      ccia operating point: saturation, common mode, supply current
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import pathlib
import sys

from shrubcell import StudyError, sim
from shrubcell.ccia import bench, spice

TEMPLATE = bench.DECKS / "op.sp"
DEVICES  = "benches/sky130/ccia/saturated.txt"
IREF_A   = 1e-6

# Clock phases as the VCLK value of the deck
PHASES = {"clk low": "0", "clk high": "{vdd}"}

# Kit MOS models whose BSIM instance is m<model> inside the kit subcircuit.
# The 20 V, ESD and 16 V devices are built otherwise and are refused.
REACHABLE = {f"sky130_fd_pr__{name}" for name in (
    "nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt", "pfet_01v8_hvt",
    "nfet_03v3_nvt", "nfet_05v0_nvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5")}


@dataclasses.dataclass(frozen=True)
class Margin:
    phase: str
    label: str
    device: str
    vds: float
    vdsat: float

    @property
    def margin_v(self):
        return abs(self.vds) - abs(self.vdsat)

    def __str__(self):
        return (f"{self.label} {self.device} at {self.phase}, |vds| {abs(self.vds):.4g} V, "
                f"|vdsat| {abs(self.vdsat):.4g} V")


@dataclasses.dataclass(frozen=True)
class Phase:
    name: str
    voutp: float
    voutn: float
    vcm_ref: float
    xp: float
    xn: float
    idd: float
    margins: tuple

    @property
    def vocm_error(self):
        return (self.voutp + self.voutn) / 2 - self.vcm_ref

    @property
    def vx(self):
        return (self.xp + self.xn) / 2


# ----------------------------------------------------------------------------
# Reductions
# ----------------------------------------------------------------------------

def least_margin(margins):
    """The device of least |vds| - |vdsat|, the first one listed on a tie."""
    margins = list(margins)
    if not margins:
        raise StudyError("no device to take a saturation margin of")
    return min(margins, key=lambda m: m.margin_v)


def larger_magnitude(values):
    """The value of larger magnitude with its sign, the first one on a tie."""
    values = list(values)
    if not values:
        raise StudyError("no value to reduce")
    return max(values, key=abs)


def larger(values):
    values = list(values)
    if not values:
        raise StudyError("no value to reduce")
    return max(values)


def figures(phases):
    """The bench's figures over both clock phases, and its comment line."""
    least = least_margin(m for phase in phases for m in phase.margins)
    return [f"least margin: {least}"], {
        "sat_margin_mv": least.margin_v * 1e3,
        "vocm_err_mv":   larger_magnitude(p.vocm_error for p in phases) * 1e3,
        "vx_v":          larger(p.vx for p in phases),
        "idd_op_ua":     larger(p.idd + IREF_A for p in phases) * 1e6,
    }


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def devices(found):
    """(label, device) of every matched device, in list order."""
    listed = []
    for entry, matched in found:
        if spice.kind(entry.model) != "mos":
            raise StudyError(f"{entry.where}: entry '{entry}' is no MOS; the saturation "
                             f"list takes MOS devices only")
        if entry.model not in REACHABLE:
            raise StudyError(f"{entry.where}: the bench cannot reach the BSIM instance "
                             f"inside {entry.model}")
        listed.extend((entry.label, device) for device in matched)
    return listed


def probes(listed, nets):
    """Control lines that print the reference nets and each device's vds and vdsat."""
    lines = []
    for name, net in nets.items():
        lines += [f"let {name}_v = v(xdut.{net})", f'echo "{name}_v = $&{name}_v"']
    for index, (_, device) in enumerate(listed):
        inner = f"@m.xdut.{device.name}.m{device.model}"
        for parameter in ("vds", "vdsat"):
            lines += [f"let {parameter}_{index} = {inner}[{parameter}]",
                      f'echo "{parameter}_{index} = $&{parameter}_{index}"']
    return "\n".join(lines)


def read_phase(text, phase, listed, where):
    """One phase's values from the ngspice output."""
    names = {"voutp_v": "v(voutp)", "voutn_v": "v(voutn)", "idd_a": "VDD current",
             "vcm_v": "common-mode reference", "xp_v": "X node voltage at xp",
             "xn_v": "X node voltage at xn"}
    for index, (label, device) in enumerate(listed):
        for parameter in ("vds", "vdsat"):
            names[f"{parameter}_{index}"] = f"{parameter} of {device.name} (entry {label})"
    values = bench.printed(text, names, where)
    margins = tuple(Margin(phase, label, device.name, values[f"vds_{i}"], values[f"vdsat_{i}"])
                    for i, (label, device) in enumerate(listed))
    return Phase(phase, values["voutp_v"], values["voutn_v"], values["vcm_v"], values["xp_v"],
                 values["xn_v"], values["idd_a"], margins)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def measure(args, environ=None):
    folder, header, netlist = bench.environment(environ)
    flat = bench.flat_ccia(netlist)
    nets = {"vcm": args.vcm_net.lower(), "xp": args.xp_net.lower(), "xn": args.xn_net.lower()}
    bench.check_nets(flat, nets.values(), netlist)
    listed = devices(spice.find(flat, spice.read_entries(args.devices)))
    flat_path = spice.write(flat, folder / "ccia_flat.spice", source=netlist)

    phases = []
    for index, (phase, clk) in enumerate(PHASES.items()):
        deck = bench.fill(TEMPLATE, {"HEADER": header, "NETLIST": flat_path, "CLK": clk,
                                     "PROBES": probes(listed, nets)})
        run = folder / f"op_{index}"
        sim.run(deck, run, [])
        log = run / "ngspice.log"
        phases.append(read_phase(log.read_text(), phase, listed, log))
    return figures(phases)


def parser():
    result = argparse.ArgumentParser(prog="python3 -m shrubcell.ccia.op",
                                     description="ccia operating point at both clock phases")
    result.add_argument("--devices", type=pathlib.Path, default=pathlib.Path(DEVICES),
                        help="device list of the saturation margin")
    result.add_argument("--vcm-net", default="vcm", help="common-mode reference net")
    result.add_argument("--xp-net", default="xp", help="positive OTA input net")
    result.add_argument("--xn-net", default="xn", help="negative OTA input net")
    return result


def main(argv=None):
    return bench.command("op", measure, argv, parser())


if __name__ == "__main__":
    sys.exit(main())
