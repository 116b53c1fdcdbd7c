# ----------------------------------------------------------------------------
# loop.py      ccia loop gain by Middlebrook's double injection
# ----------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

import numpy as np

from shrubcell import StudyError, sim
from shrubcell.ccia import bench, spice

TEMPLATE = bench.DECKS / "loop.sp"
BREAK    = "benches/sky130/ccia/loop_break.txt"
OUTPUTS  = ("voutp", "voutn")

# Sweep that every AC run of the deck must cover
START_HZ   = 1.0
STOP_HZ    = 1e9
PER_DECADE = 20

# Loop, its voltage and current runs, and the injection at voutn against voutp
LOOPS = {
    "normal": ("dm_v.raw",  "dm_i.raw",  -1),
    "rst":    ("rst_v.raw", "rst_i.raw", -1),
    "cmfb":   ("cm_v.raw",  "cm_i.raw",  +1),
}

# Largest departure of an injection ratio from the sign the loop expects
SIGN_TOLERANCE = 1e-3


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

class Raw(sim.Raw):
    """One AC raw file of the run."""

    def wave(self, name):
        values = np.asarray(super().wave(name), dtype=complex)
        if not np.all(np.isfinite(values)):
            raise StudyError(f"{self.path}: trace {name} holds a value that is not finite")
        return values

    def frequency(self):
        return self.wave("frequency").real


def check_sweep(frequency, where):
    """The sweep must run from START_HZ to STOP_HZ with PER_DECADE points a decade or more."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise StudyError(f"{where}: the sweep has {frequency.size} points")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise StudyError(f"{where}: the frequencies do not rise from above zero")
    if frequency[0] > START_HZ * (1 + 1e-9) or frequency[-1] < STOP_HZ * (1 - 1e-9):
        raise StudyError(f"{where}: the sweep runs from {frequency[0]:g} to "
                         f"{frequency[-1]:g} Hz, not over {START_HZ:g} to {STOP_HZ:g} Hz")
    step = float(np.max(np.diff(np.log10(frequency))))
    if step > 1 / PER_DECADE + 1e-9:
        raise StudyError(f"{where}: the sweep has {1 / step:.3g} points a decade, "
                         f"fewer than {PER_DECADE}")


# ----------------------------------------------------------------------------
# Middlebrook
# ----------------------------------------------------------------------------

def _injection_sign(inject_p, inject_n, sign, what, where):
    if np.any(np.abs(inject_p) == 0):
        raise StudyError(f"{where}: no {what} is injected at voutp")
    ratio = inject_n / inject_p
    worst = float(np.max(np.abs(ratio - sign)))
    if worst > SIGN_TOLERANCE:
        wanted = "the same sign as" if sign > 0 else "the opposite sign to"
        raise StudyError(f"{where}: the {what} at voutn is not injected with {wanted} "
                         f"the one at voutp (ratio off by {worst:.3g})")


def voltage_ratio(raw, sign):
    """Tv from the run with voltages injected in series at both outputs."""
    load_p, load_n = raw.wave("v(voutp)"), raw.wave("v(voutn)")
    drive_p, drive_n = raw.wave("v(voutp_drv)"), raw.wave("v(voutn_drv)")
    _injection_sign(load_p - drive_p, load_n - drive_n, sign, "voltage", raw.path)
    load = load_p + sign * load_n
    if np.any(load == 0):
        raise StudyError(f"{raw.path}: the load side of the break does not move")
    return -(drive_p + sign * drive_n) / load


def current_ratio(raw, sign):
    """Ti from the run with currents injected at both outputs. VZ carries the
    current into the load half (from its minus node), VA the current into the
    driver half."""
    into_load_p, into_load_n = -raw.wave("i(vzp)"), -raw.wave("i(vzn)")
    into_drive_p, into_drive_n = raw.wave("i(vap)"), raw.wave("i(van)")
    _injection_sign(into_load_p + into_drive_p, into_load_n + into_drive_n, sign, "current",
                    raw.path)
    load = into_load_p + sign * into_load_n
    if np.any(load == 0):
        raise StudyError(f"{raw.path}: no injected current enters the load side")
    return (into_drive_p + sign * into_drive_n) / load


def middlebrook(tv, ti):
    """Loop gain from the voltage and current ratios."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise StudyError("Tv + Ti + 2 is zero, so the loop gain is undefined")
    return (tv * ti - 1) / denominator


