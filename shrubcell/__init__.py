# ----------------------------------------------------------------------------
# __init__.py      shrubcell layout primitives for SKY130 and SG13G2
# ----------------------------------------------------------------------------

class LayoutError(ValueError):
    """Parameters that no legal layout can meet."""


class KitError(ValueError):
    """A kit that shrubcell does not know, or that is missing here."""


class StudyError(RuntimeError):
    """An input that the study cannot read, or a figure it cannot form."""
