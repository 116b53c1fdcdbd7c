# ----------------------------------------------------------------------------
# fold.py      Chopper noise fold of a held noise spectrum
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

PROG    = "fold"
FILE    = "core_noise.txt"
HELD_HZ = 1e3

# Numbers as ngspice prints them; nan and inf are read so that they are named
NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|infinity)",
                    re.IGNORECASE)


class FoldError(ValueError):
    """A noise spectrum that cannot be read or folded."""


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def read(path):
    """Frequency (Hz) and density (V/sqrt(Hz)) of `wrdata FILE VECTOR` with one real vector."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise FoldError(f"cannot be read ({getattr(error, 'strerror', None) or error})")

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        where = f"line {number}"
        # wrdata repeats the scale before every further vector; rather than
        # guess which one is the input noise, such a file is refused
        if len(fields) > 2 and len(fields) % 2 == 0:
            raise FoldError(f"{where} holds {len(fields)} fields, the rows of several vectors; "
                            "write the input noise alone (wrdata FILE inoise_spectrum)")
        if len(fields) != 2:
            raise FoldError(f"{where} is not a row of frequency and density: {line.strip()!r}")
        for field in fields:
            if not NUMBER.fullmatch(field):
                raise FoldError(f"{where}: {field!r} is not a number")
        frequency, density = (float(field) for field in fields)

        if not math.isfinite(frequency) or frequency <= 0:
            raise FoldError(f"{where}: frequency {fields[0]} is not a positive number")
        if rows and frequency <= rows[-1][0]:
            raise FoldError(f"{where}: frequency {fields[0]} is not above "
                            f"the {rows[-1][0]:g} Hz of the line before")
        if not math.isfinite(density) or density <= 0:
            raise FoldError(f"{where}: density {fields[1]} is not a positive finite number")
        rows.append((frequency, density))

    if not rows:
        raise FoldError("holds no spectrum")
    return np.array(rows).T


def psd(frequency, density, at):
    """Power spectral density (V^2/Hz) at `at`, linear in log f and log PSD."""
    value = np.interp(math.log(at), np.log(frequency), np.log(density))
    return math.exp(2 * value)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figures(frequency, density, fchop, harmonics, white):
    """Held densities and the chopped 1 kHz density by the fold, in nV/sqrt(Hz)."""
    needed = {"1 kHz": HELD_HZ, "fchop": fchop, "--white": white,
              f"{harmonics} fchop": harmonics * fchop}
    missing = [f"{at:g} Hz ({name})" for name, at in needed.items()
               if not frequency[0] <= at <= frequency[-1]]
    if missing:
        raise FoldError(f"spectrum from {frequency[0]:g} to {frequency[-1]:g} Hz "
                        f"does not reach {', '.join(missing)}")

    weights = {k: 8 / (math.pi ** 2 * k ** 2) for k in range(1, harmonics + 1, 2)}
    folded = sum(weight * psd(frequency, density, k * fchop) for k, weight in weights.items())
    tail = psd(frequency, density, harmonics * fchop) * (1 - sum(weights.values()))

    result = {"vn_1k_held_nv": math.sqrt(psd(frequency, density, HELD_HZ)) * 1e9,
              "vn_fchop_nv":   math.sqrt(psd(frequency, density, fchop)) * 1e9,
              "vn_white_nv":   math.sqrt(psd(frequency, density, white)) * 1e9,
              "vn_fold_nv":    math.sqrt(folded + tail) * 1e9}
    if not all(map(math.isfinite, result.values())):
        raise FoldError("spectrum overflows the fold")
    return result


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def _positive(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive frequency")
    return value


def _odd(text):
    try:
        value = int(text)
    except ValueError:
        value = 0
    if value < 1 or value % 2 == 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive odd harmonic")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m shrubcell.ccia.fold",
        description="Chopped 1 kHz input noise from the held noise spectrum of core_noise.")
    parser.add_argument("--fchop", type=_positive, required=True, help="chopper clock, Hz")
    parser.add_argument("--harmonics", type=_odd, required=True, help="last odd harmonic folded")
    parser.add_argument("--white", type=_positive, required=True, help="white-noise frequency, Hz")
    parser.add_argument("file", nargs="?", help=f"wrdata spectrum, default $SIGNOFF_DIR/{FILE}")
    args = parser.parse_args(argv)

    if args.file is None and not os.environ.get("SIGNOFF_DIR"):
        parser.error(f"give FILE or set SIGNOFF_DIR to the folder of {FILE}")
    path = args.file or os.path.join(os.environ["SIGNOFF_DIR"], FILE)

    try:
        result = figures(*read(path), args.fchop, args.harmonics, args.white)
    except FoldError as error:
        print(f"{PROG}: {path}: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