def crossing(frequency, t, where):
    """Unity-gain frequency and phase margin at the first downward crossing of
    |T| = 1, log-interpolated. A stable one-pole loop has a margin of 90."""
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != t.shape or frequency.size < 2:
        raise StudyError(f"{where}: {frequency.size} frequencies for {t.size} loop gains")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(t))):
        raise StudyError(f"{where}: the loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise StudyError(f"{where}: the frequencies do not rise from above zero")
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise StudyError(f"{where}: the loop gain is zero at "
                         f"{frequency[np.argmin(magnitude)]:g} Hz")

    if magnitude[0] <= 1:
        raise StudyError(f"{where}: |T| starts at {magnitude[0]:.6g} at {frequency[0]:g} Hz, "
                         f"not above 1")
    if t[0].real <= 0:
        raise StudyError(f"{where}: T has a phase of {math.degrees(np.angle(t[0])):.1f} deg at "
                         f"{frequency[0]:g} Hz, so the loop is not negative feedback there")
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise StudyError(f"{where}: |T| stays above 1 up to {frequency[-1]:g} Hz, where it "
                         f"is {magnitude[-1]:.6g}")

    k = int(below[0])
    log_m = np.log(magnitude[k - 1:k + 1])
    x = log_m[0] / (log_m[0] - log_m[1])
    log_f = np.log(frequency[k - 1:k + 1])
    ugf = float(np.exp(log_f[0] + x * (log_f[1] - log_f[0])))
    phase = np.degrees(np.unwrap(np.angle(t)))
    margin = float(180 + phase[k - 1] + x * (phase[k] - phase[k - 1]))
    return ugf, margin


def loop_gain(folder, loop):
    """Frequencies and T of one loop from its two raw files in `folder`."""
    voltage_name, current_name, sign = LOOPS[loop]
    voltage = Raw(pathlib.Path(folder) / voltage_name)
    current = Raw(pathlib.Path(folder) / current_name)
    frequency = voltage.frequency()
    check_sweep(frequency, voltage.path)
    if not np.array_equal(frequency, current.frequency()):
        raise StudyError(f"{voltage.path} and {current.path} have different frequencies")
    return frequency, middlebrook(voltage_ratio(voltage, sign), current_ratio(current, sign))


def figures(folder):
    """The bench's figures from the raw files of one run."""
    results = {}
    for loop in LOOPS:
        frequency, t = loop_gain(folder, loop)
        results[loop] = crossing(frequency, t, f"{loop} loop in {folder}")
    return {
        "pm_normal_deg":  results["normal"][1],
        "ugf_normal_khz": results["normal"][0] / 1e3,
        "pm_rst_deg":     results["rst"][1],
        "pm_cmfb_deg":    results["cmfb"][1],
    }


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run(netlist, header, folder):
    """Runs the deck on a netlist whose ccia already has voutp_drv and voutn_drv as ports."""
    deck = bench.fill(TEMPLATE, {"HEADER": pathlib.Path(header).resolve(),
                                 "NETLIST": pathlib.Path(netlist).resolve()})
    sim.run(deck, folder, [])
    return figures(folder)


def measure(args, environ=None):
    folder, header, netlist = bench.environment(environ)
    flat = bench.flat_ccia(netlist)
    found = spice.find(flat, spice.read_entries(args.devices))
    broken = spice.split(flat, OUTPUTS, found)
    path = spice.write(broken, folder / "ccia_loop.spice", source=netlist)
    return [], run(path, header, folder / "loop")


def parser():
    result = argparse.ArgumentParser(prog="python3 -m shrubcell.ccia.loop",
                                     description="ccia differential and common-mode loop gain")
    result.add_argument("--devices", type=pathlib.Path, default=pathlib.Path(BREAK),
                        help="device list of the amplifier's own output devices")
    return result


def main(argv=None):
    return bench.command("loop", measure, argv, parser())


if __name__ == "__main__":
    sys.exit(main())
