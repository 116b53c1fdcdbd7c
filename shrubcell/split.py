# ----------------------------------------------------------------------------
# split.py      make split: build, check, simulate one own split
# ----------------------------------------------------------------------------

import fcntl
import math
import os
import pathlib
import re
import subprocess
import sys

from shrubcell import KitError, LayoutError, StudyError, kits, splits
from shrubcell.study import report

# Make variables, each given as NAME=VALUE; an empty value is not given
VARIABLES = ("KIT", "WF", "NF", "L", "ISLANDS", "GATE_ENDS", "DUMMIES", "RING", "DOGBONE",
             "NAME", "BUILD")

# Primitive parameters by the make variable that sets them
PARAMETER = {"wf": "WF", "nf": "NF", "l": "L", "islands": "ISLANDS", "gate_ends": "GATE_ENDS",
             "dummies": "DUMMIES", "guard_ring": "RING", "dogbone": "DOGBONE", "name": "NAME"}

CHECKS = "drc,lvs,pex,spec"


class SplitError(ValueError):
    """A make variable that the split cannot take."""


# ----------------------------------------------------------------------------
# Make variables
# ----------------------------------------------------------------------------

def parse(argv):
    """NAME=VALUE words into a dict of the given, non-empty variables."""
    given = {}
    for word in argv:
        key, sep, value = word.partition("=")
        if not sep or key not in VARIABLES:
            raise SplitError(f"{word!r} is no variable of make split; it takes "
                             f"{', '.join(VARIABLES)}")
        if key in given:
            raise SplitError(f"{key} is given twice")
        if value != "":
            given[key] = value
    return given


def _number(key, text, integer=False):
    try:
        value = float(text)
    except ValueError:
        raise SplitError(f"{key} = {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SplitError(f"{key} = {text!r} is not finite")
    if integer:
        if value != int(value):
            raise SplitError(f"{key} = {text} is not a whole number")
        return int(value)
    return value


def _choice(key, text, choices):
    if text not in choices:
        raise SplitError(f"{key} = {text!r} must be {' or '.join(choices)}")
    return text


def options(given):
    """The split's kit, build folder and primitive parameters, each checked."""
    if "WF" not in given or "NF" not in given:
        raise SplitError("make split needs WF and NF, as in make split WF=3 NF=20")
    kit = given.get("KIT", "sky130")
    if kit not in kits.KITS:
        raise SplitError(f"KIT = {kit!r} is no kit of shrubcell; it draws on "
                         f"{' and '.join(kits.KITS)}")
    out = given.get("BUILD", "build")
    if not splits.PLAIN_PATH.fullmatch(out):
        raise SplitError(f"BUILD = {out!r} holds characters other than letters, digits "
                         f"and _ . / -")
    name = given.get("NAME")
    if name is not None and not splits.NAME.fullmatch(name):
        raise SplitError(f"NAME = {name!r} is no cell name: a letter, then letters, digits "
                         f"and _")
    params = {"wf": _number("WF", given["WF"]), "nf": _number("NF", given["NF"], True),
              "name": name}
    if "L" in given:
        params["l"] = _number("L", given["L"])
    if "ISLANDS" in given:
        params["islands"] = _number("ISLANDS", given["ISLANDS"], True)
    if "DUMMIES" in given:
        params["dummies"] = _number("DUMMIES", given["DUMMIES"], True)
    if "GATE_ENDS" in given:
        params["gate_ends"] = _choice("GATE_ENDS", given["GATE_ENDS"], ("one", "both"))
    params["guard_ring"] = _choice("RING", given.get("RING", "yes"), ("yes", "no")) == "yes"
    params["dogbone"] = _choice("DOGBONE", given.get("DOGBONE", "no"), ("yes", "no")) == "yes"
    return kit, out, params


def for_make(message):
    """A primitive's message with its parameters named as make variables."""
    message = message.replace("dogbone=True", "DOGBONE=yes")
    message = message.replace("leave dogbone out", "leave DOGBONE out")
    message = re.sub(r"\bwf / islands\b", "WF / ISLANDS", message)
    return re.sub(r"\b(" + "|".join(PARAMETER) + r") = ",
                  lambda match: f"{PARAMETER[match.group(1)]} = ", message)


# ----------------------------------------------------------------------------
# One run of a split at a time
# ----------------------------------------------------------------------------

class Lock:
    """Holds OUT/KIT/split/NAME.lock for the whole run; the lock goes with the
    process, so a run that dies leaves no stale lock."""

    def __init__(self, where, name, kit):
        self.path = pathlib.Path(where) / f"{name}.lock"
        self.name, self.kit = name, kit
        self.handle = None

    def __enter__(self):
        self.path.parent.mkdir(parents=True, exist_ok=True)
        handle = open(self.path, "a+")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.seek(0)
            holder = handle.read().strip() or "?"
            handle.close()
            raise SplitError(f"split {self.name} of {self.kit} is being run by another make "
                             f"split (process {holder}); wait for it to end or give NAME") from None
        handle.seek(0)
        handle.truncate()
        handle.write(f"{os.getpid()}\n")
        handle.flush()
        self.handle = handle
        return self

    def __exit__(self, *exc):
        self.handle.close()
        return False


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def _signoff(*words):
    try:
        return subprocess.run(["signoff", *words], check=False).returncode
    except FileNotFoundError:
        raise SplitError("signoff is not on PATH") from None


def study(run, name):
    """The study's table for the split at every corner."""
    table, verdict = report.collect(run, cells=(name,))
    lines = [report.format_table(table, corner, cells=(name,)) + "\n"
             for corner in report.CORNERS]
    return "\n".join(lines) + f"signoff verdict of the run: {verdict}"


def run(kit, out, params):
    device = splits.device(kit, **params)
    name = device.name
    where = splits.folder(out, kit)
    signoff_run = pathlib.Path(out) / "signoff" / f"split_{kit}_{name}"
    extracted = where / "extracted"
    with Lock(where, name, kit):
        if (where / "gds" / f"{name}.gds").exists():
            print(f"split {name} of {kit} was built before; this run replaces its views, "
                  f"sign-off folder {signoff_run} and extracted netlist")
        row, config = splits.write(device, out)
        print(splits.table([row]))
        print(f"configuration {config}")
        sys.stdout.flush()

        status = _signoff("run", str(config), "--only", CHECKS, "--out", str(signoff_run))
        try:
            print(study(signoff_run, name))
        except StudyError as error:
            print(f"make split: no study table: {error}", file=sys.stderr)
            status = status or 1
        sys.stdout.flush()
        if _signoff("extract", str(config), "--to", str(extracted),
                    "--out", f"{signoff_run}_extract") != 0:
            raise SplitError(f"signoff extract of {name} failed")
    return status


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        kit, out, params = options(parse(argv))
        return run(kit, out, params)
    except (KitError, LayoutError) as error:
        print(f"make split: {for_make(str(error))}", file=sys.stderr)
        return 1
    except SplitError as error:
        print(f"make split: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
