# ----------------------------------------------------------------------------
# __init__.py      Own parasitic extraction on klayout.db and klayout.pex
# ----------------------------------------------------------------------------


class ExtractError(RuntimeError):
    """A layout that the own extraction cannot read or solve."""
