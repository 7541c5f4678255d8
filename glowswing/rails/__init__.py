"""Rail current of placed CML rows: the cells' joins, a ladder of every rail layer, and the block's figures."""

from glowswing import template

NETS = ("VCC", "VEE")
BIAS_PREFIX = "cml_bias_"
FILL_PREFIX = "cml_fill_"
BUFFER = "cml_buf_1"

DBU_UM = 0.001
ROW_HEIGHT_NM = round(template.ROW_HEIGHT / DBU_UM)


class RailError(ValueError):
    pass


def nm(value_um: float) -> int:
    return round(value_um / DBU_UM)


def um(value_nm: int) -> float:
    return round(value_nm * DBU_UM, 4)


def is_bias(master: str) -> bool:
    return master.startswith(BIAS_PREFIX)


def is_fill(master: str) -> bool:
    return master.startswith(FILL_PREFIX)


def has_tail(master: str) -> bool:
    return not is_bias(master) and not is_fill(master)
