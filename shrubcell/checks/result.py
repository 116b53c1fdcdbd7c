# ----------------------------------------------------------------------------
# result.py      One check's verdict on one cell, and how it is printed
# ----------------------------------------------------------------------------

import dataclasses


@dataclasses.dataclass
class Result:
    check: str                 # guard_ring, dummies, centroid
    kit: str
    cell: str
    summary: str               # what was found, after "pass, " or "fail, "
    details: list = dataclasses.field(default_factory=list)
    violations: list = dataclasses.field(default_factory=list)

    @property
    def passed(self):
        return not self.violations

    def lines(self):
        head = f"{self.check} {self.kit} {self.cell}"
        verdict = "pass" if self.passed else "fail"
        out = [f"{head}: {verdict}, {self.summary}"]
        out += [f"  {line}" for line in self.details]
        out += [f"VIOLATION {head}: {line}" for line in self.violations]
        return out


def count(number, word, plural=None):
    """'1 row', '2 rows'."""
    return f"{number} {word if number == 1 else (plural or word + 's')}"
