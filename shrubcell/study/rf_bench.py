# ----------------------------------------------------------------------------
# rf_bench.py      rf_<cell> bench: Y parameters, fT, fMAX and Rn
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from shrubcell import KitError, LayoutError, StudyError, netlist, network, rg, sim, splits, sweep
from shrubcell.study import yparam

# Bias and sweeps
VDS_V        = 1.0
VGS_STEP_V   = 0.01
GD0_SPAN_V   = 0.01
GD0_STEP_V   = 0.005
AC_START_HZ  = 10e6
AC_STOP_HZ   = 1e12
AC_PER_DEC   = 20
NOISE_HZ     = 10e6

# ngspice picks the bias by its own derivative, which may land one step off a
# flat peak; gm there may fall short of the peak by this fraction at most
PEAK_SHORTFALL = 1e-3

# Each kit's nMOS is a subcircuit around one compact-model instance: BSIM4 on
# SKY130, PSP 103 through OSDI on SG13G2. PSP splits the channel thermal noise
# into a part apart from the induced gate noise (idid) and the correlated part
# that it reports through its noise node (igig); their powers add up to the
# model's sid. PSP also holds a series gate resistance RINT / (W L), which the
# Y parameters include and which is added to the layout Rg in fMAX and Rn.
DEVICES = {
    "sky130": {"model": "sky130_fd_pr__nfet_01v8", "inner": "m.xdut.{x}.msky130_fd_pr__nfet_01v8",
               "noise": ("onoise.{inner}.id",), "gate_resistance": False},
    "sg13g2": {"model": "sg13_lv_nmos", "inner": "n.xdut.{x}.nsg13_lv_nmos",
               "noise": ("onoise_{inner}_idid", "onoise_{inner}_igig"), "gate_resistance": True},
}

# Neither model runs non-quasi-static here (SKY130 trnqsmod = acnqsmod = 0,
# SG13G2 rfmode = 0), so no intrinsic input resistance enters equation (2)
RI_OHM = 0.0

ENVIRONMENT = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR", "SIGNOFF_VDD",
               "SIGNOFF_TEMP", "SIGNOFF_RES")

FIGURES = ("gm_ms", "cgg_ff", "cgd_ff", "gds_ms", "ft_eq1_ghz", "ft_sim_ghz", "ft_error_pct",
           "fmax_ghz", "rn_ohm", "gamma", "gd0_ms", "vgs_v", "vgt_v", "id_ma",
           "rg_layout_ohm", "rg_model_ohm", "rs_ohm", "vgs_at_vdd")

