# ----------------------------------------------------------------------------
# __init__.py      Layout-dependence study: netlists, benches, figures
# ----------------------------------------------------------------------------


class StudyError(RuntimeError):
    """An input that the study cannot read, or a figure it cannot form."""
