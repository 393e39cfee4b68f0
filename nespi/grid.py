"""Database unit and the kit's 5 nm manufacturing grid."""

DBU = 0.001     # um
GRID = 5        # dbu


def to_dbu(value_um, name):
    dbu = round(value_um / DBU)
    if abs(dbu * DBU - value_um) > 1e-9 or dbu % GRID:
        raise ValueError(f"{name} = {value_um} um is off the 5 nm grid")
    return dbu


def snap(value_dbu):
    return GRID * round(value_dbu / GRID)
