"""Fill cells: the three rails of the row and nothing else."""

import gdsfactory as gf
from ihp import PDK

from glowswing import template

# Activate ihp before any cell is made. Otherwise gdsfactory goes looking for a
# module named after $PDK, which here holds the kit's name.
PDK.activate()


def _fill(sites: int) -> gf.Component:
    component = gf.Component()
    template.frame(component, sites)
    return component


@gf.cell
def cml_fill_1() -> gf.Component:
    return _fill(1)


@gf.cell
def cml_fill_2() -> gf.Component:
    return _fill(2)


@gf.cell
def cml_fill_4() -> gf.Component:
    return _fill(4)


@gf.cell
def cml_fill_8() -> gf.Component:
    return _fill(8)