# Hsense turns the drain port current into the voltage that .noise reads. The
# last noise argument keeps every generator's own contribution, so that the
# channel's thermal term is read apart from flicker and the extracted
# resistors. The noise runs at one frequency only, which leaves its spectrum,
# not the integrated noise, as the current plot for write. ngspice-45 has no
# noise analysis with KLU, so the deck returns to Sparse for it.
DECK = """\
* rf_{cell}: gm peak, gd0, Y parameters and channel noise of the extracted {cell}
.include "{header}"
.include "{netlist}"
.options klu
Xdut {nodes} {cell}
Vg g 0 dc 0 ac 1
Vd d 0 dc {vds} ac 0
Hsense sense 0 Vd 1
.control
dc Vg 0 {vdd} {vgs_step}
write dc.raw v(g) i(vd)
let gm = deriv(-i(vd))
let top = gm ge vecmax(gm)
let vbias = mean(top * v(g)) / mean(top)
echo "vgs_bias_v = $&vbias"
alter Vg dc = $&vbias
op
let vth = 0
{vth_lines}
let vth = vth / {count}
echo "vth_v = $&vth"
let grg = 0
{rg_lines}
echo "model_gate_s = $&grg"
dc Vd {gd0_low} {gd0_high} {gd0_step}
write gd0.raw v(d) i(vd)
ac dec {per_dec} {ac_start} {ac_stop}
write ac_gate.raw i(vg) i(vd)
alter @Vg[acmag] = 0
alter @Vd[acmag] = 1
ac dec {per_dec} {ac_start} {ac_stop}
write ac_drain.raw i(vg) i(vd)
alter @Vg[acmag] = 1
alter @Vd[acmag] = 0
option sparse
noise v(sense) Vg lin 1 {noise_hz} {noise_hz} 1
write noise.raw {noise_vectors}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

class Raw(sim.Raw):
    """One raw file that ngspice wrote in the run folder."""

    def __init__(self, folder, name):
        super().__init__(pathlib.Path(folder) / name)


def _kit(kit):
    if kit not in DEVICES:
        raise StudyError(f"the bench knows no device of kit {kit!r}")
    return DEVICES[kit]


def _instance(device, kit):
    table = _kit(kit)
    if device.model != table["model"]:
        raise StudyError(f"device {device.name} is a {device.model}, which the bench "
                         f"cannot reach inside on {kit}")
    return table["inner"].format(x=device.name.lower())


def _noise_vectors(device, kit):
    inner = _instance(device, kit)
    return [name.format(inner=inner) for name in _kit(kit)["noise"]]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bias_gm(vgs, id_a, vgs_bias):
    """gm at the gate bias that ngspice chose by its own derivative, which must
    be the peak of the same sweep within PEAK_SHORTFALL."""
    vgs_peak, gm_peak = yparam.peak_gm(vgs, id_a)
    gm_bias = float(np.interp(vgs_bias, *yparam.gm_curve(vgs, id_a)))
    if gm_bias < (1 - PEAK_SHORTFALL) * gm_peak:
        raise StudyError(f"ngspice biased the gate at {vgs_bias:g} V, where gm is "
                         f"{gm_bias * 1e3:.4g} mS, but gm peaks at {gm_peak * 1e3:.4g} mS "
                         f"at {vgs_peak:g} V")
    return gm_bias


def deck(cell, netlist_path, header_path, vdd, devices, ports, kit="sky130"):
    """The one ngspice deck of the bench."""
    wiring = {"D": "d", "G": "g", "S": "0", "B": "0"}
    if sorted(ports) != sorted(wiring):
        raise StudyError(f"{cell} has ports {' '.join(ports)}, not D G S B")
    vth_lines = "\n".join(f"let vth = vth + @{_instance(d, kit)}[vth]" for d in devices)
    rg_lines = "\n".join(f"let grg = grg + 1 / @{_instance(d, kit)}[rg]" for d in devices) \
        if _kit(kit)["gate_resistance"] else ""
    noise_vectors = " ".join(v for d in devices for v in _noise_vectors(d, kit))
    return DECK.format(cell=cell, header=pathlib.Path(header_path).resolve(),
                       netlist=pathlib.Path(netlist_path).resolve(),
                       nodes=" ".join(wiring[p] for p in ports), vds=VDS_V, vdd=vdd,
                       vgs_step=VGS_STEP_V, vth_lines=vth_lines, count=len(devices),
                       rg_lines=rg_lines,
                       gd0_low=-GD0_SPAN_V, gd0_high=GD0_SPAN_V, gd0_step=GD0_STEP_V,
                       per_dec=AC_PER_DEC, ac_start=AC_START_HZ, ac_stop=AC_STOP_HZ,
                       noise_hz=NOISE_HZ, noise_vectors=noise_vectors)


def measure(cell, netlist_path, header_path, folder, vdd, temp_c, rg_ohm, rs_ohm, kit="sky130"):
    """Runs the bench on one extracted cell and returns its figures."""
    for name, path in (("netlist", netlist_path), ("header", header_path)):
        if not pathlib.Path(path).is_file():
            raise StudyError(f"the {name} file {path} is missing")
    if not vdd > VDS_V:
        raise StudyError(f"VDD = {vdd:g} V does not exceed the drain bias of {VDS_V:g} V")
    extracted = netlist.read(netlist_path, cell)
    devices = network.channel_devices(extracted)
    folder = pathlib.Path(folder)

    text = deck(cell, netlist_path, header_path, vdd, devices, extracted.ports, kit)
    printed = sim.run(text, folder, ["vgs_bias_v", "vth_v", "model_gate_s"], kit)
    return read_run(folder, printed, devices, vdd, temp_c, rg_ohm, rs_ohm, kit)


def read_run(folder, printed, devices, vdd, temp_c, rg_ohm, rs_ohm, kit="sky130"):
    """The figures of one run from its raw files in `folder` and the values ngspice printed."""
    folder = pathlib.Path(folder)
    rg_model = _model_gate(printed["model_gate_s"], kit)

    # gm peak and VGS - VTH, VTH being the mean model vth of the channel devices
    dc = Raw(folder, "dc.raw")
    vgs, id_a = dc.wave("v(g)"), -dc.wave("i(vd)")
    vgs_bias = printed["vgs_bias_v"]
    gm_bias = bias_gm(vgs, id_a, vgs_bias)
    id_bias = float(np.interp(vgs_bias, vgs, id_a))

    # gd0 at VDS = 0
    run = Raw(folder, "gd0.raw")
    gd0 = yparam.slope_at(run.wave("v(d)"), -run.wave("i(vd)"), 0.0)

    # Y parameters; ngspice counts a source's current from + through it,
    # so the current into a device port is -i(V)
    gate, drain = Raw(folder, "ac_gate.raw"), Raw(folder, "ac_drain.raw")
    frequency = gate.wave("frequency").real
    if not np.array_equal(frequency, drain.wave("frequency").real):
        raise StudyError(f"the two AC runs have different frequencies in {gate.path} "
                         f"and {drain.path}")
    y11, y21 = -gate.wave("i(vg)"), -gate.wave("i(vd)")
    y12, y22 = -drain.wave("i(vg)"), -drain.wave("i(vd)")
    small = yparam.small_signal(frequency, y11, y12, y21, y22)
    ft_model = yparam.ft_eq1(small["gm"], small["cgg"], small["cgd"])
    ft_sim = yparam.ft_unity(frequency, y11, y21)

    # Channel thermal noise of the channel devices at the drain port; the
    # flicker term and every extracted resistor are left out
    noise = Raw(folder, "noise.raw")
    if noise.data.get_raw_property().get("Plotname") != "Noise Spectral Density Curves":
        raise StudyError(f"{noise.path} holds no noise spectrum")
    s_id = 0.0
    for device in devices:
        for vector in _noise_vectors(device, kit):
            density = noise.wave(vector)
            if density.size != 1:
                raise StudyError(f"{noise.path} has {density.size} points, not one")
            s_id += float(density.real[0]) ** 2
    spot = noise.wave("frequency").real
    if not math.isclose(float(spot[0]), NOISE_HZ, rel_tol=1e-9):
        raise StudyError(f"{noise.path} is at {float(spot[0]):g} Hz, not at the bench's "
                         f"{NOISE_HZ:g} Hz")
    gamma = yparam.gamma(s_id, gd0, temp_c)

    return {
        "gm_ms":         small["gm"] * 1e3,
        "cgg_ff":        small["cgg"] * 1e15,
        "cgd_ff":        small["cgd"] * 1e15,
        "gds_ms":        small["gds"] * 1e3,
        "ft_eq1_ghz":    ft_model / 1e9,
        "ft_sim_ghz":    ft_sim / 1e9,
        "ft_error_pct":  yparam.ft_error_pct(ft_model, ft_sim),
        "fmax_ghz":      yparam.fmax_eq2(ft_model, rg_ohm + rg_model, small["gds"],
                                         small["cgd"], rs_ohm, RI_OHM) / 1e9,
        "rn_ohm":        yparam.rn_eq5(rg_ohm + rg_model, gamma, gd0, small["gm"]),
        "gamma":         gamma,
        "gd0_ms":        gd0 * 1e3,
        "vgs_v":         vgs_bias,
        "vgt_v":         vgs_bias - printed["vth_v"],
        "id_ma":         id_bias * 1e3,
        "rg_layout_ohm": rg_ohm,
        "rg_model_ohm":  rg_model,
        "rs_ohm":        rs_ohm,
        "gm_dc_ms":      gm_bias * 1e3,
        # 1 where gm still rises at the supply and the gate sits at VDD
        "vgs_at_vdd":    float(vgs_bias > vdd - VGS_STEP_V / 2),
    }


def _model_gate(conductance, kit):
    """The model's own gate resistance of all channel devices in parallel, ohm."""
    if not _kit(kit)["gate_resistance"]:
        if conductance != 0:
            raise StudyError(f"a {kit} device reported a model gate resistance")
        return 0.0
    if not (math.isfinite(conductance) and conductance > 0):
        raise StudyError(f"the model gate conductance {conductance:g} S is not positive")
    return 1.0 / conductance


