# ----------------------------------------------------------------------------
# sg13g2.py      IHP SG13G2 kit table (not drawn yet)
# ----------------------------------------------------------------------------

from shrubcell import KitError


def load():
    raise KitError("the SG13G2 kit table is not built yet: shrubcell draws on sky130 only so far")