def bench(cell, rg_ohm=None, environ=None, kit="sky130", device=None):
    """The bench as signoff runs it, from the SIGNOFF_* settings; `rg_ohm` stands
    in for the layout gate resistance of a cell outside the sweep, and an own
    split comes as its `device`."""
    environ = os.environ if environ is None else environ
    missing = [name for name in ENVIRONMENT if not environ.get(name)]
    if missing:
        raise StudyError(f"{', '.join(missing)} not set; signoff sets them for a command bench")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
        temp_c = float(environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise StudyError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number: {error}") from error
    if not (math.isfinite(vdd) and math.isfinite(temp_c)):
        raise StudyError("SIGNOFF_VDD and SIGNOFF_TEMP must be finite")

    path = environ["SIGNOFF_NETLIST"]
    rs_ohm = network.port_resistance(netlist.read(path, cell), "S")
    if rg_ohm is None and device is not None:
        rg_ohm = rg.estimate(device, res=environ["SIGNOFF_RES"]).layout_ohm
    elif rg_ohm is None:
        rg_ohm = sweep.estimate(cell, kit=kit, res=environ["SIGNOFF_RES"]).layout_ohm
    folder = pathlib.Path(environ["SIGNOFF_DIR"]) / "rf"
    return measure(cell, path, environ["SIGNOFF_HEADER"], folder, vdd, temp_c, rg_ohm, rs_ohm,
                   kit)


def report(figures):
    """The figures as signoff reads them, one 'name = value' a line."""
    return "\n".join(f"{name} = {figures[name]:.6g}" for name in FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m shrubcell.study.rf_bench",
                                     description="rf_<cell> bench of the layout-dependence study")
    parser.add_argument("cell")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--split", help="folder of an own split (OUT/KIT/split)")
    args = parser.parse_args(argv)
    try:
        device = splits.load(args.split, args.cell, args.kit) if args.split else None
        figures = bench(args.cell, kit=args.kit, device=device)
    except (StudyError, sim.SimError, KitError, LayoutError, OSError) as error:
        corner = os.environ.get("SIGNOFF_CORNER", "?")
        print(f"rf_{args.cell} at {corner}: {error}", file=sys.stderr)
        return 1
    print(report(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
